VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_buf_x2 0 0 ;
  SIZE 25.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.84 1.6 24.1 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.735 0.5 1.94 2.8 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 25.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 25.44 0.22 ;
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
      RECT 1.225 2.325 1.385 3.78 ;
      RECT 1.685 2.64 1.735 2.8 ;
      RECT 1.71 2.455 1.735 2.64 ;
      RECT 1.735 3.18 1.895 4.82 ;
      RECT 1.94 2.64 1.945 2.8 ;
      RECT 2.22 2.035 2.43 2.325 ;
      RECT 2.245 0.5 2.405 2.035 ;
      RECT 2.245 2.325 2.405 3.78 ;
      RECT 2.73 3.685 2.94 3.975 ;
      RECT 2.755 0.22 2.915 3.685 ;
      RECT 2.755 3.975 2.915 4.39 ;
      RECT 3.24 2.035 3.45 2.325 ;
      RECT 3.265 0.5 3.425 2.035 ;
      RECT 3.265 2.325 3.425 3.78 ;
      RECT 3.725 2.64 3.985 2.8 ;
      RECT 3.75 2.455 3.96 2.64 ;
      RECT 3.775 0.5 3.935 2.455 ;
      RECT 3.775 3.18 3.935 4.82 ;
      RECT 4.26 2.035 4.47 2.325 ;
      RECT 4.285 0.5 4.445 2.035 ;
      RECT 4.285 2.325 4.445 3.78 ;
      RECT 4.77 3.685 4.98 3.975 ;
      RECT 4.795 0.22 4.955 3.685 ;
      RECT 4.795 3.975 4.955 4.39 ;
      RECT 5.28 2.035 5.49 2.325 ;
      RECT 5.305 0.5 5.465 2.035 ;
      RECT 5.305 2.325 5.465 3.78 ;
      RECT 5.765 2.64 6.025 2.8 ;
      RECT 5.79 2.455 6 2.64 ;
      RECT 5.815 0.5 5.975 2.455 ;
      RECT 5.815 3.18 5.975 4.82 ;
      RECT 6.3 2.035 6.51 2.325 ;
      RECT 6.325 0.5 6.485 2.035 ;
      RECT 6.325 2.325 6.485 3.78 ;
      RECT 6.81 2.455 7.02 2.745 ;
      RECT 6.835 0.22 6.995 0.76 ;
      RECT 6.835 2.745 6.995 3.78 ;
      RECT 7.32 2.865 7.53 3.155 ;
      RECT 7.345 0.5 7.505 0.97 ;
      RECT 7.345 0.97 9.575 1.13 ;
      RECT 7.345 3.155 7.505 3.78 ;
      RECT 7.855 0.22 8.015 0.76 ;
      RECT 7.855 3.18 8.015 4.82 ;
      RECT 8.34 2.865 8.55 3.155 ;
      RECT 8.365 0.5 8.525 0.97 ;
      RECT 8.365 3.155 8.525 3.78 ;
      RECT 8.85 2.455 9.06 2.745 ;
      RECT 8.875 2.745 9.035 3.78 ;
      RECT 9.36 2.865 9.57 3.155 ;
      RECT 9.385 3.155 9.545 3.78 ;
      RECT 9.415 1.13 9.575 2.095 ;
      RECT 9.415 2.095 15.225 2.255 ;
      RECT 9.76 1.485 9.97 1.915 ;
      RECT 9.845 2.64 10.105 2.8 ;
      RECT 9.895 2.255 10.055 2.64 ;
      RECT 9.895 3.18 10.055 4.82 ;
      RECT 10.27 1.005 10.48 1.295 ;
      RECT 10.295 1.295 10.455 1.9 ;
      RECT 10.38 2.865 10.59 3.155 ;
      RECT 10.405 3.155 10.565 3.78 ;
      RECT 10.805 1.64 10.965 2.095 ;
      RECT 10.89 2.455 11.1 2.745 ;
      RECT 10.915 2.745 11.075 3.78 ;
      RECT 11.15 1.485 11.36 1.915 ;
      RECT 11.4 3.685 11.61 3.975 ;
      RECT 11.425 3.975 11.585 4.39 ;
      RECT 11.52 1.005 11.73 1.295 ;
      RECT 11.545 1.295 11.705 1.76 ;
      RECT 11.89 1.485 12.1 1.915 ;
      RECT 11.91 2.455 12.12 2.745 ;
      RECT 11.935 2.745 12.095 3.78 ;
      RECT 12.285 1.64 12.445 2.095 ;
      RECT 12.42 2.865 12.63 3.155 ;
      RECT 12.445 3.155 12.605 3.78 ;
      RECT 12.77 1.005 12.98 1.295 ;
      RECT 12.795 1.295 12.955 1.9 ;
      RECT 12.905 2.64 13.165 2.8 ;
      RECT 12.955 2.255 13.115 2.64 ;
      RECT 12.955 3.18 13.115 4.82 ;
      RECT 13.28 1.485 13.49 1.915 ;
      RECT 13.44 2.865 13.65 3.155 ;
      RECT 13.465 3.155 13.625 3.78 ;
      RECT 13.675 1.64 13.835 2.095 ;
      RECT 13.95 2.455 14.16 2.745 ;
      RECT 13.975 2.745 14.135 3.78 ;
      RECT 14.02 1.485 14.23 1.915 ;
      RECT 14.46 3.685 14.67 3.975 ;
      RECT 14.485 3.975 14.645 4.39 ;
      RECT 14.53 1.005 14.74 1.295 ;
      RECT 14.555 1.295 14.715 1.9 ;
      RECT 15.065 1.64 15.225 2.095 ;
      RECT 15.41 1.485 15.62 1.915 ;
      RECT 15.48 3.685 15.69 3.975 ;
      RECT 15.505 3.975 15.665 4.39 ;
      RECT 15.81 1.005 16.02 1.435 ;
      RECT 16.455 3.685 16.665 3.975 ;
      RECT 16.48 0.22 16.64 3.685 ;
      RECT 16.48 3.975 16.64 4.39 ;
      RECT 17.035 0.22 17.195 0.76 ;
      RECT 17.415 3.685 17.625 3.975 ;
      RECT 17.44 3.975 17.6 4.39 ;
      RECT 17.52 2.865 17.73 3.155 ;
      RECT 17.545 0.5 17.705 2.865 ;
      RECT 18.055 0.22 18.215 0.76 ;
      RECT 18.375 3.685 18.585 3.975 ;
      RECT 18.4 3.975 18.56 4.39 ;
      RECT 18.54 2.865 18.75 3.155 ;
      RECT 18.565 0.5 18.725 2.865 ;
      RECT 19.05 3.685 19.26 3.975 ;
      RECT 19.075 0.22 19.235 3.685 ;
      RECT 19.075 3.975 19.235 4.39 ;
      RECT 19.56 2.865 19.77 3.155 ;
      RECT 19.585 0.5 19.745 2.865 ;
      RECT 20.045 1.01 20.305 1.17 ;
      RECT 20.07 3.275 20.28 3.565 ;
      RECT 20.095 0.22 20.255 0.76 ;
      RECT 20.095 1.17 20.255 3.275 ;
      RECT 20.095 3.565 20.255 3.76 ;
      RECT 20.58 1.625 20.79 1.915 ;
      RECT 20.605 1.915 20.765 3.76 ;
      RECT 21.065 1.01 21.325 1.17 ;
      RECT 21.09 2.035 21.3 2.325 ;
      RECT 21.09 3.275 21.3 3.565 ;
      RECT 21.115 1.17 21.275 2.035 ;
      RECT 21.115 2.325 21.275 3.275 ;
      RECT 21.115 3.565 21.275 3.76 ;
      RECT 21.6 1.625 21.81 1.915 ;
      RECT 21.625 1.915 21.785 3.76 ;
      RECT 22.085 2.94 22.345 3.1 ;
      RECT 22.135 3.1 22.295 4.82 ;
      RECT 23.89 0.22 24.05 1.26 ;
      RECT 23.89 3.53 24.05 4.82 ;
      RECT 24.375 2.035 24.585 2.52 ;
      RECT 24.4 0.66 24.56 2.035 ;
      RECT 24.4 2.52 24.56 4.47 ;
      RECT 24.91 0.22 25.07 2.18 ;
      RECT 24.91 2.7 25.07 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.05 16.06 1.25 ;
      RECT 0.65 3.32 21.34 3.52 ;
      RECT 1.16 2.08 6.55 2.28 ;
      RECT 1.67 2.5 14.2 2.7 ;
      RECT 2.69 3.73 19.3 3.93 ;
      RECT 7.28 2.91 19.81 3.11 ;
      RECT 9.72 1.67 21.85 1.87 ;
      RECT 21.05 2.08 24.625 2.28 ;
  END
END ogris_nstvb_buf_x2

END LIBRARY
