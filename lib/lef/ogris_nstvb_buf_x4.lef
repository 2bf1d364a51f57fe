VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_buf_x4 0 0 ;
  SIZE 45.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 42.53 1.6 42.79 3.28 ;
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
        RECT 0 4.82 45.12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 45.12 0.22 ;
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
      RECT 6.81 3.685 7.02 3.975 ;
      RECT 6.835 0.22 6.995 3.685 ;
      RECT 6.835 3.975 6.995 4.39 ;
      RECT 7.32 2.035 7.53 2.325 ;
      RECT 7.345 0.5 7.505 2.035 ;
      RECT 7.345 2.325 7.505 3.78 ;
      RECT 7.805 2.64 8.065 2.8 ;
      RECT 7.83 2.455 8.04 2.64 ;
      RECT 7.855 0.5 8.015 2.455 ;
      RECT 7.855 3.18 8.015 4.82 ;
      RECT 8.34 2.035 8.55 2.325 ;
      RECT 8.365 0.5 8.525 2.035 ;
      RECT 8.365 2.325 8.525 3.78 ;
      RECT 8.85 3.685 9.06 3.975 ;
      RECT 8.875 0.22 9.035 3.685 ;
      RECT 8.875 3.975 9.035 4.39 ;
      RECT 9.36 2.035 9.57 2.325 ;
      RECT 9.385 0.5 9.545 2.035 ;
      RECT 9.385 2.325 9.545 3.78 ;
      RECT 9.845 2.64 10.105 2.8 ;
      RECT 9.87 2.455 10.08 2.64 ;
      RECT 9.895 0.5 10.055 2.455 ;
      RECT 9.895 3.18 10.055 4.82 ;
      RECT 10.38 2.035 10.59 2.325 ;
      RECT 10.405 0.5 10.565 2.035 ;
      RECT 10.405 2.325 10.565 3.78 ;
      RECT 10.89 3.685 11.1 3.975 ;
      RECT 10.915 0.22 11.075 3.685 ;
      RECT 10.915 3.975 11.075 4.39 ;
      RECT 11.4 2.035 11.61 2.325 ;
      RECT 11.425 0.5 11.585 2.035 ;
      RECT 11.425 2.325 11.585 3.78 ;
      RECT 11.885 2.64 12.145 2.8 ;
      RECT 11.91 2.455 12.12 2.64 ;
      RECT 11.935 0.5 12.095 2.455 ;
      RECT 11.935 3.18 12.095 4.82 ;
      RECT 12.42 2.035 12.63 2.325 ;
      RECT 12.445 0.5 12.605 2.035 ;
      RECT 12.445 2.325 12.605 3.78 ;
      RECT 12.93 2.455 13.14 2.745 ;
      RECT 12.955 0.22 13.115 0.76 ;
      RECT 12.955 2.745 13.115 3.78 ;
      RECT 13.44 2.865 13.65 3.155 ;
      RECT 13.465 0.5 13.625 0.97 ;
      RECT 13.465 0.97 17.225 1.13 ;
      RECT 13.465 3.155 13.625 3.78 ;
      RECT 13.975 0.22 14.135 0.76 ;
      RECT 13.975 3.18 14.135 4.82 ;
      RECT 14.46 2.865 14.67 3.155 ;
      RECT 14.485 0.5 14.645 0.97 ;
      RECT 14.485 3.155 14.645 3.78 ;
      RECT 14.97 2.455 15.18 2.745 ;
      RECT 14.995 0.22 15.155 0.76 ;
      RECT 14.995 2.745 15.155 3.78 ;
      RECT 15.48 2.865 15.69 3.155 ;
      RECT 15.505 0.5 15.665 0.97 ;
      RECT 15.505 3.155 15.665 3.78 ;
      RECT 16.015 0.22 16.175 0.76 ;
      RECT 16.015 3.18 16.175 4.82 ;
      RECT 16.5 2.865 16.71 3.155 ;
      RECT 16.525 3.155 16.685 3.78 ;
      RECT 17.01 2.455 17.22 2.745 ;
      RECT 17.035 2.745 17.195 3.78 ;
      RECT 17.065 1.13 17.225 2.095 ;
      RECT 17.065 2.095 29.265 2.255 ;
      RECT 17.41 1.485 17.62 1.915 ;
      RECT 17.52 3.685 17.73 3.975 ;
      RECT 17.545 3.975 17.705 4.39 ;
      RECT 17.92 1.005 18.13 1.295 ;
      RECT 17.945 1.295 18.105 1.9 ;
      RECT 18.03 2.455 18.24 2.745 ;
      RECT 18.055 2.745 18.215 3.78 ;
      RECT 18.455 1.64 18.615 2.095 ;
      RECT 18.54 2.865 18.75 3.155 ;
      RECT 18.565 3.155 18.725 3.78 ;
      RECT 18.8 1.485 19.01 1.915 ;
      RECT 19.025 2.64 19.285 2.8 ;
      RECT 19.075 2.255 19.235 2.64 ;
      RECT 19.075 3.18 19.235 4.82 ;
      RECT 19.17 1.005 19.38 1.295 ;
      RECT 19.195 1.295 19.355 1.76 ;
      RECT 19.54 1.485 19.75 1.915 ;
      RECT 19.56 2.865 19.77 3.155 ;
      RECT 19.585 3.155 19.745 3.78 ;
      RECT 19.935 1.64 20.095 2.095 ;
      RECT 20.07 2.455 20.28 2.745 ;
      RECT 20.095 2.745 20.255 3.78 ;
      RECT 20.42 1.005 20.63 1.295 ;
      RECT 20.445 1.295 20.605 1.9 ;
      RECT 20.58 2.865 20.79 3.155 ;
      RECT 20.605 3.155 20.765 3.78 ;
      RECT 20.93 1.485 21.14 1.915 ;
      RECT 21.065 2.64 21.325 2.8 ;
      RECT 21.115 2.255 21.275 2.64 ;
      RECT 21.115 3.18 21.275 4.82 ;
      RECT 21.325 1.64 21.485 2.095 ;
      RECT 21.6 2.865 21.81 3.155 ;
      RECT 21.625 3.155 21.785 3.78 ;
      RECT 21.67 1.485 21.88 1.915 ;
      RECT 22.11 2.455 22.32 2.745 ;
      RECT 22.135 2.745 22.295 3.78 ;
      RECT 22.18 1.005 22.39 1.295 ;
      RECT 22.205 1.295 22.365 1.9 ;
      RECT 22.62 3.685 22.83 3.975 ;
      RECT 22.645 3.975 22.805 4.39 ;
      RECT 22.715 1.64 22.875 2.095 ;
      RECT 23.06 1.485 23.27 1.915 ;
      RECT 23.13 2.455 23.34 2.745 ;
      RECT 23.155 2.745 23.315 3.78 ;
      RECT 23.455 1.64 23.615 2.095 ;
      RECT 23.64 2.865 23.85 3.155 ;
      RECT 23.665 3.155 23.825 3.78 ;
      RECT 23.94 1.005 24.15 1.295 ;
      RECT 23.965 1.295 24.125 1.9 ;
      RECT 24.125 2.64 24.385 2.8 ;
      RECT 24.175 2.255 24.335 2.64 ;
      RECT 24.175 3.18 24.335 4.82 ;
      RECT 24.45 1.485 24.66 1.915 ;
      RECT 24.66 2.865 24.87 3.155 ;
      RECT 24.685 3.155 24.845 3.78 ;
      RECT 24.845 1.64 25.005 2.095 ;
      RECT 25.17 2.455 25.38 2.745 ;
      RECT 25.19 1.005 25.4 1.295 ;
      RECT 25.195 2.745 25.355 3.78 ;
      RECT 25.215 1.295 25.375 1.76 ;
      RECT 25.585 1.64 25.745 2.095 ;
      RECT 25.68 2.865 25.89 3.155 ;
      RECT 25.705 3.155 25.865 3.78 ;
      RECT 25.93 1.485 26.14 1.915 ;
      RECT 26.165 2.64 26.425 2.8 ;
      RECT 26.215 2.255 26.375 2.64 ;
      RECT 26.215 3.18 26.375 4.82 ;
      RECT 26.44 1.005 26.65 1.295 ;
      RECT 26.465 1.295 26.625 1.9 ;
      RECT 26.7 2.865 26.91 3.155 ;
      RECT 26.725 3.155 26.885 3.78 ;
      RECT 26.975 1.64 27.135 2.095 ;
      RECT 27.21 2.455 27.42 2.745 ;
      RECT 27.235 2.745 27.395 3.78 ;
      RECT 27.32 1.485 27.53 1.915 ;
      RECT 27.715 1.64 27.875 2.095 ;
      RECT 27.72 3.685 27.93 3.975 ;
      RECT 27.745 3.975 27.905 4.39 ;
      RECT 28.2 1.005 28.41 1.295 ;
      RECT 28.225 1.295 28.385 1.9 ;
      RECT 28.455 3.685 28.665 3.975 ;
      RECT 28.48 3.975 28.64 4.39 ;
      RECT 28.71 1.485 28.92 1.915 ;
      RECT 29.105 1.64 29.265 2.095 ;
      RECT 29.25 3.685 29.46 3.975 ;
      RECT 29.275 3.975 29.435 4.39 ;
      RECT 29.48 1.005 29.69 1.435 ;
      RECT 30.27 3.685 30.48 3.975 ;
      RECT 30.295 0.22 30.455 3.685 ;
      RECT 30.295 3.975 30.455 4.39 ;
      RECT 30.805 0.22 30.965 0.76 ;
      RECT 31.29 2.865 31.5 3.155 ;
      RECT 31.29 3.685 31.5 3.975 ;
      RECT 31.315 0.5 31.475 2.865 ;
      RECT 31.315 3.975 31.475 4.39 ;
      RECT 31.825 0.22 31.985 0.76 ;
      RECT 32.295 3.685 32.505 3.975 ;
      RECT 32.31 2.865 32.52 3.155 ;
      RECT 32.32 3.975 32.48 4.39 ;
      RECT 32.335 0.5 32.495 2.865 ;
      RECT 32.845 0.22 33.005 0.76 ;
      RECT 33.255 3.685 33.465 3.975 ;
      RECT 33.28 3.975 33.44 4.39 ;
      RECT 33.33 2.865 33.54 3.155 ;
      RECT 33.355 0.5 33.515 2.865 ;
      RECT 33.865 0.22 34.025 0.76 ;
      RECT 34.215 3.685 34.425 3.975 ;
      RECT 34.24 3.975 34.4 4.39 ;
      RECT 34.35 2.865 34.56 3.155 ;
      RECT 34.375 0.5 34.535 2.865 ;
      RECT 34.885 0.22 35.045 0.76 ;
      RECT 35.175 3.685 35.385 3.975 ;
      RECT 35.2 3.975 35.36 4.39 ;
      RECT 35.37 2.865 35.58 3.155 ;
      RECT 35.395 0.5 35.555 2.865 ;
      RECT 35.88 3.685 36.09 3.975 ;
      RECT 35.905 0.22 36.065 3.685 ;
      RECT 35.905 3.975 36.065 4.39 ;
      RECT 36.39 2.865 36.6 3.155 ;
      RECT 36.415 0.5 36.575 2.865 ;
      RECT 36.875 1.01 37.135 1.17 ;
      RECT 36.9 3.275 37.11 3.565 ;
      RECT 36.925 0.22 37.085 0.76 ;
      RECT 36.925 1.17 37.085 3.275 ;
      RECT 36.925 3.565 37.085 3.76 ;
      RECT 37.41 1.625 37.62 1.915 ;
      RECT 37.435 1.915 37.595 3.76 ;
      RECT 37.895 1.01 38.155 1.17 ;
      RECT 37.92 3.275 38.13 3.565 ;
      RECT 37.945 1.17 38.105 3.275 ;
      RECT 37.945 3.565 38.105 3.76 ;
      RECT 38.43 1.625 38.64 1.915 ;
      RECT 38.455 1.915 38.615 3.76 ;
      RECT 38.915 1.01 39.175 1.17 ;
      RECT 38.94 3.275 39.15 3.565 ;
      RECT 38.965 1.17 39.125 3.275 ;
      RECT 38.965 3.565 39.125 3.76 ;
      RECT 39.45 1.625 39.66 1.915 ;
      RECT 39.475 1.915 39.635 3.76 ;
      RECT 39.935 1.01 40.195 1.17 ;
      RECT 39.96 2.035 40.17 2.325 ;
      RECT 39.96 3.275 40.17 3.565 ;
      RECT 39.985 1.17 40.145 2.035 ;
      RECT 39.985 2.325 40.145 3.275 ;
      RECT 39.985 3.565 40.145 3.76 ;
      RECT 40.445 2.94 40.705 3.1 ;
      RECT 40.495 3.1 40.655 4.82 ;
      RECT 42.58 0.22 42.74 1.26 ;
      RECT 42.58 3.53 42.74 4.82 ;
      RECT 43.09 0.66 43.25 2.36 ;
      RECT 43.09 2.36 44.295 2.52 ;
      RECT 43.09 2.52 43.25 4.47 ;
      RECT 43.6 0.22 43.76 2.18 ;
      RECT 43.6 2.7 43.76 4.82 ;
      RECT 44.085 2.035 44.295 2.36 ;
      RECT 44.11 0.66 44.27 2.035 ;
      RECT 44.11 2.52 44.27 4.47 ;
      RECT 44.62 0.22 44.78 2.18 ;
      RECT 44.62 2.7 44.78 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.05 29.73 1.25 ;
      RECT 0.65 3.32 40.21 3.52 ;
      RECT 1.16 2.08 12.67 2.28 ;
      RECT 1.67 2.5 27.46 2.7 ;
      RECT 2.69 3.73 36.13 3.93 ;
      RECT 13.4 2.91 36.64 3.11 ;
      RECT 17.37 1.67 39.7 1.87 ;
      RECT 39.92 2.08 44.335 2.28 ;
  END
END ogris_nstvb_buf_x4

END LIBRARY
