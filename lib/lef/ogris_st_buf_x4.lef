VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_buf_x4 0 0 ;
  SIZE 15.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 1.66 0.655 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.075 0.55 7.235 4.37 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 15.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.445 0.22 0.605 1.15 ;
      RECT 0.445 3.43 0.605 4.82 ;
      RECT 0.955 0.55 1.115 2.12 ;
      RECT 0.955 2.12 2.185 2.28 ;
      RECT 0.955 2.28 1.115 4.37 ;
      RECT 1.465 0.22 1.625 1.15 ;
      RECT 1.465 3.43 1.625 4.82 ;
      RECT 1.925 1.66 2.185 2.12 ;
      RECT 1.925 2.28 2.185 3.18 ;
      RECT 1.975 0.22 2.135 1.15 ;
      RECT 1.975 3.43 2.135 4.82 ;
      RECT 2.42 2.095 2.71 2.305 ;
      RECT 2.42 2.515 2.71 2.725 ;
      RECT 2.485 0.55 2.645 2.095 ;
      RECT 2.485 2.725 2.645 4.37 ;
      RECT 2.93 1.685 3.22 1.895 ;
      RECT 2.995 0.55 3.155 1.685 ;
      RECT 2.995 1.895 3.155 4.37 ;
      RECT 3.44 2.095 3.73 2.305 ;
      RECT 3.44 2.515 3.73 2.725 ;
      RECT 3.505 0.55 3.665 2.095 ;
      RECT 3.505 2.725 3.665 4.37 ;
      RECT 4.015 0.22 4.175 1.15 ;
      RECT 4.015 3.43 4.175 4.82 ;
      RECT 4.46 2.095 4.75 2.305 ;
      RECT 4.46 2.515 4.75 2.725 ;
      RECT 4.525 0.55 4.685 2.095 ;
      RECT 4.525 2.725 4.685 4.37 ;
      RECT 4.97 1.685 5.26 1.895 ;
      RECT 5.035 0.55 5.195 1.685 ;
      RECT 5.035 1.895 5.195 4.37 ;
      RECT 5.48 2.095 5.77 2.305 ;
      RECT 5.48 2.515 5.77 2.725 ;
      RECT 5.545 0.55 5.705 2.095 ;
      RECT 5.545 2.725 5.705 4.37 ;
      RECT 6.055 0.22 6.215 1.15 ;
      RECT 6.055 3.43 6.215 4.82 ;
      RECT 6.5 2.095 6.79 2.305 ;
      RECT 6.5 2.515 6.79 2.725 ;
      RECT 6.565 0.55 6.725 2.095 ;
      RECT 6.565 2.725 6.725 4.37 ;
      RECT 7.01 1.685 7.075 1.895 ;
      RECT 7.235 1.685 7.3 1.895 ;
      RECT 7.52 2.095 7.81 2.305 ;
      RECT 7.52 2.515 7.81 2.725 ;
      RECT 7.585 0.55 7.745 2.095 ;
      RECT 7.585 2.725 7.745 4.37 ;
      RECT 8.095 0.22 8.255 1.15 ;
      RECT 8.095 3.43 8.255 4.82 ;
      RECT 8.54 2.095 8.83 2.305 ;
      RECT 8.54 2.515 8.83 2.725 ;
      RECT 8.605 0.55 8.765 2.095 ;
      RECT 8.605 2.725 8.765 4.37 ;
      RECT 9.05 1.685 9.34 1.895 ;
      RECT 9.05 2.945 9.34 3.155 ;
      RECT 9.115 0.55 9.275 1.685 ;
      RECT 9.115 1.895 9.275 2.945 ;
      RECT 9.115 3.155 9.275 4.37 ;
      RECT 9.56 2.095 9.85 2.305 ;
      RECT 9.56 2.515 9.85 2.725 ;
      RECT 9.625 0.55 9.785 2.095 ;
      RECT 9.625 2.725 9.785 4.37 ;
      RECT 10.135 0.22 10.295 1.15 ;
      RECT 10.135 3.43 10.295 4.82 ;
      RECT 10.58 2.095 10.87 2.305 ;
      RECT 10.58 2.945 10.87 3.155 ;
      RECT 10.595 2.87 10.855 2.945 ;
      RECT 10.595 3.155 10.855 3.23 ;
      RECT 10.645 0.5 10.805 2.095 ;
      RECT 11.155 0.5 11.315 4.82 ;
      RECT 11.6 2.095 11.89 2.305 ;
      RECT 11.665 0.5 11.825 2.095 ;
      RECT 12.175 0.5 12.335 4.82 ;
      RECT 12.62 2.095 12.91 2.305 ;
      RECT 12.685 0.5 12.845 2.095 ;
      RECT 13.13 1.685 13.42 1.895 ;
      RECT 13.13 2.515 13.42 2.725 ;
      RECT 13.145 1.61 13.405 1.685 ;
      RECT 13.145 1.895 13.405 1.97 ;
      RECT 13.195 2.725 13.355 3.62 ;
      RECT 13.705 0.22 13.865 3.62 ;
      RECT 14.15 2.515 14.44 2.725 ;
      RECT 14.215 2.725 14.375 3.62 ;
      RECT 14.725 0.22 14.885 3.62 ;
      RECT 15.17 2.515 15.46 2.725 ;
      RECT 15.235 2.725 15.395 3.62 ;
    LAYER Metal2 ;
      RECT 2.42 2.1 12.91 2.3 ;
      RECT 2.42 2.52 15.46 2.72 ;
      RECT 2.93 1.69 13.42 1.89 ;
      RECT 9.05 2.95 10.87 3.15 ;
  END
END ogris_st_buf_x4

END LIBRARY
