VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_clkbuf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_clkbuf_x1 0 0 ;
  SIZE 5.76 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.6 0.5 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.33 0.66 2.49 4.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 5.76 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 1.15 ;
      RECT 0.29 3.53 0.45 4.82 ;
      RECT 0.8 0.55 0.96 1.94 ;
      RECT 0.8 1.94 1.52 2.1 ;
      RECT 0.8 2.1 0.96 4.47 ;
      RECT 1.26 1.6 1.52 1.94 ;
      RECT 1.26 2.1 1.52 3.28 ;
      RECT 1.31 0.22 1.47 0.92 ;
      RECT 1.31 3.61 1.47 4.82 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.755 2.675 2.045 2.885 ;
      RECT 1.82 0.66 1.98 1.995 ;
      RECT 1.82 2.885 1.98 4.21 ;
      RECT 2.265 1.575 2.33 1.785 ;
      RECT 2.265 3.095 2.33 3.305 ;
      RECT 2.49 1.575 2.555 1.785 ;
      RECT 2.49 3.095 2.555 3.305 ;
      RECT 2.775 1.995 3.065 2.205 ;
      RECT 2.775 2.675 3.065 2.885 ;
      RECT 2.84 0.66 3 1.995 ;
      RECT 2.84 2.885 3 4.21 ;
      RECT 3.35 0.22 3.51 2.18 ;
      RECT 3.35 2.7 3.51 4.82 ;
      RECT 3.795 1.995 4.085 2.205 ;
      RECT 3.795 3.095 4.085 3.305 ;
      RECT 3.81 3.02 4.07 3.095 ;
      RECT 3.81 3.305 4.07 3.38 ;
      RECT 3.86 0.5 4.02 1.995 ;
      RECT 4.37 0.5 4.53 4.82 ;
      RECT 4.815 1.575 5.105 1.785 ;
      RECT 4.815 2.675 5.105 2.885 ;
      RECT 4.83 1.5 5.09 1.575 ;
      RECT 4.83 1.785 5.09 1.86 ;
      RECT 4.88 2.885 5.04 3.72 ;
      RECT 5.39 0.22 5.55 3.72 ;
    LAYER Metal2 ;
      RECT 1.755 2 4.085 2.2 ;
      RECT 1.755 2.68 5.105 2.88 ;
      RECT 2.265 1.58 5.105 1.78 ;
      RECT 2.265 3.1 4.085 3.3 ;
  END
END ogris_st_clkbuf_x1

END LIBRARY
