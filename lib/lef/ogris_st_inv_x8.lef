VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x8 0 0 ;
  SIZE 19.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.66 0.55 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.5 1.52 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 19.2 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.22 0.5 0.76 ;
      RECT 0.34 3.35 0.5 4.82 ;
      RECT 0.785 2.095 1.075 2.305 ;
      RECT 0.785 2.515 1.075 2.725 ;
      RECT 0.85 0.5 1.01 2.095 ;
      RECT 0.85 2.725 1.01 3.61 ;
      RECT 1.295 1.685 1.36 1.895 ;
      RECT 1.52 1.685 1.585 1.895 ;
      RECT 1.805 2.095 2.095 2.305 ;
      RECT 1.805 2.515 2.095 2.725 ;
      RECT 1.87 0.5 2.03 2.095 ;
      RECT 1.87 2.725 2.03 3.61 ;
      RECT 2.38 0.22 2.54 0.76 ;
      RECT 2.38 3.35 2.54 4.82 ;
      RECT 2.825 2.095 3.115 2.305 ;
      RECT 2.825 2.515 3.115 2.725 ;
      RECT 2.89 0.5 3.05 2.095 ;
      RECT 2.89 2.725 3.05 3.61 ;
      RECT 3.335 1.685 3.625 1.895 ;
      RECT 3.4 0.5 3.56 1.685 ;
      RECT 3.4 1.895 3.56 3.61 ;
      RECT 3.845 2.095 4.135 2.305 ;
      RECT 3.845 2.515 4.135 2.725 ;
      RECT 3.91 0.5 4.07 2.095 ;
      RECT 3.91 2.725 4.07 3.61 ;
      RECT 4.42 0.22 4.58 0.76 ;
      RECT 4.42 3.35 4.58 4.82 ;
      RECT 4.865 2.095 5.155 2.305 ;
      RECT 4.865 2.515 5.155 2.725 ;
      RECT 4.93 0.5 5.09 2.095 ;
      RECT 4.93 2.725 5.09 3.61 ;
      RECT 5.375 1.685 5.665 1.895 ;
      RECT 5.44 0.5 5.6 1.685 ;
      RECT 5.44 1.895 5.6 3.61 ;
      RECT 5.885 2.095 6.175 2.305 ;
      RECT 5.885 2.515 6.175 2.725 ;
      RECT 5.95 0.5 6.11 2.095 ;
      RECT 5.95 2.725 6.11 3.61 ;
      RECT 6.46 0.22 6.62 0.76 ;
      RECT 6.46 3.35 6.62 4.82 ;
      RECT 6.905 2.095 7.195 2.305 ;
      RECT 6.905 2.515 7.195 2.725 ;
      RECT 6.97 0.5 7.13 2.095 ;
      RECT 6.97 2.725 7.13 3.61 ;
      RECT 7.415 1.685 7.705 1.895 ;
      RECT 7.415 2.935 7.705 3.145 ;
      RECT 7.48 0.5 7.64 1.685 ;
      RECT 7.48 1.895 7.64 2.935 ;
      RECT 7.48 3.145 7.64 3.61 ;
      RECT 7.925 2.095 8.215 2.305 ;
      RECT 7.925 2.515 8.215 2.725 ;
      RECT 7.99 0.5 8.15 2.095 ;
      RECT 7.99 2.725 8.15 3.61 ;
      RECT 8.5 0.22 8.66 0.76 ;
      RECT 8.5 3.35 8.66 4.82 ;
      RECT 9.265 0.22 9.425 2.035 ;
      RECT 9.265 2.745 9.425 4.82 ;
      RECT 9.965 2.095 10.255 2.305 ;
      RECT 9.965 2.935 10.255 3.145 ;
      RECT 9.98 2.86 10.24 2.935 ;
      RECT 9.98 3.145 10.24 3.22 ;
      RECT 10.03 0.5 10.19 2.095 ;
      RECT 10.54 0.5 10.7 4.82 ;
      RECT 10.985 2.095 11.275 2.305 ;
      RECT 11.05 0.5 11.21 2.095 ;
      RECT 11.56 0.5 11.72 4.82 ;
      RECT 12.005 2.095 12.295 2.305 ;
      RECT 12.07 0.5 12.23 2.095 ;
      RECT 12.58 0.5 12.74 4.82 ;
      RECT 13.025 2.095 13.315 2.305 ;
      RECT 13.09 0.5 13.25 2.095 ;
      RECT 13.6 0.5 13.76 4.82 ;
      RECT 14.045 2.095 14.335 2.305 ;
      RECT 14.11 0.5 14.27 2.095 ;
      RECT 14.555 1.685 14.845 1.895 ;
      RECT 14.555 2.515 14.845 2.725 ;
      RECT 14.57 1.61 14.83 1.685 ;
      RECT 14.57 1.895 14.83 1.97 ;
      RECT 14.62 2.725 14.78 3.61 ;
      RECT 15.13 0.22 15.29 3.61 ;
      RECT 15.575 2.515 15.865 2.725 ;
      RECT 15.64 2.725 15.8 3.61 ;
      RECT 16.15 0.22 16.31 3.61 ;
      RECT 16.595 2.515 16.885 2.725 ;
      RECT 16.66 2.725 16.82 3.61 ;
      RECT 17.17 0.22 17.33 3.61 ;
      RECT 17.615 2.515 17.905 2.725 ;
      RECT 17.68 2.725 17.84 3.61 ;
      RECT 18.19 0.22 18.35 3.61 ;
      RECT 18.635 2.515 18.925 2.725 ;
      RECT 18.7 2.725 18.86 3.61 ;
    LAYER Metal2 ;
      RECT 0.785 2.1 14.335 2.3 ;
      RECT 0.785 2.52 18.925 2.72 ;
      RECT 1.295 1.69 14.845 1.89 ;
      RECT 7.415 2.94 10.255 3.14 ;
  END
END ogris_st_inv_x8

END LIBRARY
