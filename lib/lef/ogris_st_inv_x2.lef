VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x2 0 0 ;
  SIZE 8.64 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.66 0.61 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.42 0.5 1.58 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 8.64 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 2.935 0.35 3.145 ;
      RECT 0.4 0.22 0.56 0.76 ;
      RECT 0.4 3.35 0.56 4.82 ;
      RECT 0.61 2.935 0.625 3.145 ;
      RECT 0.845 2.095 1.135 2.305 ;
      RECT 0.845 2.515 1.135 2.725 ;
      RECT 0.91 0.5 1.07 2.095 ;
      RECT 0.91 2.725 1.07 3.61 ;
      RECT 1.355 1.185 1.42 1.395 ;
      RECT 1.355 1.685 1.42 1.895 ;
      RECT 1.58 1.185 1.645 1.395 ;
      RECT 1.58 1.685 1.645 1.895 ;
      RECT 1.865 2.095 2.155 2.305 ;
      RECT 1.93 0.5 2.09 2.095 ;
      RECT 2.44 0.5 2.6 4.82 ;
      RECT 2.885 1.685 3.175 1.895 ;
      RECT 2.9 1.66 3.16 1.685 ;
      RECT 2.9 1.895 3.16 1.92 ;
      RECT 2.9 2.91 3.16 3.17 ;
      RECT 2.95 1.92 3.11 2.91 ;
      RECT 3.395 2.515 3.685 2.725 ;
      RECT 3.46 2.725 3.62 3.61 ;
      RECT 3.97 0.22 4.13 3.61 ;
      RECT 4.415 2.935 4.705 3.145 ;
      RECT 4.43 1.66 4.69 2.935 ;
      RECT 4.43 3.145 4.69 3.17 ;
      RECT 4.48 0.22 4.64 0.76 ;
      RECT 4.48 3.35 4.64 4.82 ;
      RECT 4.925 2.095 5.215 2.305 ;
      RECT 4.925 2.515 5.215 2.725 ;
      RECT 4.99 0.5 5.15 2.095 ;
      RECT 4.99 2.725 5.15 3.61 ;
      RECT 5.435 1.185 5.725 1.395 ;
      RECT 5.435 1.685 5.725 1.895 ;
      RECT 5.5 0.5 5.66 1.185 ;
      RECT 5.5 1.395 5.66 1.685 ;
      RECT 5.5 1.895 5.66 3.61 ;
      RECT 5.945 2.095 6.235 2.305 ;
      RECT 6.01 0.5 6.17 2.095 ;
      RECT 6.52 0.5 6.68 4.82 ;
      RECT 6.965 1.685 7.255 1.895 ;
      RECT 6.98 1.66 7.24 1.685 ;
      RECT 6.98 1.895 7.24 1.92 ;
      RECT 6.98 2.91 7.24 3.17 ;
      RECT 7.03 1.92 7.19 2.91 ;
      RECT 7.475 2.515 7.765 2.725 ;
      RECT 7.54 2.725 7.7 3.61 ;
      RECT 8.05 0.22 8.21 3.61 ;
    LAYER Metal2 ;
      RECT 0.335 2.94 4.705 3.14 ;
      RECT 0.845 2.1 6.235 2.3 ;
      RECT 0.845 2.52 7.765 2.72 ;
      RECT 1.355 1.19 5.725 1.39 ;
      RECT 1.355 1.69 3.175 1.89 ;
      RECT 5.435 1.69 7.255 1.89 ;
  END
END ogris_st_inv_x2

END LIBRARY
