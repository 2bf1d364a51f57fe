VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_buf_x2 0 0 ;
  SIZE 8.16 BY 5.04 ;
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
        RECT 2.38 0.66 2.54 4.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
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
      RECT 1.36 0.22 1.52 0.92 ;
      RECT 1.36 3.61 1.52 4.82 ;
      RECT 1.805 1.995 2.095 2.205 ;
      RECT 1.805 2.675 2.095 2.885 ;
      RECT 1.87 0.66 2.03 1.995 ;
      RECT 1.87 2.885 2.03 4.21 ;
      RECT 2.315 1.575 2.38 1.785 ;
      RECT 2.54 1.575 2.605 1.785 ;
      RECT 2.825 1.995 3.115 2.205 ;
      RECT 2.825 2.675 3.115 2.885 ;
      RECT 2.89 0.66 3.05 1.995 ;
      RECT 2.89 2.885 3.05 4.21 ;
      RECT 3.4 0.22 3.56 2.18 ;
      RECT 3.4 2.7 3.56 4.82 ;
      RECT 3.845 1.995 4.135 2.205 ;
      RECT 3.845 2.675 4.135 2.885 ;
      RECT 3.91 0.66 4.07 1.995 ;
      RECT 3.91 2.885 4.07 4.21 ;
      RECT 4.355 1.575 4.645 1.785 ;
      RECT 4.355 3.095 4.645 3.305 ;
      RECT 4.42 0.66 4.58 1.575 ;
      RECT 4.42 1.785 4.58 3.095 ;
      RECT 4.42 3.305 4.58 4.21 ;
      RECT 4.865 1.995 5.155 2.205 ;
      RECT 4.865 2.675 5.155 2.885 ;
      RECT 4.93 0.66 5.09 1.995 ;
      RECT 4.93 2.885 5.09 4.21 ;
      RECT 5.44 0.22 5.6 2.18 ;
      RECT 5.44 2.7 5.6 4.82 ;
      RECT 5.885 1.995 6.175 2.205 ;
      RECT 5.885 3.095 6.175 3.305 ;
      RECT 5.9 3.02 6.16 3.095 ;
      RECT 5.9 3.305 6.16 3.38 ;
      RECT 5.95 0.5 6.11 1.995 ;
      RECT 6.4 2.7 6.62 4.82 ;
      RECT 6.46 0.5 6.62 2.7 ;
      RECT 6.905 1.575 7.195 1.785 ;
      RECT 6.905 2.675 7.195 2.885 ;
      RECT 6.92 1.5 7.18 1.575 ;
      RECT 6.92 1.785 7.18 1.86 ;
      RECT 6.97 2.885 7.13 3.72 ;
      RECT 7.48 0.22 7.64 3.72 ;
      RECT 7.84 0.22 8 2.18 ;
      RECT 7.84 2.7 8 4.82 ;
    LAYER Metal2 ;
      RECT 1.805 2 6.175 2.2 ;
      RECT 1.805 2.68 7.195 2.88 ;
      RECT 2.315 1.58 7.195 1.78 ;
      RECT 4.355 3.1 6.175 3.3 ;
  END
END ogris_st_buf_x2

END LIBRARY
