VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ogris_fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.22 0.32 2.18 ;
      RECT 0.16 2.7 0.32 4.82 ;
      RECT 0.64 0.22 0.8 2.18 ;
      RECT 0.64 2.7 0.8 4.82 ;
      RECT 1.12 0.22 1.28 2.18 ;
      RECT 1.12 2.7 1.28 4.82 ;
      RECT 1.6 0.22 1.76 2.18 ;
      RECT 1.6 2.7 1.76 4.82 ;
  END
END ogris_fill_4

END LIBRARY
