VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_buf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_buf_x8 0 0 ;
  SIZE 24.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 1.6 0.64 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.57 0.66 7.73 4.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 24.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 0.22 0.59 1.15 ;
      RECT 0.43 3.53 0.59 4.82 ;
      RECT 0.94 0.55 1.1 2.36 ;
      RECT 0.94 2.36 2.12 2.52 ;
      RECT 0.94 2.52 1.1 4.47 ;
      RECT 1.45 0.22 1.61 2.18 ;
      RECT 1.45 2.7 1.61 4.82 ;
      RECT 1.96 0.55 2.12 1.94 ;
      RECT 1.96 1.94 2.68 2.1 ;
      RECT 1.96 2.1 2.12 2.36 ;
      RECT 1.96 2.52 2.12 4.47 ;
      RECT 2.42 1.6 2.68 1.94 ;
      RECT 2.42 2.1 2.68 3.28 ;
      RECT 2.47 0.22 2.63 0.92 ;
      RECT 2.47 3.61 2.63 4.82 ;
      RECT 2.915 1.995 3.205 2.205 ;
      RECT 2.915 2.675 3.205 2.885 ;
      RECT 2.98 0.66 3.14 1.995 ;
      RECT 2.98 2.885 3.14 4.21 ;
      RECT 3.425 1.575 3.715 1.785 ;
      RECT 3.49 0.66 3.65 1.575 ;
      RECT 3.49 1.785 3.65 4.21 ;
      RECT 3.935 1.995 4.225 2.205 ;
      RECT 3.935 2.675 4.225 2.885 ;
      RECT 4 0.66 4.16 1.995 ;
      RECT 4 2.885 4.16 4.21 ;
      RECT 4.48 0.22 4.67 0.92 ;
      RECT 4.48 0.92 4.64 2.18 ;
      RECT 4.48 2.7 4.64 3.61 ;
      RECT 4.48 3.61 4.67 4.82 ;
      RECT 4.955 1.995 5.245 2.205 ;
      RECT 4.955 2.675 5.245 2.885 ;
      RECT 5.02 0.66 5.18 1.995 ;
      RECT 5.02 2.885 5.18 4.21 ;
      RECT 5.465 1.575 5.755 1.785 ;
      RECT 5.53 0.66 5.69 1.575 ;
      RECT 5.53 1.785 5.69 4.21 ;
      RECT 5.975 1.995 6.265 2.205 ;
      RECT 5.975 2.675 6.265 2.885 ;
      RECT 6.04 0.66 6.2 1.995 ;
      RECT 6.04 2.885 6.2 4.21 ;
      RECT 6.55 0.22 6.71 2.18 ;
      RECT 6.55 2.7 6.71 4.82 ;
      RECT 6.995 1.995 7.285 2.205 ;
      RECT 6.995 2.675 7.285 2.885 ;
      RECT 7.06 0.66 7.22 1.995 ;
      RECT 7.06 2.885 7.22 4.21 ;
      RECT 7.505 1.575 7.57 1.785 ;
      RECT 7.73 1.575 7.795 1.785 ;
      RECT 8.015 1.995 8.305 2.205 ;
      RECT 8.015 2.675 8.305 2.885 ;
      RECT 8.08 0.66 8.24 1.995 ;
      RECT 8.08 2.885 8.24 4.21 ;
      RECT 8.59 0.22 8.75 2.18 ;
      RECT 8.59 2.7 8.75 4.82 ;
      RECT 9.035 1.995 9.325 2.205 ;
      RECT 9.035 2.675 9.325 2.885 ;
      RECT 9.1 0.66 9.26 1.995 ;
      RECT 9.1 2.885 9.26 4.21 ;
      RECT 9.545 1.575 9.835 1.785 ;
      RECT 9.61 0.66 9.77 1.575 ;
      RECT 9.61 1.785 9.77 4.21 ;
      RECT 10.055 1.995 10.345 2.205 ;
      RECT 10.055 2.675 10.345 2.885 ;
      RECT 10.12 0.66 10.28 1.995 ;
      RECT 10.12 2.885 10.28 4.21 ;
      RECT 10.63 0.22 10.79 2.18 ;
      RECT 10.63 2.7 10.79 4.82 ;
      RECT 11.075 1.995 11.365 2.205 ;
      RECT 11.075 2.675 11.365 2.885 ;
      RECT 11.14 0.66 11.3 1.995 ;
      RECT 11.14 2.885 11.3 4.21 ;
      RECT 11.585 1.575 11.875 1.785 ;
      RECT 11.65 0.66 11.81 1.575 ;
      RECT 11.65 1.785 11.81 4.21 ;
      RECT 12.095 1.995 12.385 2.205 ;
      RECT 12.095 2.675 12.385 2.885 ;
      RECT 12.16 0.66 12.32 1.995 ;
      RECT 12.16 2.885 12.32 4.21 ;
      RECT 12.64 0.22 12.83 0.92 ;
      RECT 12.64 0.92 12.8 2.18 ;
      RECT 12.64 2.7 12.8 3.61 ;
      RECT 12.64 3.61 12.83 4.82 ;
      RECT 13.115 1.995 13.405 2.205 ;
      RECT 13.115 2.675 13.405 2.885 ;
      RECT 13.18 0.66 13.34 1.995 ;
      RECT 13.18 2.885 13.34 4.21 ;
      RECT 13.625 1.575 13.915 1.785 ;
      RECT 13.69 0.66 13.85 1.575 ;
      RECT 13.69 1.785 13.85 4.21 ;
      RECT 14.135 1.995 14.425 2.205 ;
      RECT 14.135 2.675 14.425 2.885 ;
      RECT 14.2 0.66 14.36 1.995 ;
      RECT 14.2 2.885 14.36 4.21 ;
      RECT 14.71 0.22 14.87 2.18 ;
      RECT 14.71 2.7 14.87 4.82 ;
      RECT 15.155 1.995 15.445 2.205 ;
      RECT 15.155 2.675 15.445 2.885 ;
      RECT 15.22 0.66 15.38 1.995 ;
      RECT 15.22 2.885 15.38 4.21 ;
      RECT 15.665 1.575 15.955 1.785 ;
      RECT 15.73 0.66 15.89 1.575 ;
      RECT 15.73 1.785 15.89 4.21 ;
      RECT 16.175 1.995 16.465 2.205 ;
      RECT 16.175 2.675 16.465 2.885 ;
      RECT 16.24 0.66 16.4 1.995 ;
      RECT 16.24 2.885 16.4 4.21 ;
      RECT 16.75 0.22 16.91 2.18 ;
      RECT 16.75 2.7 16.91 4.82 ;
      RECT 17.195 1.995 17.485 2.205 ;
      RECT 17.195 2.675 17.485 2.885 ;
      RECT 17.26 0.66 17.42 1.995 ;
      RECT 17.26 2.885 17.42 4.21 ;
      RECT 17.705 1.575 17.995 1.785 ;
      RECT 17.705 3.095 17.995 3.305 ;
      RECT 17.77 0.66 17.93 1.575 ;
      RECT 17.77 1.785 17.93 3.095 ;
      RECT 17.77 3.305 17.93 4.21 ;
      RECT 18.215 1.995 18.505 2.205 ;
      RECT 18.215 2.675 18.505 2.885 ;
      RECT 18.28 0.66 18.44 1.995 ;
      RECT 18.28 2.885 18.44 4.21 ;
      RECT 18.79 0.22 18.95 2.18 ;
      RECT 18.79 2.7 18.95 4.82 ;
      RECT 19.235 1.995 19.525 2.205 ;
      RECT 19.235 3.095 19.525 3.305 ;
      RECT 19.25 3.02 19.51 3.095 ;
      RECT 19.25 3.305 19.51 3.38 ;
      RECT 19.3 0.5 19.46 1.995 ;
      RECT 19.81 0.5 19.97 4.82 ;
      RECT 20.255 1.995 20.545 2.205 ;
      RECT 20.32 0.5 20.48 1.995 ;
      RECT 20.32 2.7 20.48 4.82 ;
      RECT 20.8 2.7 20.99 4.82 ;
      RECT 20.83 0.5 20.99 2.7 ;
      RECT 21.275 1.995 21.565 2.205 ;
      RECT 21.28 2.7 21.44 4.82 ;
      RECT 21.34 0.5 21.5 1.995 ;
      RECT 21.785 1.575 22.075 1.785 ;
      RECT 21.785 2.675 22.075 2.885 ;
      RECT 21.8 1.5 22.06 1.575 ;
      RECT 21.8 1.785 22.06 1.86 ;
      RECT 21.85 2.885 22.01 3.72 ;
      RECT 22.36 0.22 22.52 3.72 ;
      RECT 22.72 0.22 22.88 2.18 ;
      RECT 22.805 2.675 23.095 2.885 ;
      RECT 22.87 2.885 23.03 3.72 ;
      RECT 23.38 0.22 23.54 3.72 ;
      RECT 23.825 2.675 24.115 2.885 ;
      RECT 23.89 0.22 24.05 2.18 ;
      RECT 23.89 2.885 24.05 3.72 ;
    LAYER Metal2 ;
      RECT 2.915 2 21.565 2.2 ;
      RECT 2.915 2.68 24.115 2.88 ;
      RECT 3.425 1.58 22.075 1.78 ;
      RECT 17.705 3.1 19.525 3.3 ;
  END
END ogris_st_buf_x8

END LIBRARY
