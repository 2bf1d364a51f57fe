VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ogris_fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.22 0.32 2.18 ;
      RECT 0.16 2.7 0.32 4.82 ;
      RECT 0.64 0.22 0.8 2.18 ;
      RECT 0.64 2.7 0.8 4.82 ;
  END
END ogris_fill_2

END LIBRARY
