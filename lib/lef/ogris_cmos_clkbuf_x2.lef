VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_clkbuf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_clkbuf_x2 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.6 0.55 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 0.55 2.03 4.47 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.22 0.5 1.15 ;
      RECT 0.34 3.53 0.5 4.82 ;
      RECT 0.85 0.55 1.01 1.94 ;
      RECT 0.85 1.94 1.57 2.1 ;
      RECT 0.85 2.1 1.01 4.47 ;
      RECT 1.31 1.6 1.57 1.94 ;
      RECT 1.31 2.1 1.57 3.28 ;
      RECT 1.36 0.22 1.52 1.15 ;
      RECT 1.36 3.53 1.52 4.82 ;
      RECT 2.38 0.22 2.54 2.18 ;
      RECT 2.38 2.7 2.54 4.82 ;
  END
END ogris_cmos_clkbuf_x2

END LIBRARY
