VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_lat_x1 0 0 ;
  SIZE 9.6 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.55 3.095 4.41 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.6 0.595 3.28 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.055 0.55 9.215 4.47 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 9.6 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.22 0.545 1.15 ;
      RECT 0.385 3.56 0.545 4.82 ;
      RECT 0.87 1.955 1.08 2.245 ;
      RECT 0.895 0.55 1.055 1.955 ;
      RECT 0.895 2.245 1.055 4.16 ;
      RECT 1.355 1.6 1.615 3.28 ;
      RECT 1.405 0.22 1.565 1.15 ;
      RECT 1.405 3.56 1.565 4.82 ;
      RECT 1.89 1.535 2.1 1.825 ;
      RECT 1.89 3.055 2.1 3.345 ;
      RECT 1.915 0.55 2.075 1.535 ;
      RECT 1.915 1.825 2.075 3.055 ;
      RECT 1.915 3.345 2.075 4.16 ;
      RECT 2.375 1.5 2.635 1.86 ;
      RECT 2.425 2.7 2.585 4.82 ;
      RECT 3.42 1.535 3.63 1.825 ;
      RECT 3.445 0.55 3.605 1.535 ;
      RECT 3.445 1.825 3.605 4.41 ;
      RECT 3.905 1.6 4.165 3.28 ;
      RECT 4.44 1.535 4.65 1.825 ;
      RECT 4.465 0.56 4.625 1.535 ;
      RECT 4.465 1.825 4.625 3.78 ;
      RECT 4.95 3.475 5.16 3.765 ;
      RECT 4.975 0.56 5.135 3.475 ;
      RECT 4.975 3.765 5.135 3.78 ;
      RECT 5.435 3.02 5.695 3.38 ;
      RECT 5.44 0.22 5.6 2.18 ;
      RECT 5.92 0.22 6.08 2.18 ;
      RECT 5.92 2.7 6.08 4.82 ;
      RECT 6.455 1.6 6.715 3.28 ;
      RECT 6.48 1.535 6.69 1.6 ;
      RECT 6.505 0.22 6.665 1.15 ;
      RECT 6.505 3.53 6.665 4.82 ;
      RECT 6.99 1.535 7.2 1.825 ;
      RECT 7.015 0.55 7.175 1.535 ;
      RECT 7.015 1.825 7.175 4.47 ;
      RECT 7.475 1.6 7.735 3.28 ;
      RECT 7.5 1.535 7.71 1.6 ;
      RECT 7.525 0.22 7.685 0.82 ;
      RECT 7.525 3.52 7.685 4.82 ;
      RECT 8.01 3.475 8.22 3.765 ;
      RECT 8.035 0.56 8.195 3.475 ;
      RECT 8.035 3.765 8.195 3.78 ;
      RECT 8.495 1.6 8.755 3.28 ;
      RECT 8.52 1.535 8.73 1.6 ;
      RECT 8.545 0.22 8.705 1.15 ;
      RECT 8.545 3.53 8.705 4.82 ;
    LAYER Metal2 ;
      RECT 0.83 2 4.18 2.2 ;
      RECT 1.85 1.58 2.65 1.78 ;
      RECT 1.85 3.1 5.71 3.3 ;
      RECT 3.38 1.58 6.73 1.78 ;
      RECT 4.91 3.52 8.26 3.72 ;
      RECT 6.95 1.58 8.77 1.78 ;
  END
END ogris_cmos_lat_x1

END LIBRARY
