VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_buf_x4 0 0 ;
  SIZE 13.44 BY 5.04 ;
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
        RECT 2.84 0.66 3 4.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 13.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 1.15 ;
      RECT 0.29 3.53 0.45 4.82 ;
      RECT 0.8 0.55 0.96 1.94 ;
      RECT 0.8 1.94 2.03 2.1 ;
      RECT 0.8 2.1 0.96 4.47 ;
      RECT 1.31 0.22 1.47 1.15 ;
      RECT 1.31 2.7 1.47 4.82 ;
      RECT 1.77 1.6 2.03 1.94 ;
      RECT 1.77 2.1 2.03 3.28 ;
      RECT 1.82 0.22 1.98 0.92 ;
      RECT 1.82 3.61 1.98 4.82 ;
      RECT 2.265 1.995 2.555 2.205 ;
      RECT 2.265 2.675 2.555 2.885 ;
      RECT 2.33 0.66 2.49 1.995 ;
      RECT 2.33 2.885 2.49 4.21 ;
      RECT 2.775 1.575 2.84 1.785 ;
      RECT 3 1.575 3.065 1.785 ;
      RECT 3.285 1.995 3.575 2.205 ;
      RECT 3.285 2.675 3.575 2.885 ;
      RECT 3.35 0.66 3.51 1.995 ;
      RECT 3.35 2.885 3.51 4.21 ;
      RECT 3.86 0.22 4.02 2.18 ;
      RECT 3.86 2.7 4.02 4.82 ;
      RECT 4.305 1.995 4.595 2.205 ;
      RECT 4.305 2.675 4.595 2.885 ;
      RECT 4.37 0.66 4.53 1.995 ;
      RECT 4.37 2.885 4.53 4.21 ;
      RECT 4.815 1.575 5.105 1.785 ;
      RECT 4.88 0.66 5.04 1.575 ;
      RECT 4.88 1.785 5.04 4.21 ;
      RECT 5.325 1.995 5.615 2.205 ;
      RECT 5.325 2.675 5.615 2.885 ;
      RECT 5.39 0.66 5.55 1.995 ;
      RECT 5.39 2.885 5.55 4.21 ;
      RECT 5.9 0.22 6.06 2.18 ;
      RECT 5.9 2.7 6.06 4.82 ;
      RECT 6.345 1.995 6.635 2.205 ;
      RECT 6.345 2.675 6.635 2.885 ;
      RECT 6.41 0.66 6.57 1.995 ;
      RECT 6.41 2.885 6.57 4.21 ;
      RECT 6.855 1.575 7.145 1.785 ;
      RECT 6.92 0.66 7.08 1.575 ;
      RECT 6.92 1.785 7.08 4.21 ;
      RECT 7.365 1.995 7.655 2.205 ;
      RECT 7.365 2.675 7.655 2.885 ;
      RECT 7.43 0.66 7.59 1.995 ;
      RECT 7.43 2.885 7.59 4.21 ;
      RECT 7.84 0.22 8.1 0.92 ;
      RECT 7.84 0.92 8 2.18 ;
      RECT 7.84 2.7 8 3.61 ;
      RECT 7.84 3.61 8.1 4.82 ;
      RECT 8.385 1.995 8.675 2.205 ;
      RECT 8.385 2.675 8.675 2.885 ;
      RECT 8.45 0.66 8.61 1.995 ;
      RECT 8.45 2.885 8.61 4.21 ;
      RECT 8.895 1.575 9.185 1.785 ;
      RECT 8.895 3.095 9.185 3.305 ;
      RECT 8.96 0.66 9.12 1.575 ;
      RECT 8.96 1.785 9.12 3.095 ;
      RECT 8.96 3.305 9.12 4.21 ;
      RECT 9.405 1.995 9.695 2.205 ;
      RECT 9.405 2.675 9.695 2.885 ;
      RECT 9.47 0.66 9.63 1.995 ;
      RECT 9.47 2.885 9.63 4.21 ;
      RECT 9.98 0.22 10.14 2.18 ;
      RECT 9.98 2.7 10.14 4.82 ;
      RECT 10.425 1.995 10.715 2.205 ;
      RECT 10.425 3.095 10.715 3.305 ;
      RECT 10.44 3.02 10.7 3.095 ;
      RECT 10.44 3.305 10.7 3.38 ;
      RECT 10.49 0.5 10.65 1.995 ;
      RECT 11 0.5 11.16 4.82 ;
      RECT 11.445 1.995 11.735 2.205 ;
      RECT 11.51 0.5 11.67 1.995 ;
      RECT 11.51 2.7 11.67 4.82 ;
      RECT 11.955 1.575 12.245 1.785 ;
      RECT 11.955 2.675 12.245 2.885 ;
      RECT 11.97 1.5 12.23 1.575 ;
      RECT 11.97 1.785 12.23 1.86 ;
      RECT 12.02 2.885 12.18 3.72 ;
      RECT 12.53 0.22 12.69 3.72 ;
      RECT 12.975 2.675 13.265 2.885 ;
      RECT 13.04 0.22 13.2 2.18 ;
      RECT 13.04 2.885 13.2 3.72 ;
    LAYER Metal2 ;
      RECT 2.265 2 11.735 2.2 ;
      RECT 2.265 2.68 13.265 2.88 ;
      RECT 2.775 1.58 12.245 1.78 ;
      RECT 8.895 3.1 10.715 3.3 ;
  END
END ogris_st_buf_x4

END LIBRARY
