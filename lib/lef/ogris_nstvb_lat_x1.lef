VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_lat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_lat_x1 0 0 ;
  SIZE 20.64 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.53 0.55 17.78 4.41 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.03 1.6 20.29 3.28 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.94 0.55 13.1 4.47 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 20.64 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.64 0.22 ;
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
      RECT 0.665 1.01 0.925 1.17 ;
      RECT 0.69 3.275 0.9 3.565 ;
      RECT 0.715 0.22 0.875 0.76 ;
      RECT 0.715 1.17 0.875 3.275 ;
      RECT 1.225 0.5 1.385 3.91 ;
      RECT 1.685 3.24 1.945 3.4 ;
      RECT 1.71 2.455 1.92 2.745 ;
      RECT 1.735 0.5 1.895 2.455 ;
      RECT 1.735 2.745 1.895 3.24 ;
      RECT 1.735 3.65 1.895 4.82 ;
      RECT 2.22 2.455 2.43 2.745 ;
      RECT 2.245 0.5 2.405 0.97 ;
      RECT 2.245 0.97 6.055 1.13 ;
      RECT 2.245 2.745 2.405 3.91 ;
      RECT 2.73 2.865 2.94 3.155 ;
      RECT 2.755 0.22 2.915 0.76 ;
      RECT 2.755 3.155 2.915 3.91 ;
      RECT 3.215 3.24 3.475 3.4 ;
      RECT 3.265 2.095 7.445 2.255 ;
      RECT 3.265 2.255 3.425 3.24 ;
      RECT 3.265 3.65 3.425 4.82 ;
      RECT 3.75 3.685 3.96 3.975 ;
      RECT 3.775 3.975 3.935 4.39 ;
      RECT 4.455 3.685 4.665 3.975 ;
      RECT 4.48 3.975 4.64 4.39 ;
      RECT 5.28 3.685 5.49 3.975 ;
      RECT 5.305 3.975 5.465 4.39 ;
      RECT 5.895 1.13 6.055 2.095 ;
      RECT 6.24 1.485 6.45 1.915 ;
      RECT 6.3 3.685 6.51 3.975 ;
      RECT 6.325 3.975 6.485 4.39 ;
      RECT 6.75 1.005 6.96 1.295 ;
      RECT 6.775 1.295 6.935 1.9 ;
      RECT 7.285 1.64 7.445 2.095 ;
      RECT 7.32 3.685 7.53 3.975 ;
      RECT 7.345 3.975 7.505 4.39 ;
      RECT 7.63 1.485 7.84 1.915 ;
      RECT 8.03 1.005 8.24 1.435 ;
      RECT 8.315 2.94 8.575 3.1 ;
      RECT 8.365 3.1 8.525 4.82 ;
      RECT 8.825 1.01 9.085 1.17 ;
      RECT 8.85 2.035 9.06 2.325 ;
      RECT 8.85 3.275 9.06 3.565 ;
      RECT 8.875 1.17 9.035 2.035 ;
      RECT 8.875 2.325 9.035 3.275 ;
      RECT 8.875 3.565 9.035 3.76 ;
      RECT 9.36 1.625 9.57 1.915 ;
      RECT 9.385 0.22 9.545 0.76 ;
      RECT 9.385 1.915 9.545 3.76 ;
      RECT 9.87 2.865 10.08 3.155 ;
      RECT 9.87 3.685 10.08 3.975 ;
      RECT 9.895 0.5 10.055 2.865 ;
      RECT 9.895 3.975 10.055 4.39 ;
      RECT 10.695 3.685 10.905 3.975 ;
      RECT 10.72 0.22 10.88 3.685 ;
      RECT 10.72 3.975 10.88 4.39 ;
      RECT 13.4 1.6 13.66 3.28 ;
      RECT 13.45 0.22 13.61 1.15 ;
      RECT 13.45 3.53 13.61 4.82 ;
      RECT 13.935 3.475 14.145 3.765 ;
      RECT 13.96 0.56 14.12 3.475 ;
      RECT 13.96 3.765 14.12 3.78 ;
      RECT 14.42 1.6 14.68 3.28 ;
      RECT 14.47 0.22 14.63 0.82 ;
      RECT 14.47 3.52 14.63 4.82 ;
      RECT 14.93 3.02 15.19 3.38 ;
      RECT 14.98 0.22 15.14 2.18 ;
      RECT 15.465 3.475 15.675 3.765 ;
      RECT 15.49 0.56 15.65 3.475 ;
      RECT 15.49 3.765 15.65 3.78 ;
      RECT 15.975 2.035 16.185 2.325 ;
      RECT 16 0.56 16.16 2.035 ;
      RECT 16 2.325 16.16 3.78 ;
      RECT 16.46 1.6 16.72 3.28 ;
      RECT 16.995 2.035 17.205 2.325 ;
      RECT 17.02 0.55 17.18 2.035 ;
      RECT 17.02 2.325 17.18 4.41 ;
      RECT 17.99 1.5 18.25 1.86 ;
      RECT 18.04 2.7 18.2 4.82 ;
      RECT 18.525 1.535 18.735 1.825 ;
      RECT 18.525 3.055 18.735 3.345 ;
      RECT 18.55 0.55 18.71 1.535 ;
      RECT 18.55 1.825 18.71 3.055 ;
      RECT 18.55 3.345 18.71 4.16 ;
      RECT 19.01 1.6 19.27 3.28 ;
      RECT 19.06 0.22 19.22 1.15 ;
      RECT 19.06 3.56 19.22 4.82 ;
      RECT 19.545 2.455 19.755 2.745 ;
      RECT 19.57 0.55 19.73 2.455 ;
      RECT 19.57 2.745 19.73 4.16 ;
      RECT 20.08 0.22 20.24 1.15 ;
      RECT 20.08 3.56 20.24 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.05 8.28 1.25 ;
      RECT 0.65 3.32 9.1 3.52 ;
      RECT 1.67 2.5 14.695 2.7 ;
      RECT 2.69 2.91 10.12 3.11 ;
      RECT 3.71 3.73 10.945 3.93 ;
      RECT 6.2 1.67 9.61 1.87 ;
      RECT 8.81 2.08 17.245 2.28 ;
      RECT 13.895 3.52 15.715 3.72 ;
      RECT 14.915 3.1 18.775 3.3 ;
      RECT 16.445 2.5 19.795 2.7 ;
      RECT 17.975 1.58 18.775 1.78 ;
  END
END ogris_nstvb_lat_x1

END LIBRARY
