VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_lat_x1 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.55 3.11 4.31 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.66 0.61 3.18 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.56 0.55 8.72 4.37 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 9.12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.22 0.56 1.15 ;
      RECT 0.4 3.46 0.56 4.82 ;
      RECT 0.885 2.055 1.095 2.345 ;
      RECT 0.91 0.55 1.07 2.055 ;
      RECT 0.91 2.345 1.07 4.06 ;
      RECT 1.37 1.66 1.63 3.18 ;
      RECT 1.42 0.22 1.58 1.15 ;
      RECT 1.42 3.46 1.58 4.82 ;
      RECT 1.905 2.475 2.115 2.765 ;
      RECT 1.93 0.55 2.09 2.475 ;
      RECT 1.93 2.765 2.09 4.06 ;
      RECT 2.39 1.61 2.65 1.97 ;
      RECT 2.415 1.97 2.625 2.765 ;
      RECT 3.435 1.645 3.645 1.935 ;
      RECT 3.46 0.55 3.62 1.645 ;
      RECT 3.46 1.935 3.62 4.31 ;
      RECT 3.92 1.66 4.18 3.18 ;
      RECT 3.945 1.645 4.155 1.66 ;
      RECT 3.945 3.18 4.155 3.195 ;
      RECT 4.455 1.645 4.665 1.935 ;
      RECT 4.48 0.56 4.64 1.645 ;
      RECT 4.48 1.935 4.64 3.68 ;
      RECT 4.965 3.455 5.175 3.745 ;
      RECT 4.99 0.56 5.15 3.455 ;
      RECT 5.45 2.87 5.71 3.23 ;
      RECT 5.475 2.475 5.685 2.87 ;
      RECT 5.96 1.66 6.22 3.18 ;
      RECT 5.985 1.645 6.195 1.66 ;
      RECT 6.01 0.22 6.17 1.15 ;
      RECT 6.01 3.43 6.17 4.82 ;
      RECT 6.495 1.645 6.705 1.935 ;
      RECT 6.52 0.55 6.68 1.645 ;
      RECT 6.52 1.935 6.68 4.37 ;
      RECT 6.98 1.66 7.24 3.18 ;
      RECT 7.005 1.645 7.215 1.66 ;
      RECT 7.03 0.22 7.19 0.82 ;
      RECT 7.03 3.42 7.19 4.82 ;
      RECT 7.515 3.455 7.725 3.745 ;
      RECT 7.54 0.56 7.7 3.455 ;
      RECT 8 1.66 8.26 3.18 ;
      RECT 8.025 1.645 8.235 1.66 ;
      RECT 8.05 0.22 8.21 1.15 ;
      RECT 8.05 3.43 8.21 4.82 ;
    LAYER Metal2 ;
      RECT 0.845 2.1 4.195 2.3 ;
      RECT 1.865 2.52 5.725 2.72 ;
      RECT 3.395 1.69 6.235 1.89 ;
      RECT 4.925 3.5 7.765 3.7 ;
      RECT 6.455 1.69 8.275 1.89 ;
  END
END ogris_cmos_lat_x1

END LIBRARY
