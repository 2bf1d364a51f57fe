VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x8 0 0 ;
  SIZE 21.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.66 0.5 3.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.51 1.47 4.42 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 21.12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 1.45 ;
      RECT 0.29 3.48 0.45 4.82 ;
      RECT 0.735 2.095 1.025 2.305 ;
      RECT 0.735 2.515 1.025 2.725 ;
      RECT 0.8 0.51 0.96 2.095 ;
      RECT 0.8 2.725 0.96 4.42 ;
      RECT 1.245 1.685 1.31 1.895 ;
      RECT 1.47 1.685 1.535 1.895 ;
      RECT 1.755 2.095 2.045 2.305 ;
      RECT 1.755 2.515 2.045 2.725 ;
      RECT 1.82 0.51 1.98 2.095 ;
      RECT 1.82 2.725 1.98 4.42 ;
      RECT 2.33 0.22 2.49 1.45 ;
      RECT 2.33 3.48 2.49 4.82 ;
      RECT 2.775 2.095 3.065 2.305 ;
      RECT 2.775 2.515 3.065 2.725 ;
      RECT 2.84 0.51 3 2.095 ;
      RECT 2.84 2.725 3 4.42 ;
      RECT 3.285 1.685 3.575 1.895 ;
      RECT 3.35 0.51 3.51 1.685 ;
      RECT 3.35 1.895 3.51 4.42 ;
      RECT 3.795 2.095 4.085 2.305 ;
      RECT 3.795 2.515 4.085 2.725 ;
      RECT 3.86 0.51 4.02 2.095 ;
      RECT 3.86 2.725 4.02 4.42 ;
      RECT 4.37 0.22 4.53 1.45 ;
      RECT 4.37 3.48 4.53 4.82 ;
      RECT 4.815 2.095 5.105 2.305 ;
      RECT 4.815 2.515 5.105 2.725 ;
      RECT 4.88 0.51 5.04 2.095 ;
      RECT 4.88 2.725 5.04 4.42 ;
      RECT 5.325 1.685 5.615 1.895 ;
      RECT 5.39 0.51 5.55 1.685 ;
      RECT 5.39 1.895 5.55 4.42 ;
      RECT 5.835 2.095 6.125 2.305 ;
      RECT 5.835 2.515 6.125 2.725 ;
      RECT 5.9 0.51 6.06 2.095 ;
      RECT 5.9 2.725 6.06 4.42 ;
      RECT 6.41 0.22 6.57 1.45 ;
      RECT 6.41 3.48 6.57 4.82 ;
      RECT 6.855 2.095 7.145 2.305 ;
      RECT 6.855 2.515 7.145 2.725 ;
      RECT 6.92 0.51 7.08 2.095 ;
      RECT 6.92 2.725 7.08 4.42 ;
      RECT 7.365 1.685 7.655 1.895 ;
      RECT 7.43 0.51 7.59 1.685 ;
      RECT 7.43 1.895 7.59 4.42 ;
      RECT 7.875 2.095 8.165 2.305 ;
      RECT 7.875 2.515 8.165 2.725 ;
      RECT 7.94 0.51 8.1 2.095 ;
      RECT 7.94 2.725 8.1 4.42 ;
      RECT 8.45 0.22 8.61 1.45 ;
      RECT 8.45 3.48 8.61 4.82 ;
      RECT 8.895 2.095 9.185 2.305 ;
      RECT 8.895 2.515 9.185 2.725 ;
      RECT 8.96 0.51 9.12 2.095 ;
      RECT 8.96 2.725 9.12 4.42 ;
      RECT 9.405 1.685 9.695 1.895 ;
      RECT 9.405 2.945 9.695 3.155 ;
      RECT 9.47 0.51 9.63 1.685 ;
      RECT 9.47 1.895 9.63 2.945 ;
      RECT 9.47 3.155 9.63 4.42 ;
      RECT 9.915 2.095 10.205 2.305 ;
      RECT 9.915 2.515 10.205 2.725 ;
      RECT 9.98 0.51 10.14 2.095 ;
      RECT 9.98 2.725 10.14 4.42 ;
      RECT 10.49 0.22 10.65 1.45 ;
      RECT 10.49 3.48 10.65 4.82 ;
      RECT 11.255 0.22 11.415 2.035 ;
      RECT 11.255 2.75 11.415 4.82 ;
      RECT 11.955 2.095 12.245 2.305 ;
      RECT 11.955 2.945 12.245 3.155 ;
      RECT 11.97 2.87 12.23 2.945 ;
      RECT 11.97 3.155 12.23 3.23 ;
      RECT 12.02 0.5 12.18 2.095 ;
      RECT 12.53 0.5 12.69 4.82 ;
      RECT 12.975 2.095 13.265 2.305 ;
      RECT 13.04 0.5 13.2 2.095 ;
      RECT 13.55 0.5 13.71 4.82 ;
      RECT 13.995 2.095 14.285 2.305 ;
      RECT 14.06 0.5 14.22 2.095 ;
      RECT 14.57 0.5 14.73 4.82 ;
      RECT 15.015 2.095 15.305 2.305 ;
      RECT 15.08 0.5 15.24 2.095 ;
      RECT 15.59 0.5 15.75 4.82 ;
      RECT 16.035 2.095 16.325 2.305 ;
      RECT 16.1 0.5 16.26 2.095 ;
      RECT 16.545 1.685 16.835 1.895 ;
      RECT 16.545 2.515 16.835 2.725 ;
      RECT 16.56 1.61 16.82 1.685 ;
      RECT 16.56 1.895 16.82 1.97 ;
      RECT 16.61 2.725 16.77 3.62 ;
      RECT 17.12 0.22 17.28 3.62 ;
      RECT 17.565 2.515 17.855 2.725 ;
      RECT 17.63 2.725 17.79 3.62 ;
      RECT 18.14 0.22 18.3 3.62 ;
      RECT 18.585 2.515 18.875 2.725 ;
      RECT 18.65 2.725 18.81 3.62 ;
      RECT 19.16 0.22 19.32 3.62 ;
      RECT 19.605 2.515 19.895 2.725 ;
      RECT 19.67 2.725 19.83 3.62 ;
      RECT 20.18 0.22 20.34 3.62 ;
      RECT 20.625 2.515 20.915 2.725 ;
      RECT 20.69 2.725 20.85 3.62 ;
    LAYER Metal2 ;
      RECT 0.735 2.1 16.325 2.3 ;
      RECT 0.735 2.52 20.915 2.72 ;
      RECT 1.245 1.69 16.835 1.89 ;
      RECT 9.405 2.95 12.245 3.15 ;
  END
END ogris_st_inv_x8

END LIBRARY
