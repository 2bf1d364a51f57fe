VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_lat_x1 0 0 ;
  SIZE 14.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.29 0.55 11.54 4.31 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.79 1.66 14.05 3.18 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.7 0.55 6.86 4.37 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 14.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
    END
  END VSS
  PIN VDD1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 0.43 0.375 4.61 ;
    END
  END VDD1
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.22 0.335 0.76 ;
      RECT 0.685 0.5 0.845 4.18 ;
      RECT 1.145 3.46 1.405 3.72 ;
      RECT 1.17 2.785 1.38 3.075 ;
      RECT 1.195 0.5 1.355 2.785 ;
      RECT 1.195 3.075 1.355 3.46 ;
      RECT 1.195 3.92 1.355 4.82 ;
      RECT 1.68 2.785 1.89 3.075 ;
      RECT 1.705 0.5 1.865 0.97 ;
      RECT 1.705 0.97 2.32 1.13 ;
      RECT 1.705 3.075 1.865 4.18 ;
      RECT 2.16 1.13 2.32 2.435 ;
      RECT 2.16 2.435 3.71 2.595 ;
      RECT 2.19 3.195 2.4 3.485 ;
      RECT 2.215 0.22 2.375 0.76 ;
      RECT 2.215 3.485 2.375 4.18 ;
      RECT 2.505 1.825 2.715 2.255 ;
      RECT 2.675 3.46 2.935 3.72 ;
      RECT 2.725 2.595 2.885 3.46 ;
      RECT 2.725 3.92 2.885 4.82 ;
      RECT 3.015 1.335 3.225 1.625 ;
      RECT 3.04 1.625 3.2 2.24 ;
      RECT 3.55 1.98 3.71 2.435 ;
      RECT 3.895 1.825 4.105 2.255 ;
      RECT 4.715 0.96 4.975 1.22 ;
      RECT 4.715 4.38 4.975 4.64 ;
      RECT 4.74 2.375 4.95 2.665 ;
      RECT 4.765 1.22 4.925 2.375 ;
      RECT 4.765 2.665 4.925 4.03 ;
      RECT 4.765 4.64 4.925 4.82 ;
      RECT 5.25 1.965 5.46 2.255 ;
      RECT 5.275 0.22 5.435 0.76 ;
      RECT 5.275 2.255 5.435 4.03 ;
      RECT 5.76 3.195 5.97 3.485 ;
      RECT 5.785 0.5 5.945 3.195 ;
      RECT 7.16 1.66 7.42 3.18 ;
      RECT 7.21 0.22 7.37 1.15 ;
      RECT 7.21 3.43 7.37 4.82 ;
      RECT 7.695 3.455 7.905 3.745 ;
      RECT 7.72 0.56 7.88 3.455 ;
      RECT 8.18 1.66 8.44 3.18 ;
      RECT 8.23 0.22 8.39 0.82 ;
      RECT 8.23 3.42 8.39 4.82 ;
      RECT 8.69 2.87 8.95 3.23 ;
      RECT 8.715 1.645 8.925 2.87 ;
      RECT 9.225 3.455 9.435 3.745 ;
      RECT 9.25 0.56 9.41 3.455 ;
      RECT 9.735 2.375 9.945 2.665 ;
      RECT 9.76 0.56 9.92 2.375 ;
      RECT 9.76 2.665 9.92 3.68 ;
      RECT 10.22 1.66 10.48 3.18 ;
      RECT 10.245 1.645 10.455 1.66 ;
      RECT 10.245 3.18 10.455 3.195 ;
      RECT 10.755 2.375 10.965 2.665 ;
      RECT 10.78 0.55 10.94 2.375 ;
      RECT 10.78 2.665 10.94 4.31 ;
      RECT 11.75 1.61 12.01 1.97 ;
      RECT 12.285 1.645 12.495 1.935 ;
      RECT 12.31 0.55 12.47 1.645 ;
      RECT 12.31 1.935 12.47 4.06 ;
      RECT 12.77 1.66 13.03 3.18 ;
      RECT 12.795 3.18 13.005 3.185 ;
      RECT 12.82 0.22 12.98 1.15 ;
      RECT 12.82 3.46 12.98 4.82 ;
      RECT 13.305 2.895 13.515 3.185 ;
      RECT 13.33 0.55 13.49 2.895 ;
      RECT 13.33 3.185 13.49 4.06 ;
      RECT 13.84 0.22 14 1.15 ;
      RECT 13.84 3.46 14 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.38 3.265 1.58 ;
      RECT 1.13 2.83 8.455 3.03 ;
      RECT 2.15 3.24 6.01 3.44 ;
      RECT 2.465 2.01 5.5 2.21 ;
      RECT 4.7 2.42 11.005 2.62 ;
      RECT 7.655 3.5 9.475 3.7 ;
      RECT 8.675 1.69 12.535 1.89 ;
      RECT 10.205 2.94 13.555 3.14 ;
  END
END ogris_nstvb_lat_x1

END LIBRARY
