VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x8 0 0 ;
  SIZE 26.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 1.66 0.58 3.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 0.55 1.55 4.37 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 26.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 26.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.15 ;
      RECT 0.37 3.43 0.53 4.82 ;
      RECT 0.815 2.095 1.105 2.305 ;
      RECT 0.815 2.515 1.105 2.725 ;
      RECT 0.88 0.55 1.04 2.095 ;
      RECT 0.88 2.725 1.04 4.37 ;
      RECT 1.325 1.685 1.39 1.895 ;
      RECT 1.55 1.685 1.615 1.895 ;
      RECT 1.835 2.095 2.125 2.305 ;
      RECT 1.835 2.515 2.125 2.725 ;
      RECT 1.9 0.55 2.06 2.095 ;
      RECT 1.9 2.725 2.06 4.37 ;
      RECT 2.41 0.22 2.57 1.15 ;
      RECT 2.41 3.43 2.57 4.82 ;
      RECT 2.855 2.095 3.145 2.305 ;
      RECT 2.855 2.515 3.145 2.725 ;
      RECT 2.92 0.55 3.08 2.095 ;
      RECT 2.92 2.725 3.08 4.37 ;
      RECT 3.365 1.685 3.655 1.895 ;
      RECT 3.43 0.55 3.59 1.685 ;
      RECT 3.43 1.895 3.59 4.37 ;
      RECT 3.875 2.095 4.165 2.305 ;
      RECT 3.875 2.515 4.165 2.725 ;
      RECT 3.94 0.55 4.1 2.095 ;
      RECT 3.94 2.725 4.1 4.37 ;
      RECT 4.45 0.22 4.61 1.15 ;
      RECT 4.45 3.43 4.61 4.82 ;
      RECT 4.895 2.095 5.185 2.305 ;
      RECT 4.895 2.515 5.185 2.725 ;
      RECT 4.96 0.55 5.12 2.095 ;
      RECT 4.96 2.725 5.12 4.37 ;
      RECT 5.405 1.685 5.695 1.895 ;
      RECT 5.47 0.55 5.63 1.685 ;
      RECT 5.47 1.895 5.63 4.37 ;
      RECT 5.915 2.095 6.205 2.305 ;
      RECT 5.915 2.515 6.205 2.725 ;
      RECT 5.98 0.55 6.14 2.095 ;
      RECT 5.98 2.725 6.14 4.37 ;
      RECT 6.49 0.22 6.65 1.15 ;
      RECT 6.49 3.43 6.65 4.82 ;
      RECT 6.935 2.095 7.225 2.305 ;
      RECT 6.935 2.515 7.225 2.725 ;
      RECT 7 0.55 7.16 2.095 ;
      RECT 7 2.725 7.16 4.37 ;
      RECT 7.445 1.685 7.735 1.895 ;
      RECT 7.51 0.55 7.67 1.685 ;
      RECT 7.51 1.895 7.67 4.37 ;
      RECT 7.955 2.095 8.245 2.305 ;
      RECT 7.955 2.515 8.245 2.725 ;
      RECT 8.02 0.55 8.18 2.095 ;
      RECT 8.02 2.725 8.18 4.37 ;
      RECT 8.53 0.22 8.69 1.15 ;
      RECT 8.53 3.43 8.69 4.82 ;
      RECT 8.975 2.095 9.265 2.305 ;
      RECT 8.975 2.515 9.265 2.725 ;
      RECT 9.04 0.55 9.2 2.095 ;
      RECT 9.04 2.725 9.2 4.37 ;
      RECT 9.485 1.685 9.775 1.895 ;
      RECT 9.55 0.55 9.71 1.685 ;
      RECT 9.55 1.895 9.71 4.37 ;
      RECT 9.995 2.095 10.285 2.305 ;
      RECT 9.995 2.515 10.285 2.725 ;
      RECT 10.06 0.55 10.22 2.095 ;
      RECT 10.06 2.725 10.22 4.37 ;
      RECT 10.57 0.22 10.73 1.15 ;
      RECT 10.57 3.43 10.73 4.82 ;
      RECT 11.015 2.095 11.305 2.305 ;
      RECT 11.015 2.515 11.305 2.725 ;
      RECT 11.08 0.55 11.24 2.095 ;
      RECT 11.08 2.725 11.24 4.37 ;
      RECT 11.525 1.685 11.815 1.895 ;
      RECT 11.59 0.55 11.75 1.685 ;
      RECT 11.59 1.895 11.75 4.37 ;
      RECT 12.035 2.095 12.325 2.305 ;
      RECT 12.035 2.515 12.325 2.725 ;
      RECT 12.1 0.55 12.26 2.095 ;
      RECT 12.1 2.725 12.26 4.37 ;
      RECT 12.61 0.22 12.77 1.15 ;
      RECT 12.61 3.43 12.77 4.82 ;
      RECT 13.055 2.095 13.345 2.305 ;
      RECT 13.055 2.515 13.345 2.725 ;
      RECT 13.12 0.55 13.28 2.095 ;
      RECT 13.12 2.725 13.28 4.37 ;
      RECT 13.565 1.685 13.855 1.895 ;
      RECT 13.63 0.55 13.79 1.685 ;
      RECT 13.63 1.895 13.79 4.37 ;
      RECT 14.075 2.095 14.365 2.305 ;
      RECT 14.075 2.515 14.365 2.725 ;
      RECT 14.14 0.55 14.3 2.095 ;
      RECT 14.14 2.725 14.3 4.37 ;
      RECT 14.65 0.22 14.81 1.15 ;
      RECT 14.65 3.43 14.81 4.82 ;
      RECT 15.095 2.095 15.385 2.305 ;
      RECT 15.095 2.515 15.385 2.725 ;
      RECT 15.16 0.55 15.32 2.095 ;
      RECT 15.16 2.725 15.32 4.37 ;
      RECT 15.605 1.685 15.895 1.895 ;
      RECT 15.605 2.945 15.895 3.155 ;
      RECT 15.67 0.55 15.83 1.685 ;
      RECT 15.67 1.895 15.83 2.945 ;
      RECT 15.67 3.155 15.83 4.37 ;
      RECT 16.115 2.095 16.405 2.305 ;
      RECT 16.115 2.515 16.405 2.725 ;
      RECT 16.18 0.55 16.34 2.095 ;
      RECT 16.18 2.725 16.34 4.37 ;
      RECT 16.69 0.22 16.85 1.15 ;
      RECT 16.69 3.43 16.85 4.82 ;
      RECT 17.135 2.095 17.425 2.305 ;
      RECT 17.135 2.945 17.425 3.155 ;
      RECT 17.15 2.87 17.41 2.945 ;
      RECT 17.15 3.155 17.41 3.23 ;
      RECT 17.2 0.5 17.36 2.095 ;
      RECT 17.71 0.5 17.87 4.82 ;
      RECT 18.155 2.095 18.445 2.305 ;
      RECT 18.22 0.5 18.38 2.095 ;
      RECT 18.73 0.5 18.89 4.82 ;
      RECT 19.175 2.095 19.465 2.305 ;
      RECT 19.24 0.5 19.4 2.095 ;
      RECT 19.75 0.5 19.91 4.82 ;
      RECT 20.195 2.095 20.485 2.305 ;
      RECT 20.26 0.5 20.42 2.095 ;
      RECT 20.77 0.5 20.93 4.82 ;
      RECT 21.215 2.095 21.505 2.305 ;
      RECT 21.28 0.5 21.44 2.095 ;
      RECT 21.725 1.685 22.015 1.895 ;
      RECT 21.725 2.515 22.015 2.725 ;
      RECT 21.74 1.61 22 1.685 ;
      RECT 21.74 1.895 22 1.97 ;
      RECT 21.79 2.725 21.95 3.62 ;
      RECT 22.3 0.22 22.46 3.62 ;
      RECT 22.745 2.515 23.035 2.725 ;
      RECT 22.81 2.725 22.97 3.62 ;
      RECT 23.32 0.22 23.48 3.62 ;
      RECT 23.765 2.515 24.055 2.725 ;
      RECT 23.83 2.725 23.99 3.62 ;
      RECT 24.34 0.22 24.5 3.62 ;
      RECT 24.785 2.515 25.075 2.725 ;
      RECT 24.85 2.725 25.01 3.62 ;
      RECT 25.36 0.22 25.52 3.62 ;
      RECT 25.805 2.515 26.095 2.725 ;
      RECT 25.87 2.725 26.03 3.62 ;
    LAYER Metal2 ;
      RECT 0.815 2.1 21.505 2.3 ;
      RECT 0.815 2.52 26.095 2.72 ;
      RECT 1.325 1.69 22.015 1.89 ;
      RECT 15.605 2.95 17.425 3.15 ;
  END
END ogris_st_inv_x8

END LIBRARY
