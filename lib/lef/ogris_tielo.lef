VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ogris_tielo 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.56 1.04 2.28 ;
    END
  END LO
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
      RECT 0.32 2.92 0.58 3.18 ;
      RECT 0.37 0.22 0.53 0.82 ;
      RECT 0.37 2.12 0.88 2.28 ;
      RECT 0.37 2.28 0.53 2.92 ;
      RECT 0.37 3.42 0.53 4.82 ;
      RECT 0.88 2.54 1.55 2.7 ;
      RECT 0.88 2.7 1.04 3.68 ;
      RECT 1.34 1.66 1.6 1.92 ;
      RECT 1.39 1.92 1.55 2.54 ;
  END
END ogris_tielo

END LIBRARY
