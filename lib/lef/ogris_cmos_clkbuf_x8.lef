VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_clkbuf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_clkbuf_x8 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.41 1.6 0.67 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.58 0.55 6.74 4.47 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.68 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.46 0.22 0.62 1.15 ;
      RECT 0.46 3.53 0.62 4.82 ;
      RECT 0.97 0.55 1.13 2.36 ;
      RECT 0.97 2.36 2.15 2.52 ;
      RECT 0.97 2.52 1.13 4.47 ;
      RECT 1.48 0.22 1.64 2.18 ;
      RECT 1.48 2.7 1.64 4.82 ;
      RECT 1.99 0.55 2.15 1.94 ;
      RECT 1.99 1.94 3.22 2.1 ;
      RECT 1.99 2.1 2.15 2.36 ;
      RECT 1.99 2.52 2.15 4.47 ;
      RECT 2.5 0.22 2.66 1.15 ;
      RECT 2.5 2.7 2.66 4.82 ;
      RECT 2.96 1.6 3.22 1.94 ;
      RECT 2.96 2.1 3.22 3.28 ;
      RECT 3.01 0.22 3.17 1.15 ;
      RECT 3.01 3.53 3.17 4.82 ;
      RECT 3.52 0.55 3.68 2.36 ;
      RECT 3.52 2.36 6.58 2.52 ;
      RECT 3.52 2.52 3.68 4.47 ;
      RECT 4 0.22 4.19 1.15 ;
      RECT 4 1.15 4.16 2.18 ;
      RECT 4 2.7 4.16 3.53 ;
      RECT 4 3.53 4.19 4.82 ;
      RECT 4.54 0.55 4.7 2.36 ;
      RECT 4.54 2.52 4.7 4.47 ;
      RECT 4.96 0.22 5.21 1.15 ;
      RECT 4.96 1.15 5.12 2.18 ;
      RECT 4.96 2.7 5.12 3.53 ;
      RECT 4.96 3.53 5.21 4.82 ;
      RECT 5.56 0.55 5.72 2.36 ;
      RECT 5.56 2.52 5.72 4.47 ;
      RECT 5.92 0.22 6.23 1.15 ;
      RECT 5.92 1.15 6.08 2.18 ;
      RECT 5.92 2.7 6.08 3.53 ;
      RECT 5.92 3.53 6.23 4.82 ;
      RECT 7.09 0.22 7.25 2.18 ;
      RECT 7.09 2.7 7.25 4.82 ;
  END
END ogris_cmos_clkbuf_x8

END LIBRARY
