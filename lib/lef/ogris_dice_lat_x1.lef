VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_dice_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_dice_lat_x1 0 0 ;
  SIZE 18.72 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.55 3.065 4.41 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.985 3.12 7.445 3.28 ;
        RECT 6.985 3.12 7.145 4.46 ;
        RECT 7.445 1.6 7.705 3.28 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.02 0.55 11.225 4.47 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 18.72 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.33 1 0.54 1.29 ;
      RECT 0.355 0.56 0.515 1 ;
      RECT 0.355 1.29 0.515 3.78 ;
      RECT 0.815 1.5 1.075 1.86 ;
      RECT 0.84 1.41 1.05 1.5 ;
      RECT 0.865 0.22 1.025 0.82 ;
      RECT 0.865 2.7 1.025 4.82 ;
      RECT 1.325 3.12 1.585 3.28 ;
      RECT 1.35 2.23 1.56 3.12 ;
      RECT 1.835 3.02 2.095 3.38 ;
      RECT 1.885 0.22 2.045 2.18 ;
      RECT 2.37 1 2.58 1.29 ;
      RECT 2.395 0.55 2.555 1 ;
      RECT 2.395 1.29 2.555 4.41 ;
      RECT 3.065 2.645 3.09 2.935 ;
      RECT 3.365 1.6 3.625 1.76 ;
      RECT 3.39 0.59 3.6 1.6 ;
      RECT 3.415 2.7 3.575 4.82 ;
      RECT 3.9 1.41 4.11 1.7 ;
      RECT 3.925 0.56 4.085 1.41 ;
      RECT 3.925 1.7 4.085 3.78 ;
      RECT 4.385 1.6 4.645 1.76 ;
      RECT 4.41 1.76 4.62 2.11 ;
      RECT 4.435 0.22 4.595 0.82 ;
      RECT 4.435 2.7 4.595 4.82 ;
      RECT 4.895 3.12 5.155 3.28 ;
      RECT 4.92 1 5.13 3.12 ;
      RECT 5.405 3.02 5.665 3.38 ;
      RECT 5.44 0.22 5.6 2.18 ;
      RECT 5.94 1.41 6.15 1.7 ;
      RECT 5.965 0.55 6.125 1.41 ;
      RECT 5.965 1.7 6.125 4.41 ;
      RECT 6.45 3.465 6.66 3.755 ;
      RECT 6.475 0.55 6.635 3.465 ;
      RECT 6.475 3.755 6.635 4.41 ;
      RECT 6.935 1.6 7.195 1.76 ;
      RECT 6.96 0.59 7.17 1.6 ;
      RECT 7.495 0.22 7.655 1.15 ;
      RECT 7.495 3.56 7.655 4.82 ;
      RECT 7.98 3.055 8.19 3.345 ;
      RECT 8.005 0.55 8.165 1.94 ;
      RECT 8.005 1.94 8.725 2.1 ;
      RECT 8.005 2.1 8.165 3.055 ;
      RECT 8.005 3.345 8.165 4.16 ;
      RECT 8.465 1.6 8.725 1.94 ;
      RECT 8.465 2.1 8.725 3.28 ;
      RECT 8.515 0.22 8.675 1.15 ;
      RECT 8.515 3.56 8.675 4.82 ;
      RECT 9 0.59 9.21 0.88 ;
      RECT 9.025 0.55 9.185 0.59 ;
      RECT 9.025 0.88 9.185 4.16 ;
      RECT 9.485 1.6 9.745 3.28 ;
      RECT 9.535 0.22 9.695 1.15 ;
      RECT 9.535 3.53 9.695 4.82 ;
      RECT 10.02 3.465 10.23 3.755 ;
      RECT 10.045 0.55 10.205 3.465 ;
      RECT 10.045 3.755 10.205 4.47 ;
      RECT 10.505 1.6 10.765 3.28 ;
      RECT 10.53 1.41 10.74 1.6 ;
      RECT 10.555 0.22 10.715 1.15 ;
      RECT 10.555 3.53 10.715 4.82 ;
      RECT 11.525 1.6 11.785 1.76 ;
      RECT 11.55 0.59 11.76 1.6 ;
      RECT 11.575 2.7 11.735 4.82 ;
      RECT 12.06 2.645 12.27 2.935 ;
      RECT 12.085 0.55 12.245 2.645 ;
      RECT 12.085 2.935 12.245 4.41 ;
      RECT 12.57 1.82 12.78 2.11 ;
      RECT 12.595 0.55 12.755 1.82 ;
      RECT 12.595 2.11 12.755 4.41 ;
      RECT 13.055 3.02 13.315 3.38 ;
      RECT 13.105 0.22 13.265 2.18 ;
      RECT 13.565 3.12 13.825 3.28 ;
      RECT 13.59 1.41 13.8 3.12 ;
      RECT 14.075 1.6 14.335 1.76 ;
      RECT 14.08 2.7 14.24 3.52 ;
      RECT 14.08 3.52 14.285 4.82 ;
      RECT 14.1 1.76 14.31 2.52 ;
      RECT 14.125 0.22 14.285 0.82 ;
      RECT 14.61 1.82 14.82 2.11 ;
      RECT 14.635 0.56 14.795 1.82 ;
      RECT 14.635 2.11 14.795 3.78 ;
      RECT 15.04 2.7 15.2 4.82 ;
      RECT 15.095 1.6 15.355 1.76 ;
      RECT 15.12 0.59 15.33 1.6 ;
      RECT 15.63 3.465 15.84 3.755 ;
      RECT 15.655 0.55 15.815 3.465 ;
      RECT 15.655 3.755 15.815 4.41 ;
      RECT 16.14 2.23 16.35 2.52 ;
      RECT 16.165 0.55 16.325 2.23 ;
      RECT 16.165 2.52 16.325 4.41 ;
      RECT 16.625 3.02 16.885 3.38 ;
      RECT 16.675 0.22 16.835 2.18 ;
      RECT 17.135 3.12 17.395 3.28 ;
      RECT 17.16 1.82 17.37 3.12 ;
      RECT 17.645 1.6 17.905 1.76 ;
      RECT 17.67 1 17.88 1.6 ;
      RECT 17.695 0.22 17.855 0.82 ;
      RECT 17.695 2.7 17.855 4.82 ;
      RECT 18.18 2.23 18.39 2.52 ;
      RECT 18.205 0.56 18.365 2.23 ;
      RECT 18.205 2.52 18.365 3.78 ;
    LAYER Metal2 ;
      RECT 0.29 1.045 17.92 1.245 ;
      RECT 0.8 1.455 13.84 1.655 ;
      RECT 1.31 2.275 18.43 2.475 ;
      RECT 1.82 3.1 16.9 3.3 ;
      RECT 2.84 2.69 12.31 2.89 ;
      RECT 3.35 0.635 15.37 0.835 ;
      RECT 4.37 1.865 17.41 2.065 ;
      RECT 6.41 3.51 15.88 3.71 ;
  END
END ogris_dice_lat_x1

END LIBRARY
