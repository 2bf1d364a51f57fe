VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ogris_tiehi 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 1.68 1.94 2.94 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.22 0.32 2.18 ;
      RECT 0.16 2.7 0.32 4.82 ;
      RECT 0.71 3.12 0.97 3.28 ;
      RECT 0.76 0.22 0.92 0.82 ;
      RECT 0.76 1.94 1.43 2.1 ;
      RECT 0.76 2.1 0.92 3.12 ;
      RECT 0.76 3.52 0.92 4.82 ;
      RECT 1.27 0.56 1.43 1.94 ;
      RECT 1.27 2.78 1.78 2.94 ;
      RECT 1.27 2.94 1.43 3.78 ;
      RECT 1.73 1.6 1.99 1.68 ;
      RECT 1.73 1.68 1.78 1.76 ;
      RECT 1.94 1.68 1.99 1.76 ;
  END
END ogris_tiehi

END LIBRARY
