VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_clkbuf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_clkbuf_x1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 1.6 0.98 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 0.55 2.46 4.47 ;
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
      RECT 0.16 0.22 0.32 2.18 ;
      RECT 0.16 2.7 0.32 4.82 ;
      RECT 0.77 0.22 0.93 1.15 ;
      RECT 0.77 3.53 0.93 4.82 ;
      RECT 1.28 0.55 1.44 1.94 ;
      RECT 1.28 1.94 2 2.1 ;
      RECT 1.28 2.1 1.44 4.47 ;
      RECT 1.74 1.6 2 1.94 ;
      RECT 1.74 2.1 2 3.28 ;
      RECT 1.79 0.22 1.95 1.15 ;
      RECT 1.79 3.53 1.95 4.82 ;
  END
END ogris_cmos_clkbuf_x1

END LIBRARY
