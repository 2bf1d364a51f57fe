VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_lat_x1 0 0 ;
  SIZE 12.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.845 0.55 3.005 4.31 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.66 0.505 3.18 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.98 0.55 12.185 4.37 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 12.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.295 0.22 0.455 1.15 ;
      RECT 0.295 3.46 0.455 4.82 ;
      RECT 0.78 2.055 0.99 2.345 ;
      RECT 0.805 0.55 0.965 2.055 ;
      RECT 0.805 2.345 0.965 4.06 ;
      RECT 1.265 1.66 1.525 3.18 ;
      RECT 1.315 0.22 1.475 1.15 ;
      RECT 1.315 3.46 1.475 4.82 ;
      RECT 1.8 2.475 2.01 2.765 ;
      RECT 1.825 0.55 1.985 2.475 ;
      RECT 1.825 2.765 1.985 4.06 ;
      RECT 2.285 1.61 2.545 1.97 ;
      RECT 2.31 1.97 2.52 2.765 ;
      RECT 3.33 1.645 3.54 1.935 ;
      RECT 3.355 0.55 3.515 1.645 ;
      RECT 3.355 1.935 3.515 4.31 ;
      RECT 3.815 1.66 4.075 3.18 ;
      RECT 3.84 1.645 4.05 1.66 ;
      RECT 3.84 3.18 4.05 3.195 ;
      RECT 4.35 1.645 4.56 1.935 ;
      RECT 4.375 0.56 4.535 1.645 ;
      RECT 4.375 1.935 4.535 3.68 ;
      RECT 4.86 3.455 5.07 3.745 ;
      RECT 4.885 0.56 5.045 3.455 ;
      RECT 5.345 2.87 5.605 3.23 ;
      RECT 5.37 2.475 5.58 2.87 ;
      RECT 5.855 1.66 6.115 3.18 ;
      RECT 5.88 1.645 6.09 1.66 ;
      RECT 5.905 0.22 6.065 1.15 ;
      RECT 5.905 3.43 6.065 4.82 ;
      RECT 6.35 2.095 6.64 2.305 ;
      RECT 6.35 2.515 6.64 2.725 ;
      RECT 6.415 0.55 6.575 2.095 ;
      RECT 6.415 2.725 6.575 4.37 ;
      RECT 6.86 1.685 7.15 1.895 ;
      RECT 6.86 2.945 7.15 3.155 ;
      RECT 6.9 1.645 7.11 1.685 ;
      RECT 6.9 1.895 7.11 1.935 ;
      RECT 6.925 0.55 7.085 1.645 ;
      RECT 6.925 1.935 7.085 2.945 ;
      RECT 6.925 3.155 7.085 4.37 ;
      RECT 7.37 2.095 7.66 2.305 ;
      RECT 7.37 2.515 7.66 2.725 ;
      RECT 7.435 0.55 7.595 2.095 ;
      RECT 7.435 2.725 7.595 4.37 ;
      RECT 7.945 0.22 8.105 1.15 ;
      RECT 7.945 3.43 8.105 4.82 ;
      RECT 8.39 2.095 8.68 2.305 ;
      RECT 8.39 2.945 8.68 3.155 ;
      RECT 8.405 2.87 8.665 2.945 ;
      RECT 8.405 3.155 8.665 3.23 ;
      RECT 8.455 0.5 8.615 2.095 ;
      RECT 8.965 0.5 9.125 4.82 ;
      RECT 9.41 1.685 9.7 1.895 ;
      RECT 9.41 2.515 9.7 2.725 ;
      RECT 9.425 1.61 9.685 1.685 ;
      RECT 9.425 1.895 9.685 1.97 ;
      RECT 9.475 2.725 9.635 3.62 ;
      RECT 9.985 0.22 10.145 3.62 ;
      RECT 10.445 1.66 10.705 3.18 ;
      RECT 10.47 1.645 10.68 1.66 ;
      RECT 10.495 0.22 10.655 0.82 ;
      RECT 10.495 3.42 10.655 4.82 ;
      RECT 10.98 3.455 11.19 3.745 ;
      RECT 11.005 0.56 11.165 3.455 ;
      RECT 11.465 1.66 11.725 3.18 ;
      RECT 11.49 1.645 11.7 1.66 ;
      RECT 11.515 0.22 11.675 1.15 ;
      RECT 11.515 3.43 11.675 4.82 ;
    LAYER Metal2 ;
      RECT 0.74 2.1 4.09 2.3 ;
      RECT 1.76 2.52 5.62 2.72 ;
      RECT 3.29 1.69 6.13 1.89 ;
      RECT 4.82 3.5 11.23 3.7 ;
      RECT 6.35 2.1 8.68 2.3 ;
      RECT 6.35 2.52 9.7 2.72 ;
      RECT 6.86 1.69 11.74 1.89 ;
      RECT 6.86 2.95 8.68 3.15 ;
  END
END ogris_st_lat_x1

END LIBRARY
