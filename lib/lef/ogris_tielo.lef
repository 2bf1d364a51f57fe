VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ogris_tielo 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.94 0.56 1.1 2.1 ;
    END
  END LO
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
      RECT 0.38 3.12 0.64 3.28 ;
      RECT 0.43 0.22 0.59 0.82 ;
      RECT 0.43 1.94 0.94 2.1 ;
      RECT 0.43 2.1 0.59 3.12 ;
      RECT 0.43 3.52 0.59 4.82 ;
      RECT 0.94 2.78 1.61 2.94 ;
      RECT 0.94 2.94 1.1 3.78 ;
      RECT 1.4 1.6 1.66 1.76 ;
      RECT 1.45 1.76 1.61 2.78 ;
      RECT 2.08 0.22 2.24 2.18 ;
      RECT 2.08 2.7 2.24 4.82 ;
  END
END ogris_tielo

END LIBRARY
