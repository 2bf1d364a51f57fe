VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_buf_x1 0 0 ;
  SIZE 15.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.9 1.6 14.16 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.735 0.5 1.94 3.4 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 15.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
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
      RECT 1.2 2.035 1.41 2.325 ;
      RECT 1.225 0.5 1.385 2.035 ;
      RECT 1.225 2.325 1.385 3.91 ;
      RECT 1.685 3.24 1.735 3.4 ;
      RECT 1.71 2.455 1.735 2.745 ;
      RECT 1.735 3.65 1.895 4.82 ;
      RECT 1.94 3.24 1.945 3.4 ;
      RECT 2.22 2.035 2.43 2.325 ;
      RECT 2.245 0.5 2.405 2.035 ;
      RECT 2.245 2.325 2.405 3.91 ;
      RECT 2.73 3.685 2.94 3.975 ;
      RECT 2.755 0.22 2.915 3.685 ;
      RECT 2.755 3.975 2.915 4.39 ;
      RECT 3.24 2.035 3.45 2.325 ;
      RECT 3.265 0.5 3.425 2.035 ;
      RECT 3.265 2.325 3.425 3.91 ;
      RECT 3.725 3.24 3.985 3.4 ;
      RECT 3.75 2.455 3.96 2.745 ;
      RECT 3.775 0.5 3.935 2.455 ;
      RECT 3.775 2.745 3.935 3.24 ;
      RECT 3.775 3.65 3.935 4.82 ;
      RECT 4.26 2.035 4.47 2.325 ;
      RECT 4.285 0.5 4.445 2.035 ;
      RECT 4.285 2.325 4.445 3.91 ;
      RECT 4.77 2.455 4.98 2.745 ;
      RECT 4.795 0.22 4.955 0.76 ;
      RECT 4.795 2.745 4.955 3.78 ;
      RECT 5.28 2.865 5.49 3.155 ;
      RECT 5.305 0.5 5.465 0.97 ;
      RECT 5.305 0.97 7.075 1.13 ;
      RECT 5.305 3.155 5.465 3.78 ;
      RECT 5.815 3.18 5.975 4.82 ;
      RECT 6.3 2.865 6.51 3.155 ;
      RECT 6.325 3.155 6.485 3.78 ;
      RECT 6.81 2.455 7.02 2.745 ;
      RECT 6.835 2.745 6.995 3.78 ;
      RECT 6.915 1.13 7.075 2.095 ;
      RECT 6.915 2.095 8.465 2.255 ;
      RECT 7.26 1.485 7.47 1.915 ;
      RECT 7.32 2.865 7.53 3.155 ;
      RECT 7.345 3.155 7.505 3.78 ;
      RECT 7.77 1.005 7.98 1.295 ;
      RECT 7.795 1.295 7.955 1.9 ;
      RECT 7.805 2.64 8.065 2.8 ;
      RECT 7.855 2.255 8.015 2.64 ;
      RECT 7.855 3.18 8.015 4.82 ;
      RECT 8.305 1.64 8.465 2.095 ;
      RECT 8.34 2.865 8.55 3.155 ;
      RECT 8.365 3.155 8.525 3.78 ;
      RECT 8.65 1.485 8.86 1.915 ;
      RECT 8.85 2.455 9.06 2.745 ;
      RECT 8.875 2.745 9.035 3.78 ;
      RECT 9.05 1.005 9.26 1.435 ;
      RECT 9.335 2.94 9.595 3.1 ;
      RECT 9.385 3.1 9.545 4.82 ;
      RECT 9.845 1.01 10.105 1.17 ;
      RECT 9.87 2.035 10.08 2.325 ;
      RECT 9.87 3.275 10.08 3.565 ;
      RECT 9.895 1.17 10.055 2.035 ;
      RECT 9.895 2.325 10.055 3.275 ;
      RECT 9.895 3.565 10.055 3.76 ;
      RECT 10.38 1.625 10.59 1.915 ;
      RECT 10.405 0.22 10.565 0.76 ;
      RECT 10.405 1.915 10.565 3.76 ;
      RECT 10.89 2.865 11.1 3.155 ;
      RECT 10.89 3.685 11.1 3.975 ;
      RECT 10.915 0.5 11.075 2.865 ;
      RECT 10.915 3.975 11.075 4.39 ;
      RECT 11.425 0.22 11.585 0.76 ;
      RECT 11.655 3.685 11.865 3.975 ;
      RECT 11.68 3.975 11.84 4.39 ;
      RECT 11.91 2.865 12.12 3.155 ;
      RECT 11.935 0.5 12.095 2.865 ;
      RECT 12.445 0.22 12.605 0.76 ;
      RECT 13.95 0.22 14.11 1.26 ;
      RECT 13.95 3.53 14.11 4.82 ;
      RECT 14.435 2.035 14.645 2.52 ;
      RECT 14.46 0.66 14.62 2.035 ;
      RECT 14.46 2.52 14.62 4.47 ;
      RECT 15.04 0.22 15.2 2.18 ;
      RECT 15.04 2.7 15.2 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.05 9.3 1.25 ;
      RECT 0.65 3.32 10.12 3.52 ;
      RECT 1.16 2.08 4.51 2.28 ;
      RECT 1.67 2.5 9.1 2.7 ;
      RECT 2.69 3.73 11.905 3.93 ;
      RECT 5.24 2.91 12.16 3.11 ;
      RECT 7.22 1.67 10.63 1.87 ;
      RECT 9.83 2.08 14.685 2.28 ;
  END
END ogris_nstvb_buf_x1

END LIBRARY
