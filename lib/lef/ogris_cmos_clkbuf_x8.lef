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
        RECT 0.41 1.66 0.67 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.58 0.55 6.74 4.37 ;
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
      RECT 0.46 3.43 0.62 4.82 ;
      RECT 0.97 0.55 1.13 2.54 ;
      RECT 0.97 2.54 2.15 2.7 ;
      RECT 0.97 2.7 1.13 4.37 ;
      RECT 1.48 0.22 1.64 1.15 ;
      RECT 1.48 3.43 1.64 4.82 ;
      RECT 1.99 0.55 2.15 2.12 ;
      RECT 1.99 2.12 3.22 2.28 ;
      RECT 1.99 2.28 2.15 2.54 ;
      RECT 1.99 2.7 2.15 4.37 ;
      RECT 2.5 0.22 2.66 1.15 ;
      RECT 2.5 3.43 2.66 4.82 ;
      RECT 2.96 1.66 3.22 2.12 ;
      RECT 2.96 2.28 3.22 3.18 ;
      RECT 3.01 0.22 3.17 1.15 ;
      RECT 3.01 3.43 3.17 4.82 ;
      RECT 3.52 0.55 3.68 2.54 ;
      RECT 3.52 2.54 6.58 2.7 ;
      RECT 3.52 2.7 3.68 4.37 ;
      RECT 4.03 0.22 4.19 1.15 ;
      RECT 4.03 3.43 4.19 4.82 ;
      RECT 4.54 0.55 4.7 2.54 ;
      RECT 4.54 2.7 4.7 4.37 ;
      RECT 5.05 0.22 5.21 1.15 ;
      RECT 5.05 3.43 5.21 4.82 ;
      RECT 5.56 0.55 5.72 2.54 ;
      RECT 5.56 2.7 5.72 4.37 ;
      RECT 6.07 0.22 6.23 1.15 ;
      RECT 6.07 3.43 6.23 4.82 ;
      RECT 7.09 0.22 7.25 1.15 ;
      RECT 7.09 3.43 7.25 4.82 ;
  END
END ogris_cmos_clkbuf_x8

END LIBRARY
