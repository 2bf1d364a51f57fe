VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x2 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.6 0.61 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.42 0.66 1.58 4.21 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.2 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.22 0.56 0.92 ;
      RECT 0.4 3.61 0.56 4.82 ;
      RECT 0.845 1.995 1.135 2.205 ;
      RECT 0.845 2.675 1.135 2.885 ;
      RECT 0.91 0.66 1.07 1.995 ;
      RECT 0.91 2.885 1.07 4.21 ;
      RECT 1.355 1.575 1.42 1.785 ;
      RECT 1.58 1.575 1.645 1.785 ;
      RECT 1.865 1.995 2.155 2.205 ;
      RECT 1.865 2.675 2.155 2.885 ;
      RECT 1.93 0.66 2.09 1.995 ;
      RECT 1.93 2.885 2.09 4.21 ;
      RECT 2.44 0.22 2.6 2.18 ;
      RECT 2.44 2.7 2.6 4.82 ;
      RECT 2.885 1.995 3.175 2.205 ;
      RECT 2.885 2.675 3.175 2.885 ;
      RECT 2.95 0.66 3.11 1.995 ;
      RECT 2.95 2.885 3.11 4.21 ;
      RECT 3.395 1.575 3.685 1.785 ;
      RECT 3.395 3.095 3.685 3.305 ;
      RECT 3.46 0.66 3.62 1.575 ;
      RECT 3.46 1.785 3.62 3.095 ;
      RECT 3.46 3.305 3.62 4.21 ;
      RECT 3.905 1.995 4.195 2.205 ;
      RECT 3.905 2.675 4.195 2.885 ;
      RECT 3.97 0.66 4.13 1.995 ;
      RECT 3.97 2.885 4.13 4.21 ;
      RECT 4.48 0.22 4.64 2.18 ;
      RECT 4.48 2.7 4.64 4.82 ;
      RECT 4.925 1.995 5.215 2.205 ;
      RECT 4.925 3.095 5.215 3.305 ;
      RECT 4.94 3.02 5.2 3.095 ;
      RECT 4.94 3.305 5.2 3.38 ;
      RECT 4.99 0.5 5.15 1.995 ;
      RECT 5.44 2.7 5.66 4.82 ;
      RECT 5.5 0.5 5.66 2.7 ;
      RECT 5.945 1.575 6.235 1.785 ;
      RECT 5.945 2.675 6.235 2.885 ;
      RECT 5.96 1.5 6.22 1.575 ;
      RECT 5.96 1.785 6.22 1.86 ;
      RECT 6.01 2.885 6.17 3.72 ;
      RECT 6.52 0.22 6.68 3.72 ;
      RECT 6.88 0.22 7.04 2.18 ;
      RECT 6.88 2.7 7.04 4.82 ;
    LAYER Metal2 ;
      RECT 0.845 2 5.215 2.2 ;
      RECT 0.845 2.68 6.235 2.88 ;
      RECT 1.355 1.58 6.235 1.78 ;
      RECT 3.395 3.1 5.215 3.3 ;
  END
END ogris_st_inv_x2

END LIBRARY
