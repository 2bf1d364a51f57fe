VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x8 0 0 ;
  SIZE 22.08 BY 5.04 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.66 1.47 4.21 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 22.08 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 22.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 0.92 ;
      RECT 0.29 3.61 0.45 4.82 ;
      RECT 0.735 1.995 1.025 2.205 ;
      RECT 0.735 2.675 1.025 2.885 ;
      RECT 0.8 0.66 0.96 1.995 ;
      RECT 0.8 2.885 0.96 4.21 ;
      RECT 1.245 1.575 1.31 1.785 ;
      RECT 1.47 1.575 1.535 1.785 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.755 2.675 2.045 2.885 ;
      RECT 1.82 0.66 1.98 1.995 ;
      RECT 1.82 2.885 1.98 4.21 ;
      RECT 2.33 0.22 2.49 2.18 ;
      RECT 2.33 2.7 2.49 4.82 ;
      RECT 2.775 1.995 3.065 2.205 ;
      RECT 2.775 2.675 3.065 2.885 ;
      RECT 2.84 0.66 3 1.995 ;
      RECT 2.84 2.885 3 4.21 ;
      RECT 3.285 1.575 3.575 1.785 ;
      RECT 3.35 0.66 3.51 1.575 ;
      RECT 3.35 1.785 3.51 4.21 ;
      RECT 3.795 1.995 4.085 2.205 ;
      RECT 3.795 2.675 4.085 2.885 ;
      RECT 3.86 0.66 4.02 1.995 ;
      RECT 3.86 2.885 4.02 4.21 ;
      RECT 4.37 0.22 4.53 2.18 ;
      RECT 4.37 2.7 4.53 4.82 ;
      RECT 4.815 1.995 5.105 2.205 ;
      RECT 4.815 2.675 5.105 2.885 ;
      RECT 4.88 0.66 5.04 1.995 ;
      RECT 4.88 2.885 5.04 4.21 ;
      RECT 5.325 1.575 5.615 1.785 ;
      RECT 5.39 0.66 5.55 1.575 ;
      RECT 5.39 1.785 5.55 4.21 ;
      RECT 5.835 1.995 6.125 2.205 ;
      RECT 5.835 2.675 6.125 2.885 ;
      RECT 5.9 0.66 6.06 1.995 ;
      RECT 5.9 2.885 6.06 4.21 ;
      RECT 6.4 0.22 6.57 0.92 ;
      RECT 6.4 0.92 6.56 2.18 ;
      RECT 6.4 2.7 6.56 3.61 ;
      RECT 6.4 3.61 6.57 4.82 ;
      RECT 6.855 1.995 7.145 2.205 ;
      RECT 6.855 2.675 7.145 2.885 ;
      RECT 6.92 0.66 7.08 1.995 ;
      RECT 6.92 2.885 7.08 4.21 ;
      RECT 7.365 1.575 7.655 1.785 ;
      RECT 7.43 0.66 7.59 1.575 ;
      RECT 7.43 1.785 7.59 4.21 ;
      RECT 7.875 1.995 8.165 2.205 ;
      RECT 7.875 2.675 8.165 2.885 ;
      RECT 7.94 0.66 8.1 1.995 ;
      RECT 7.94 2.885 8.1 4.21 ;
      RECT 8.45 0.22 8.61 2.18 ;
      RECT 8.45 2.7 8.61 4.82 ;
      RECT 8.895 1.995 9.185 2.205 ;
      RECT 8.895 2.675 9.185 2.885 ;
      RECT 8.96 0.66 9.12 1.995 ;
      RECT 8.96 2.885 9.12 4.21 ;
      RECT 9.405 1.575 9.695 1.785 ;
      RECT 9.47 0.66 9.63 1.575 ;
      RECT 9.47 1.785 9.63 4.21 ;
      RECT 9.915 1.995 10.205 2.205 ;
      RECT 9.915 2.675 10.205 2.885 ;
      RECT 9.98 0.66 10.14 1.995 ;
      RECT 9.98 2.885 10.14 4.21 ;
      RECT 10.49 0.22 10.65 2.18 ;
      RECT 10.49 2.7 10.65 4.82 ;
      RECT 10.935 1.995 11.225 2.205 ;
      RECT 10.935 2.675 11.225 2.885 ;
      RECT 11 0.66 11.16 1.995 ;
      RECT 11 2.885 11.16 4.21 ;
      RECT 11.445 1.575 11.735 1.785 ;
      RECT 11.51 0.66 11.67 1.575 ;
      RECT 11.51 1.785 11.67 4.21 ;
      RECT 11.955 1.995 12.245 2.205 ;
      RECT 11.955 2.675 12.245 2.885 ;
      RECT 12.02 0.66 12.18 1.995 ;
      RECT 12.02 2.885 12.18 4.21 ;
      RECT 12.53 0.22 12.69 2.18 ;
      RECT 12.53 2.7 12.69 4.82 ;
      RECT 12.975 1.995 13.265 2.205 ;
      RECT 12.975 2.675 13.265 2.885 ;
      RECT 13.04 0.66 13.2 1.995 ;
      RECT 13.04 2.885 13.2 4.21 ;
      RECT 13.485 1.575 13.775 1.785 ;
      RECT 13.55 0.66 13.71 1.575 ;
      RECT 13.55 1.785 13.71 4.21 ;
      RECT 13.995 1.995 14.285 2.205 ;
      RECT 13.995 2.675 14.285 2.885 ;
      RECT 14.06 0.66 14.22 1.995 ;
      RECT 14.06 2.885 14.22 4.21 ;
      RECT 14.56 0.22 14.73 0.92 ;
      RECT 14.56 0.92 14.72 2.18 ;
      RECT 14.56 2.7 14.72 3.61 ;
      RECT 14.56 3.61 14.73 4.82 ;
      RECT 15.015 1.995 15.305 2.205 ;
      RECT 15.015 2.675 15.305 2.885 ;
      RECT 15.08 0.66 15.24 1.995 ;
      RECT 15.08 2.885 15.24 4.21 ;
      RECT 15.525 1.575 15.815 1.785 ;
      RECT 15.525 3.095 15.815 3.305 ;
      RECT 15.59 0.66 15.75 1.575 ;
      RECT 15.59 1.785 15.75 3.095 ;
      RECT 15.59 3.305 15.75 4.21 ;
      RECT 16.035 1.995 16.325 2.205 ;
      RECT 16.035 2.675 16.325 2.885 ;
      RECT 16.1 0.66 16.26 1.995 ;
      RECT 16.1 2.885 16.26 4.21 ;
      RECT 16.61 0.22 16.77 2.18 ;
      RECT 16.61 2.7 16.77 4.82 ;
      RECT 17.055 1.995 17.345 2.205 ;
      RECT 17.055 3.095 17.345 3.305 ;
      RECT 17.07 3.02 17.33 3.095 ;
      RECT 17.07 3.305 17.33 3.38 ;
      RECT 17.12 0.5 17.28 1.995 ;
      RECT 17.63 0.5 17.79 4.82 ;
      RECT 18.075 1.995 18.365 2.205 ;
      RECT 18.14 0.5 18.3 1.995 ;
      RECT 18.14 2.7 18.3 4.82 ;
      RECT 18.65 0.5 18.81 4.82 ;
      RECT 19.095 1.995 19.385 2.205 ;
      RECT 19.16 0.5 19.32 1.995 ;
      RECT 19.16 2.7 19.32 4.82 ;
      RECT 19.605 1.575 19.895 1.785 ;
      RECT 19.605 2.675 19.895 2.885 ;
      RECT 19.62 1.5 19.88 1.575 ;
      RECT 19.62 1.785 19.88 1.86 ;
      RECT 19.67 2.885 19.83 3.72 ;
      RECT 20.18 0.22 20.34 3.72 ;
      RECT 20.625 2.675 20.915 2.885 ;
      RECT 20.69 0.22 20.85 2.18 ;
      RECT 20.69 2.885 20.85 3.72 ;
      RECT 21.2 0.22 21.36 3.72 ;
      RECT 21.645 2.675 21.935 2.885 ;
      RECT 21.71 0.22 21.87 2.18 ;
      RECT 21.71 2.885 21.87 3.72 ;
    LAYER Metal2 ;
      RECT 0.735 2 19.385 2.2 ;
      RECT 0.735 2.68 21.935 2.88 ;
      RECT 1.245 1.58 19.895 1.78 ;
      RECT 15.525 3.1 17.345 3.3 ;
  END
END ogris_st_inv_x8

END LIBRARY
