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
        RECT 2.845 0.55 3.005 4.41 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.6 0.505 3.28 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.98 0.55 12.185 4.47 ;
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
      RECT 0.295 3.56 0.455 4.82 ;
      RECT 0.78 1.955 0.99 2.245 ;
      RECT 0.805 0.55 0.965 1.955 ;
      RECT 0.805 2.245 0.965 4.16 ;
      RECT 1.265 1.6 1.525 3.28 ;
      RECT 1.315 0.22 1.475 1.15 ;
      RECT 1.315 3.56 1.475 4.82 ;
      RECT 1.8 1.535 2.01 1.825 ;
      RECT 1.8 3.055 2.01 3.345 ;
      RECT 1.825 0.55 1.985 1.535 ;
      RECT 1.825 1.825 1.985 3.055 ;
      RECT 1.825 3.345 1.985 4.16 ;
      RECT 2.285 1.5 2.545 1.86 ;
      RECT 2.335 2.7 2.495 4.82 ;
      RECT 3.33 1.535 3.54 1.825 ;
      RECT 3.355 0.55 3.515 1.535 ;
      RECT 3.355 1.825 3.515 4.41 ;
      RECT 3.815 1.6 4.075 3.28 ;
      RECT 4.35 1.535 4.56 1.825 ;
      RECT 4.375 0.56 4.535 1.535 ;
      RECT 4.375 1.825 4.535 3.78 ;
      RECT 4.86 3.475 5.07 3.765 ;
      RECT 4.885 0.56 5.045 3.475 ;
      RECT 4.885 3.765 5.045 3.78 ;
      RECT 5.345 3.02 5.605 3.38 ;
      RECT 5.395 0.22 5.555 2.18 ;
      RECT 5.855 1.6 6.115 3.28 ;
      RECT 5.88 1.535 6.09 1.6 ;
      RECT 5.905 0.22 6.065 1.15 ;
      RECT 5.905 3.53 6.065 4.82 ;
      RECT 6.35 1.995 6.64 2.205 ;
      RECT 6.35 2.675 6.64 2.885 ;
      RECT 6.415 0.55 6.575 1.995 ;
      RECT 6.415 2.885 6.575 4.47 ;
      RECT 6.86 1.575 7.15 1.785 ;
      RECT 6.86 3.095 7.15 3.305 ;
      RECT 6.9 1.535 7.11 1.575 ;
      RECT 6.9 1.785 7.11 1.825 ;
      RECT 6.925 0.55 7.085 1.535 ;
      RECT 6.925 1.825 7.085 3.095 ;
      RECT 6.925 3.305 7.085 4.47 ;
      RECT 7.37 1.995 7.66 2.205 ;
      RECT 7.37 2.675 7.66 2.885 ;
      RECT 7.435 0.55 7.595 1.995 ;
      RECT 7.435 2.885 7.595 4.47 ;
      RECT 7.84 0.22 8.105 1.15 ;
      RECT 7.84 1.15 8 2.18 ;
      RECT 7.84 2.7 8 3.53 ;
      RECT 7.84 3.53 8.105 4.82 ;
      RECT 8.39 1.995 8.68 2.205 ;
      RECT 8.39 3.095 8.68 3.305 ;
      RECT 8.405 3.02 8.665 3.095 ;
      RECT 8.405 3.305 8.665 3.38 ;
      RECT 8.455 0.5 8.615 1.995 ;
      RECT 8.965 0.5 9.125 4.82 ;
      RECT 9.41 1.575 9.7 1.785 ;
      RECT 9.41 2.675 9.7 2.885 ;
      RECT 9.425 1.5 9.685 1.575 ;
      RECT 9.425 1.785 9.685 1.86 ;
      RECT 9.475 2.885 9.635 3.72 ;
      RECT 9.985 0.22 10.145 3.72 ;
      RECT 10.445 1.6 10.705 3.28 ;
      RECT 10.47 1.535 10.68 1.6 ;
      RECT 10.495 0.22 10.655 0.82 ;
      RECT 10.495 3.52 10.655 4.82 ;
      RECT 10.98 3.475 11.19 3.765 ;
      RECT 11.005 0.56 11.165 3.475 ;
      RECT 11.005 3.765 11.165 3.78 ;
      RECT 11.465 1.6 11.725 3.28 ;
      RECT 11.49 1.535 11.7 1.6 ;
      RECT 11.515 0.22 11.675 1.15 ;
      RECT 11.515 3.53 11.675 4.82 ;
    LAYER Metal2 ;
      RECT 0.74 2 4.09 2.2 ;
      RECT 1.76 1.58 2.56 1.78 ;
      RECT 1.76 3.1 5.62 3.3 ;
      RECT 3.29 1.58 6.13 1.78 ;
      RECT 4.82 3.52 11.23 3.72 ;
      RECT 6.35 2 8.68 2.2 ;
      RECT 6.35 2.68 9.7 2.88 ;
      RECT 6.86 1.58 11.74 1.78 ;
      RECT 6.86 3.1 8.68 3.3 ;
  END
END ogris_st_lat_x1

END LIBRARY
