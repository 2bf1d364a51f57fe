VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_buf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_buf_x8 0 0 ;
  SIZE 28.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 1.66 0.52 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.49 0.55 9.65 4.37 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 28.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.22 0.47 1.15 ;
      RECT 0.31 3.43 0.47 4.82 ;
      RECT 0.82 0.55 0.98 2.54 ;
      RECT 0.82 2.54 2 2.7 ;
      RECT 0.82 2.7 0.98 4.37 ;
      RECT 1.33 0.22 1.49 1.15 ;
      RECT 1.33 3.43 1.49 4.82 ;
      RECT 1.84 0.55 2 2.12 ;
      RECT 1.84 2.12 2.56 2.28 ;
      RECT 1.84 2.28 2 2.54 ;
      RECT 1.84 2.7 2 4.37 ;
      RECT 2.3 1.66 2.56 2.12 ;
      RECT 2.3 2.28 2.56 3.18 ;
      RECT 2.35 0.22 2.51 1.15 ;
      RECT 2.35 3.43 2.51 4.82 ;
      RECT 2.795 2.095 3.085 2.305 ;
      RECT 2.795 2.515 3.085 2.725 ;
      RECT 2.86 0.55 3.02 2.095 ;
      RECT 2.86 2.725 3.02 4.37 ;
      RECT 3.305 1.685 3.595 1.895 ;
      RECT 3.37 0.55 3.53 1.685 ;
      RECT 3.37 1.895 3.53 4.37 ;
      RECT 3.815 2.095 4.105 2.305 ;
      RECT 3.815 2.515 4.105 2.725 ;
      RECT 3.88 0.55 4.04 2.095 ;
      RECT 3.88 2.725 4.04 4.37 ;
      RECT 4.39 0.22 4.55 1.15 ;
      RECT 4.39 3.43 4.55 4.82 ;
      RECT 4.835 2.095 5.125 2.305 ;
      RECT 4.835 2.515 5.125 2.725 ;
      RECT 4.9 0.55 5.06 2.095 ;
      RECT 4.9 2.725 5.06 4.37 ;
      RECT 5.345 1.685 5.635 1.895 ;
      RECT 5.41 0.55 5.57 1.685 ;
      RECT 5.41 1.895 5.57 4.37 ;
      RECT 5.855 2.095 6.145 2.305 ;
      RECT 5.855 2.515 6.145 2.725 ;
      RECT 5.92 0.55 6.08 2.095 ;
      RECT 5.92 2.725 6.08 4.37 ;
      RECT 6.43 0.22 6.59 1.15 ;
      RECT 6.43 3.43 6.59 4.82 ;
      RECT 6.875 2.095 7.165 2.305 ;
      RECT 6.875 2.515 7.165 2.725 ;
      RECT 6.94 0.55 7.1 2.095 ;
      RECT 6.94 2.725 7.1 4.37 ;
      RECT 7.385 1.685 7.675 1.895 ;
      RECT 7.45 0.55 7.61 1.685 ;
      RECT 7.45 1.895 7.61 4.37 ;
      RECT 7.895 2.095 8.185 2.305 ;
      RECT 7.895 2.515 8.185 2.725 ;
      RECT 7.96 0.55 8.12 2.095 ;
      RECT 7.96 2.725 8.12 4.37 ;
      RECT 8.47 0.22 8.63 1.15 ;
      RECT 8.47 3.43 8.63 4.82 ;
      RECT 8.915 2.095 9.205 2.305 ;
      RECT 8.915 2.515 9.205 2.725 ;
      RECT 8.98 0.55 9.14 2.095 ;
      RECT 8.98 2.725 9.14 4.37 ;
      RECT 9.425 1.685 9.49 1.895 ;
      RECT 9.65 1.685 9.715 1.895 ;
      RECT 9.935 2.095 10.225 2.305 ;
      RECT 9.935 2.515 10.225 2.725 ;
      RECT 10 0.55 10.16 2.095 ;
      RECT 10 2.725 10.16 4.37 ;
      RECT 10.51 0.22 10.67 1.15 ;
      RECT 10.51 3.43 10.67 4.82 ;
      RECT 10.955 2.095 11.245 2.305 ;
      RECT 10.955 2.515 11.245 2.725 ;
      RECT 11.02 0.55 11.18 2.095 ;
      RECT 11.02 2.725 11.18 4.37 ;
      RECT 11.465 1.685 11.755 1.895 ;
      RECT 11.53 0.55 11.69 1.685 ;
      RECT 11.53 1.895 11.69 4.37 ;
      RECT 11.975 2.095 12.265 2.305 ;
      RECT 11.975 2.515 12.265 2.725 ;
      RECT 12.04 0.55 12.2 2.095 ;
      RECT 12.04 2.725 12.2 4.37 ;
      RECT 12.55 0.22 12.71 1.15 ;
      RECT 12.55 3.43 12.71 4.82 ;
      RECT 12.995 2.095 13.285 2.305 ;
      RECT 12.995 2.515 13.285 2.725 ;
      RECT 13.06 0.55 13.22 2.095 ;
      RECT 13.06 2.725 13.22 4.37 ;
      RECT 13.505 1.685 13.795 1.895 ;
      RECT 13.57 0.55 13.73 1.685 ;
      RECT 13.57 1.895 13.73 4.37 ;
      RECT 14.015 2.095 14.305 2.305 ;
      RECT 14.015 2.515 14.305 2.725 ;
      RECT 14.08 0.55 14.24 2.095 ;
      RECT 14.08 2.725 14.24 4.37 ;
      RECT 14.59 0.22 14.75 1.15 ;
      RECT 14.59 3.43 14.75 4.82 ;
      RECT 15.035 2.095 15.325 2.305 ;
      RECT 15.035 2.515 15.325 2.725 ;
      RECT 15.1 0.55 15.26 2.095 ;
      RECT 15.1 2.725 15.26 4.37 ;
      RECT 15.545 1.685 15.835 1.895 ;
      RECT 15.61 0.55 15.77 1.685 ;
      RECT 15.61 1.895 15.77 4.37 ;
      RECT 16.055 2.095 16.345 2.305 ;
      RECT 16.055 2.515 16.345 2.725 ;
      RECT 16.12 0.55 16.28 2.095 ;
      RECT 16.12 2.725 16.28 4.37 ;
      RECT 16.63 0.22 16.79 1.15 ;
      RECT 16.63 3.43 16.79 4.82 ;
      RECT 17.075 2.095 17.365 2.305 ;
      RECT 17.075 2.515 17.365 2.725 ;
      RECT 17.14 0.55 17.3 2.095 ;
      RECT 17.14 2.725 17.3 4.37 ;
      RECT 17.585 1.685 17.875 1.895 ;
      RECT 17.585 2.945 17.875 3.155 ;
      RECT 17.65 0.55 17.81 1.685 ;
      RECT 17.65 1.895 17.81 2.945 ;
      RECT 17.65 3.155 17.81 4.37 ;
      RECT 18.095 2.095 18.385 2.305 ;
      RECT 18.095 2.515 18.385 2.725 ;
      RECT 18.16 0.55 18.32 2.095 ;
      RECT 18.16 2.725 18.32 4.37 ;
      RECT 18.67 0.22 18.83 1.15 ;
      RECT 18.67 3.43 18.83 4.82 ;
      RECT 19.115 2.095 19.405 2.305 ;
      RECT 19.115 2.945 19.405 3.155 ;
      RECT 19.13 2.87 19.39 2.945 ;
      RECT 19.13 3.155 19.39 3.23 ;
      RECT 19.18 0.5 19.34 2.095 ;
      RECT 19.69 0.5 19.85 4.82 ;
      RECT 20.135 2.095 20.425 2.305 ;
      RECT 20.2 0.5 20.36 2.095 ;
      RECT 20.71 0.5 20.87 4.82 ;
      RECT 21.155 2.095 21.445 2.305 ;
      RECT 21.22 0.5 21.38 2.095 ;
      RECT 21.73 0.5 21.89 4.82 ;
      RECT 22.175 2.095 22.465 2.305 ;
      RECT 22.24 0.5 22.4 2.095 ;
      RECT 22.75 0.5 22.91 4.82 ;
      RECT 23.195 2.095 23.485 2.305 ;
      RECT 23.26 0.5 23.42 2.095 ;
      RECT 23.705 1.685 23.995 1.895 ;
      RECT 23.705 2.515 23.995 2.725 ;
      RECT 23.72 1.61 23.98 1.685 ;
      RECT 23.72 1.895 23.98 1.97 ;
      RECT 23.77 2.725 23.93 3.62 ;
      RECT 24.28 0.22 24.44 3.62 ;
      RECT 24.725 2.515 25.015 2.725 ;
      RECT 24.79 2.725 24.95 3.62 ;
      RECT 25.3 0.22 25.46 3.62 ;
      RECT 25.745 2.515 26.035 2.725 ;
      RECT 25.81 2.725 25.97 3.62 ;
      RECT 26.32 0.22 26.48 3.62 ;
      RECT 26.765 2.515 27.055 2.725 ;
      RECT 26.83 2.725 26.99 3.62 ;
      RECT 27.34 0.22 27.5 3.62 ;
      RECT 27.785 2.515 28.075 2.725 ;
      RECT 27.85 2.725 28.01 3.62 ;
    LAYER Metal2 ;
      RECT 2.795 2.1 23.485 2.3 ;
      RECT 2.795 2.52 28.075 2.72 ;
      RECT 3.305 1.69 23.995 1.89 ;
      RECT 17.585 2.95 19.405 3.15 ;
  END
END ogris_st_buf_x8

END LIBRARY
