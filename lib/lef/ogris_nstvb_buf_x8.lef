VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_buf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_buf_x8 0 0 ;
  SIZE 83.52 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 78.96 1.6 79.22 3.28 ;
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
        RECT 0 4.82 83.52 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 83.52 0.22 ;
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
      RECT 4.77 3.685 4.98 3.975 ;
      RECT 4.795 0.22 4.955 3.685 ;
      RECT 4.795 3.975 4.955 4.39 ;
      RECT 5.28 2.035 5.49 2.325 ;
      RECT 5.305 0.5 5.465 2.035 ;
      RECT 5.305 2.325 5.465 3.91 ;
      RECT 5.765 3.24 6.025 3.4 ;
      RECT 5.79 2.455 6 2.745 ;
      RECT 5.815 0.5 5.975 2.455 ;
      RECT 5.815 2.745 5.975 3.24 ;
      RECT 5.815 3.65 5.975 4.82 ;
      RECT 6.3 2.035 6.51 2.325 ;
      RECT 6.325 0.5 6.485 2.035 ;
      RECT 6.325 2.325 6.485 3.91 ;
      RECT 6.81 3.685 7.02 3.975 ;
      RECT 6.835 0.22 6.995 3.685 ;
      RECT 6.835 3.975 6.995 4.39 ;
      RECT 7.32 2.035 7.53 2.325 ;
      RECT 7.345 0.5 7.505 2.035 ;
      RECT 7.345 2.325 7.505 3.91 ;
      RECT 7.805 3.24 8.065 3.4 ;
      RECT 7.83 2.455 8.04 2.745 ;
      RECT 7.855 0.5 8.015 2.455 ;
      RECT 7.855 2.745 8.015 3.24 ;
      RECT 7.855 3.65 8.015 4.82 ;
      RECT 8.34 2.035 8.55 2.325 ;
      RECT 8.365 0.5 8.525 2.035 ;
      RECT 8.365 2.325 8.525 3.91 ;
      RECT 8.85 3.685 9.06 3.975 ;
      RECT 8.875 0.22 9.035 3.685 ;
      RECT 8.875 3.975 9.035 4.39 ;
      RECT 9.36 2.035 9.57 2.325 ;
      RECT 9.385 0.5 9.545 2.035 ;
      RECT 9.385 2.325 9.545 3.91 ;
      RECT 9.845 3.24 10.105 3.4 ;
      RECT 9.87 2.455 10.08 2.745 ;
      RECT 9.895 0.5 10.055 2.455 ;
      RECT 9.895 2.745 10.055 3.24 ;
      RECT 9.895 3.65 10.055 4.82 ;
      RECT 10.38 2.035 10.59 2.325 ;
      RECT 10.405 0.5 10.565 2.035 ;
      RECT 10.405 2.325 10.565 3.91 ;
      RECT 10.89 3.685 11.1 3.975 ;
      RECT 10.915 0.22 11.075 3.685 ;
      RECT 10.915 3.975 11.075 4.39 ;
      RECT 11.4 2.035 11.61 2.325 ;
      RECT 11.425 0.5 11.585 2.035 ;
      RECT 11.425 2.325 11.585 3.91 ;
      RECT 11.885 3.24 12.145 3.4 ;
      RECT 11.91 2.455 12.12 2.745 ;
      RECT 11.935 0.5 12.095 2.455 ;
      RECT 11.935 2.745 12.095 3.24 ;
      RECT 11.935 3.65 12.095 4.82 ;
      RECT 12.42 2.035 12.63 2.325 ;
      RECT 12.445 0.5 12.605 2.035 ;
      RECT 12.445 2.325 12.605 3.91 ;
      RECT 12.93 3.685 13.14 3.975 ;
      RECT 12.955 0.22 13.115 3.685 ;
      RECT 12.955 3.975 13.115 4.39 ;
      RECT 13.44 2.035 13.65 2.325 ;
      RECT 13.465 0.5 13.625 2.035 ;
      RECT 13.465 2.325 13.625 3.91 ;
      RECT 13.925 3.24 14.185 3.4 ;
      RECT 13.95 2.455 14.16 2.745 ;
      RECT 13.975 0.5 14.135 2.455 ;
      RECT 13.975 2.745 14.135 3.24 ;
      RECT 13.975 3.65 14.135 4.82 ;
      RECT 14.46 2.035 14.67 2.325 ;
      RECT 14.485 0.5 14.645 2.035 ;
      RECT 14.485 2.325 14.645 3.91 ;
      RECT 14.97 3.685 15.18 3.975 ;
      RECT 14.995 0.22 15.155 3.685 ;
      RECT 14.995 3.975 15.155 4.39 ;
      RECT 15.48 2.035 15.69 2.325 ;
      RECT 15.505 0.5 15.665 2.035 ;
      RECT 15.505 2.325 15.665 3.91 ;
      RECT 15.965 3.24 16.225 3.4 ;
      RECT 15.99 2.455 16.2 2.745 ;
      RECT 16.015 0.5 16.175 2.455 ;
      RECT 16.015 2.745 16.175 3.24 ;
      RECT 16.015 3.65 16.175 4.82 ;
      RECT 16.5 2.035 16.71 2.325 ;
      RECT 16.525 0.5 16.685 2.035 ;
      RECT 16.525 2.325 16.685 3.91 ;
      RECT 17.01 3.685 17.22 3.975 ;
      RECT 17.035 0.22 17.195 3.685 ;
      RECT 17.035 3.975 17.195 4.39 ;
      RECT 17.52 2.035 17.73 2.325 ;
      RECT 17.545 0.5 17.705 2.035 ;
      RECT 17.545 2.325 17.705 3.91 ;
      RECT 18.005 3.24 18.265 3.4 ;
      RECT 18.03 2.455 18.24 2.745 ;
      RECT 18.055 0.5 18.215 2.455 ;
      RECT 18.055 2.745 18.215 3.24 ;
      RECT 18.055 3.65 18.215 4.82 ;
      RECT 18.54 2.035 18.75 2.325 ;
      RECT 18.565 0.5 18.725 2.035 ;
      RECT 18.565 2.325 18.725 3.91 ;
      RECT 19.05 3.685 19.26 3.975 ;
      RECT 19.075 0.22 19.235 3.685 ;
      RECT 19.075 3.975 19.235 4.39 ;
      RECT 19.56 2.035 19.77 2.325 ;
      RECT 19.585 0.5 19.745 2.035 ;
      RECT 19.585 2.325 19.745 3.91 ;
      RECT 20.045 3.24 20.305 3.4 ;
      RECT 20.07 2.455 20.28 2.745 ;
      RECT 20.095 0.5 20.255 2.455 ;
      RECT 20.095 2.745 20.255 3.24 ;
      RECT 20.095 3.65 20.255 4.82 ;
      RECT 20.58 2.035 20.79 2.325 ;
      RECT 20.605 0.5 20.765 2.035 ;
      RECT 20.605 2.325 20.765 3.91 ;
      RECT 21.09 3.685 21.3 3.975 ;
      RECT 21.115 0.22 21.275 3.685 ;
      RECT 21.115 3.975 21.275 4.39 ;
      RECT 21.6 2.035 21.81 2.325 ;
      RECT 21.625 0.5 21.785 2.035 ;
      RECT 21.625 2.325 21.785 3.91 ;
      RECT 22.085 3.24 22.345 3.4 ;
      RECT 22.11 2.455 22.32 2.745 ;
      RECT 22.135 0.5 22.295 2.455 ;
      RECT 22.135 2.745 22.295 3.24 ;
      RECT 22.135 3.65 22.295 4.82 ;
      RECT 22.62 2.035 22.83 2.325 ;
      RECT 22.645 0.5 22.805 2.035 ;
      RECT 22.645 2.325 22.805 3.91 ;
      RECT 23.13 3.685 23.34 3.975 ;
      RECT 23.155 0.22 23.315 3.685 ;
      RECT 23.155 3.975 23.315 4.39 ;
      RECT 23.64 2.035 23.85 2.325 ;
      RECT 23.665 0.5 23.825 2.035 ;
      RECT 23.665 2.325 23.825 3.91 ;
      RECT 24.125 3.24 24.385 3.4 ;
      RECT 24.15 2.455 24.36 2.745 ;
      RECT 24.175 0.5 24.335 2.455 ;
      RECT 24.175 2.745 24.335 3.24 ;
      RECT 24.175 3.65 24.335 4.82 ;
      RECT 24.66 2.035 24.87 2.325 ;
      RECT 24.685 0.5 24.845 2.035 ;
      RECT 24.685 2.325 24.845 3.91 ;
      RECT 25.17 2.455 25.38 2.745 ;
      RECT 25.195 0.22 25.355 0.76 ;
      RECT 25.195 2.745 25.355 3.78 ;
      RECT 25.68 2.865 25.89 3.155 ;
      RECT 25.705 0.5 25.865 0.97 ;
      RECT 25.705 0.97 32.525 1.13 ;
      RECT 25.705 3.155 25.865 3.78 ;
      RECT 26.215 0.22 26.375 0.76 ;
      RECT 26.215 3.18 26.375 4.82 ;
      RECT 26.7 2.865 26.91 3.155 ;
      RECT 26.725 0.5 26.885 0.97 ;
      RECT 26.725 3.155 26.885 3.78 ;
      RECT 27.21 2.455 27.42 2.745 ;
      RECT 27.235 0.22 27.395 0.76 ;
      RECT 27.235 2.745 27.395 3.78 ;
      RECT 27.72 2.865 27.93 3.155 ;
      RECT 27.745 0.5 27.905 0.97 ;
      RECT 27.745 3.155 27.905 3.78 ;
      RECT 28.255 0.22 28.415 0.76 ;
      RECT 28.255 3.18 28.415 4.82 ;
      RECT 28.74 2.865 28.95 3.155 ;
      RECT 28.765 0.5 28.925 0.97 ;
      RECT 28.765 3.155 28.925 3.78 ;
      RECT 29.25 2.455 29.46 2.745 ;
      RECT 29.275 0.22 29.435 0.76 ;
      RECT 29.275 2.745 29.435 3.78 ;
      RECT 29.76 3.685 29.97 3.975 ;
      RECT 29.785 0.5 29.945 0.97 ;
      RECT 29.785 3.975 29.945 4.39 ;
      RECT 30.27 2.455 30.48 2.745 ;
      RECT 30.295 0.22 30.455 0.76 ;
      RECT 30.295 2.745 30.455 3.78 ;
      RECT 30.78 2.865 30.99 3.155 ;
      RECT 30.805 0.5 30.965 0.97 ;
      RECT 30.805 3.155 30.965 3.78 ;
      RECT 31.315 0.22 31.475 0.76 ;
      RECT 31.315 3.18 31.475 4.82 ;
      RECT 31.8 2.865 32.01 3.155 ;
      RECT 31.825 3.155 31.985 3.78 ;
      RECT 32.31 2.455 32.52 2.745 ;
      RECT 32.335 2.745 32.495 3.78 ;
      RECT 32.365 1.13 32.525 2.095 ;
      RECT 32.365 2.095 56.605 2.255 ;
      RECT 32.71 1.485 32.92 1.915 ;
      RECT 32.82 2.865 33.03 3.155 ;
      RECT 32.845 3.155 33.005 3.78 ;
      RECT 33.22 1.005 33.43 1.295 ;
      RECT 33.245 1.295 33.405 1.9 ;
      RECT 33.305 2.64 33.565 2.8 ;
      RECT 33.355 2.255 33.515 2.64 ;
      RECT 33.355 3.18 33.515 4.82 ;
      RECT 33.755 1.64 33.915 2.095 ;
      RECT 33.84 2.865 34.05 3.155 ;
      RECT 33.865 3.155 34.025 3.78 ;
      RECT 34.1 1.485 34.31 1.915 ;
      RECT 34.35 2.455 34.56 2.745 ;
      RECT 34.375 2.745 34.535 3.78 ;
      RECT 34.47 1.005 34.68 1.295 ;
      RECT 34.495 1.295 34.655 1.76 ;
      RECT 34.84 1.485 35.05 1.915 ;
      RECT 34.86 3.685 35.07 3.975 ;
      RECT 34.885 3.975 35.045 4.39 ;
      RECT 35.235 1.64 35.395 2.095 ;
      RECT 35.37 2.455 35.58 2.745 ;
      RECT 35.395 2.745 35.555 3.78 ;
      RECT 35.72 1.005 35.93 1.295 ;
      RECT 35.745 1.295 35.905 1.9 ;
      RECT 35.88 2.865 36.09 3.155 ;
      RECT 35.905 3.155 36.065 3.78 ;
      RECT 36.23 1.485 36.44 1.915 ;
      RECT 36.365 2.64 36.625 2.8 ;
      RECT 36.415 2.255 36.575 2.64 ;
      RECT 36.415 3.18 36.575 4.82 ;
      RECT 36.625 1.64 36.785 2.095 ;
      RECT 36.9 2.865 37.11 3.155 ;
      RECT 36.925 3.155 37.085 3.78 ;
      RECT 36.97 1.485 37.18 1.915 ;
      RECT 37.41 2.455 37.62 2.745 ;
      RECT 37.435 2.745 37.595 3.78 ;
      RECT 37.48 1.005 37.69 1.295 ;
      RECT 37.505 1.295 37.665 1.9 ;
      RECT 37.92 2.865 38.13 3.155 ;
      RECT 37.945 3.155 38.105 3.78 ;
      RECT 38.015 1.64 38.175 2.095 ;
      RECT 38.36 1.485 38.57 1.915 ;
      RECT 38.405 2.64 38.665 2.8 ;
      RECT 38.455 2.255 38.615 2.64 ;
      RECT 38.455 3.18 38.615 4.82 ;
      RECT 38.755 1.64 38.915 2.095 ;
      RECT 38.94 2.865 39.15 3.155 ;
      RECT 38.965 3.155 39.125 3.78 ;
      RECT 39.24 1.005 39.45 1.295 ;
      RECT 39.265 1.295 39.425 1.9 ;
      RECT 39.45 2.455 39.66 2.745 ;
      RECT 39.475 2.745 39.635 3.78 ;
      RECT 39.75 1.485 39.96 1.915 ;
      RECT 39.96 3.685 40.17 3.975 ;
      RECT 39.985 3.975 40.145 4.39 ;
      RECT 40.145 1.64 40.305 2.095 ;
      RECT 40.47 2.455 40.68 2.745 ;
      RECT 40.49 1.005 40.7 1.295 ;
      RECT 40.495 2.745 40.655 3.78 ;
      RECT 40.515 1.295 40.675 1.76 ;
      RECT 40.885 1.64 41.045 2.095 ;
      RECT 40.98 2.865 41.19 3.155 ;
      RECT 41.005 3.155 41.165 3.78 ;
      RECT 41.23 1.485 41.44 1.915 ;
      RECT 41.465 2.64 41.725 2.8 ;
      RECT 41.515 2.255 41.675 2.64 ;
      RECT 41.515 3.18 41.675 4.82 ;
      RECT 41.74 1.005 41.95 1.295 ;
      RECT 41.765 1.295 41.925 1.9 ;
      RECT 42 2.865 42.21 3.155 ;
      RECT 42.025 3.155 42.185 3.78 ;
      RECT 42.275 1.64 42.435 2.095 ;
      RECT 42.51 2.455 42.72 2.745 ;
      RECT 42.535 2.745 42.695 3.78 ;
      RECT 42.62 1.485 42.83 1.915 ;
      RECT 43.015 1.64 43.175 2.095 ;
      RECT 43.02 2.865 43.23 3.155 ;
      RECT 43.045 3.155 43.205 3.78 ;
      RECT 43.5 1.005 43.71 1.295 ;
      RECT 43.505 2.64 43.765 2.8 ;
      RECT 43.525 1.295 43.685 1.9 ;
      RECT 43.555 2.255 43.715 2.64 ;
      RECT 43.555 3.18 43.715 4.82 ;
      RECT 44.01 1.485 44.22 1.915 ;
      RECT 44.04 2.865 44.25 3.155 ;
      RECT 44.065 3.155 44.225 3.78 ;
      RECT 44.405 1.64 44.565 2.095 ;
      RECT 44.55 2.455 44.76 2.745 ;
      RECT 44.575 2.745 44.735 3.78 ;
      RECT 44.75 1.485 44.96 1.915 ;
      RECT 45.06 3.685 45.27 3.975 ;
      RECT 45.085 3.975 45.245 4.39 ;
      RECT 45.26 1.005 45.47 1.295 ;
      RECT 45.285 1.295 45.445 1.9 ;
      RECT 45.57 2.455 45.78 2.745 ;
      RECT 45.595 2.745 45.755 3.78 ;
      RECT 45.795 1.64 45.955 2.095 ;
      RECT 46.08 2.865 46.29 3.155 ;
      RECT 46.105 3.155 46.265 3.78 ;
      RECT 46.14 1.485 46.35 1.915 ;
      RECT 46.51 1.005 46.72 1.295 ;
      RECT 46.535 1.295 46.695 1.76 ;
      RECT 46.565 2.64 46.825 2.8 ;
      RECT 46.615 2.255 46.775 2.64 ;
      RECT 46.615 3.18 46.775 4.82 ;
      RECT 46.88 1.485 47.09 1.915 ;
      RECT 47.1 2.865 47.31 3.155 ;
      RECT 47.125 3.155 47.285 3.78 ;
      RECT 47.275 1.64 47.435 2.095 ;
      RECT 47.61 2.455 47.82 2.745 ;
      RECT 47.635 2.745 47.795 3.78 ;
      RECT 47.76 1.005 47.97 1.295 ;
      RECT 47.785 1.295 47.945 1.9 ;
      RECT 48.12 2.865 48.33 3.155 ;
      RECT 48.145 3.155 48.305 3.78 ;
      RECT 48.27 1.485 48.48 1.915 ;
      RECT 48.605 2.64 48.865 2.8 ;
      RECT 48.655 2.255 48.815 2.64 ;
      RECT 48.655 3.18 48.815 4.82 ;
      RECT 48.665 1.64 48.825 2.095 ;
      RECT 49.01 1.485 49.22 1.915 ;
      RECT 49.14 2.865 49.35 3.155 ;
      RECT 49.165 3.155 49.325 3.78 ;
      RECT 49.52 1.005 49.73 1.295 ;
      RECT 49.545 1.295 49.705 1.9 ;
      RECT 49.65 2.455 49.86 2.745 ;
      RECT 49.675 2.745 49.835 3.78 ;
      RECT 50.055 1.64 50.215 2.095 ;
      RECT 50.16 3.685 50.37 3.975 ;
      RECT 50.185 3.975 50.345 4.39 ;
      RECT 50.4 1.485 50.61 1.915 ;
      RECT 50.67 2.455 50.88 2.745 ;
      RECT 50.695 2.745 50.855 3.78 ;
      RECT 50.795 1.64 50.955 2.095 ;
      RECT 51.18 2.865 51.39 3.155 ;
      RECT 51.205 3.155 51.365 3.78 ;
      RECT 51.28 1.005 51.49 1.295 ;
      RECT 51.305 1.295 51.465 1.9 ;
      RECT 51.665 2.64 51.925 2.8 ;
      RECT 51.715 2.255 51.875 2.64 ;
      RECT 51.715 3.18 51.875 4.82 ;
      RECT 51.79 1.485 52 1.915 ;
      RECT 52.185 1.64 52.345 2.095 ;
      RECT 52.2 2.865 52.41 3.155 ;
      RECT 52.225 3.155 52.385 3.78 ;
      RECT 52.53 1.005 52.74 1.295 ;
      RECT 52.555 1.295 52.715 1.76 ;
      RECT 52.71 2.455 52.92 2.745 ;
      RECT 52.735 2.745 52.895 3.78 ;
      RECT 52.925 1.64 53.085 2.095 ;
      RECT 53.22 2.865 53.43 3.155 ;
      RECT 53.245 3.155 53.405 3.78 ;
      RECT 53.27 1.485 53.48 1.915 ;
      RECT 53.705 2.64 53.965 2.8 ;
      RECT 53.755 2.255 53.915 2.64 ;
      RECT 53.755 3.18 53.915 4.82 ;
      RECT 53.78 1.005 53.99 1.295 ;
      RECT 53.805 1.295 53.965 1.9 ;
      RECT 54.24 2.865 54.45 3.155 ;
      RECT 54.265 3.155 54.425 3.78 ;
      RECT 54.315 1.64 54.475 2.095 ;
      RECT 54.66 1.485 54.87 1.915 ;
      RECT 54.75 2.455 54.96 2.745 ;
      RECT 54.775 2.745 54.935 3.78 ;
      RECT 55.055 1.64 55.215 2.095 ;
      RECT 55.26 3.685 55.47 3.975 ;
      RECT 55.285 3.975 55.445 4.39 ;
      RECT 55.54 1.005 55.75 1.295 ;
      RECT 55.565 1.295 55.725 1.9 ;
      RECT 56.05 1.485 56.26 1.915 ;
      RECT 56.28 3.685 56.49 3.975 ;
      RECT 56.305 3.975 56.465 4.39 ;
      RECT 56.445 1.64 56.605 2.095 ;
      RECT 56.82 1.005 57.03 1.435 ;
      RECT 57.255 3.685 57.465 3.975 ;
      RECT 57.28 0.22 57.44 3.685 ;
      RECT 57.28 3.975 57.44 4.39 ;
      RECT 57.835 0.22 57.995 0.76 ;
      RECT 58.215 3.685 58.425 3.975 ;
      RECT 58.24 3.975 58.4 4.39 ;
      RECT 58.32 2.865 58.53 3.155 ;
      RECT 58.345 0.5 58.505 2.865 ;
      RECT 58.855 0.22 59.015 0.76 ;
      RECT 59.175 3.685 59.385 3.975 ;
      RECT 59.2 3.975 59.36 4.39 ;
      RECT 59.34 2.865 59.55 3.155 ;
      RECT 59.365 0.5 59.525 2.865 ;
      RECT 59.85 3.685 60.06 3.975 ;
      RECT 59.875 0.22 60.035 3.685 ;
      RECT 59.875 3.975 60.035 4.39 ;
      RECT 60.36 2.865 60.57 3.155 ;
      RECT 60.385 0.5 60.545 2.865 ;
      RECT 60.615 3.685 60.825 3.975 ;
      RECT 60.64 3.975 60.8 4.39 ;
      RECT 60.895 0.22 61.055 0.76 ;
      RECT 61.38 2.865 61.59 3.155 ;
      RECT 61.38 3.685 61.59 3.975 ;
      RECT 61.405 0.5 61.565 2.865 ;
      RECT 61.405 3.975 61.565 4.39 ;
      RECT 61.915 0.22 62.075 0.76 ;
      RECT 62.055 3.685 62.265 3.975 ;
      RECT 62.08 3.975 62.24 4.39 ;
      RECT 62.4 2.865 62.61 3.155 ;
      RECT 62.425 0.5 62.585 2.865 ;
      RECT 62.91 3.685 63.12 3.975 ;
      RECT 62.935 0.22 63.095 3.685 ;
      RECT 62.935 3.975 63.095 4.39 ;
      RECT 63.42 2.865 63.63 3.155 ;
      RECT 63.445 0.5 63.605 2.865 ;
      RECT 63.93 3.685 64.14 3.975 ;
      RECT 63.955 0.22 64.115 3.685 ;
      RECT 63.955 3.975 64.115 4.39 ;
      RECT 64.44 2.865 64.65 3.155 ;
      RECT 64.465 0.5 64.625 2.865 ;
      RECT 64.935 3.685 65.145 3.975 ;
      RECT 64.96 0.22 65.135 0.76 ;
      RECT 64.96 0.76 65.12 3.685 ;
      RECT 64.96 3.975 65.12 4.39 ;
      RECT 65.46 2.865 65.67 3.155 ;
      RECT 65.485 0.5 65.645 2.865 ;
      RECT 65.895 3.685 66.105 3.975 ;
      RECT 65.92 0.22 66.155 0.76 ;
      RECT 65.92 0.76 66.08 3.685 ;
      RECT 65.92 3.975 66.08 4.39 ;
      RECT 66.48 2.865 66.69 3.155 ;
      RECT 66.505 0.5 66.665 2.865 ;
      RECT 66.855 3.685 67.065 3.975 ;
      RECT 66.88 0.22 67.175 0.76 ;
      RECT 66.88 0.76 67.04 3.685 ;
      RECT 66.88 3.975 67.04 4.39 ;
      RECT 67.5 2.865 67.71 3.155 ;
      RECT 67.525 0.5 67.685 2.865 ;
      RECT 67.815 3.685 68.025 3.975 ;
      RECT 67.84 3.975 68 4.39 ;
      RECT 68.035 0.22 68.195 0.76 ;
      RECT 68.52 2.865 68.73 3.155 ;
      RECT 68.52 3.685 68.73 3.975 ;
      RECT 68.545 0.5 68.705 2.865 ;
      RECT 68.545 3.975 68.705 4.39 ;
      RECT 69.055 0.22 69.215 0.76 ;
      RECT 69.255 3.685 69.465 3.975 ;
      RECT 69.28 3.975 69.44 4.39 ;
      RECT 69.54 2.865 69.75 3.155 ;
      RECT 69.565 0.5 69.725 2.865 ;
      RECT 70.025 1.01 70.285 1.17 ;
      RECT 70.05 3.275 70.26 3.565 ;
      RECT 70.075 0.22 70.235 0.76 ;
      RECT 70.075 1.17 70.235 3.275 ;
      RECT 70.075 3.565 70.235 3.76 ;
      RECT 70.56 1.625 70.77 1.915 ;
      RECT 70.585 1.915 70.745 3.76 ;
      RECT 71.045 1.01 71.305 1.17 ;
      RECT 71.07 3.275 71.28 3.565 ;
      RECT 71.095 1.17 71.255 3.275 ;
      RECT 71.095 3.565 71.255 3.76 ;
      RECT 71.58 1.625 71.79 1.915 ;
      RECT 71.605 1.915 71.765 3.76 ;
      RECT 72.065 1.01 72.325 1.17 ;
      RECT 72.09 3.275 72.3 3.565 ;
      RECT 72.115 1.17 72.275 3.275 ;
      RECT 72.115 3.565 72.275 3.76 ;
      RECT 72.6 1.625 72.81 1.915 ;
      RECT 72.625 1.915 72.785 3.76 ;
      RECT 73.085 1.01 73.345 1.17 ;
      RECT 73.11 3.275 73.32 3.565 ;
      RECT 73.135 1.17 73.295 3.275 ;
      RECT 73.135 3.565 73.295 3.76 ;
      RECT 73.62 1.625 73.83 1.915 ;
      RECT 73.645 1.915 73.805 3.76 ;
      RECT 74.105 1.01 74.365 1.17 ;
      RECT 74.13 3.275 74.34 3.565 ;
      RECT 74.155 1.17 74.315 3.275 ;
      RECT 74.155 3.565 74.315 3.76 ;
      RECT 74.64 1.625 74.85 1.915 ;
      RECT 74.665 1.915 74.825 3.76 ;
      RECT 75.125 1.01 75.385 1.17 ;
      RECT 75.15 3.275 75.36 3.565 ;
      RECT 75.175 1.17 75.335 3.275 ;
      RECT 75.175 3.565 75.335 3.76 ;
      RECT 75.66 1.625 75.87 1.915 ;
      RECT 75.685 1.915 75.845 3.76 ;
      RECT 76.145 1.01 76.405 1.17 ;
      RECT 76.17 2.035 76.38 2.325 ;
      RECT 76.17 3.275 76.38 3.565 ;
      RECT 76.195 1.17 76.355 2.035 ;
      RECT 76.195 2.325 76.355 3.275 ;
      RECT 76.195 3.565 76.355 3.76 ;
      RECT 76.655 2.94 76.915 3.1 ;
      RECT 76.705 3.1 76.865 4.82 ;
      RECT 77.19 3.685 77.4 3.975 ;
      RECT 77.215 0.22 77.375 3.685 ;
      RECT 77.215 3.975 77.375 4.39 ;
      RECT 79.01 0.22 79.17 1.26 ;
      RECT 79.01 3.53 79.17 4.82 ;
      RECT 79.52 0.66 79.68 2.36 ;
      RECT 79.52 2.36 82.765 2.52 ;
      RECT 79.52 2.52 79.68 4.47 ;
      RECT 80.03 0.22 80.19 2.18 ;
      RECT 80.03 2.7 80.19 4.82 ;
      RECT 80.54 0.66 80.7 2.36 ;
      RECT 80.54 2.52 80.7 4.47 ;
      RECT 81.05 0.22 81.21 2.18 ;
      RECT 81.05 2.7 81.21 4.82 ;
      RECT 81.56 0.66 81.72 2.36 ;
      RECT 81.56 2.52 81.72 4.47 ;
      RECT 82.07 0.22 82.23 2.18 ;
      RECT 82.07 2.7 82.23 4.82 ;
      RECT 82.555 2.035 82.765 2.36 ;
      RECT 82.58 0.66 82.74 2.035 ;
      RECT 82.58 2.52 82.74 4.47 ;
      RECT 83.09 0.22 83.25 2.18 ;
      RECT 83.09 2.7 83.25 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.05 57.07 1.25 ;
      RECT 0.65 3.32 76.42 3.52 ;
      RECT 1.16 2.08 24.91 2.28 ;
      RECT 1.67 2.5 55 2.7 ;
      RECT 2.69 3.73 77.44 3.93 ;
      RECT 25.64 2.91 69.79 3.11 ;
      RECT 32.67 1.67 75.91 1.87 ;
      RECT 76.13 2.08 82.805 2.28 ;
  END
END ogris_nstvb_buf_x8

END LIBRARY
