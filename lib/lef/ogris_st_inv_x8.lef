VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x8 0 0 ;
  SIZE 33.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.66 0.61 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.42 0.5 1.58 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 33.12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 33.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 2.935 0.35 3.145 ;
      RECT 0.4 0.22 0.56 0.76 ;
      RECT 0.4 3.35 0.56 4.82 ;
      RECT 0.61 2.935 0.625 3.145 ;
      RECT 0.845 2.095 1.135 2.305 ;
      RECT 0.845 2.515 1.135 2.725 ;
      RECT 0.91 0.5 1.07 2.095 ;
      RECT 0.91 2.725 1.07 3.61 ;
      RECT 1.355 1.185 1.42 1.395 ;
      RECT 1.355 1.685 1.42 1.895 ;
      RECT 1.58 1.185 1.645 1.395 ;
      RECT 1.58 1.685 1.645 1.895 ;
      RECT 1.865 2.095 2.155 2.305 ;
      RECT 1.93 0.5 2.09 2.095 ;
      RECT 2.44 0.5 2.6 4.82 ;
      RECT 2.885 1.685 3.175 1.895 ;
      RECT 2.9 1.66 3.16 1.685 ;
      RECT 2.9 1.895 3.16 1.92 ;
      RECT 2.9 2.91 3.16 3.17 ;
      RECT 2.95 1.92 3.11 2.91 ;
      RECT 3.395 2.515 3.685 2.725 ;
      RECT 3.46 2.725 3.62 3.61 ;
      RECT 3.97 0.22 4.13 3.61 ;
      RECT 4.415 2.935 4.705 3.145 ;
      RECT 4.43 1.66 4.69 2.935 ;
      RECT 4.43 3.145 4.69 3.17 ;
      RECT 4.48 0.22 4.64 0.76 ;
      RECT 4.48 3.35 4.64 4.82 ;
      RECT 4.925 2.095 5.215 2.305 ;
      RECT 4.925 2.515 5.215 2.725 ;
      RECT 4.99 0.5 5.15 2.095 ;
      RECT 4.99 2.725 5.15 3.61 ;
      RECT 5.435 1.185 5.725 1.395 ;
      RECT 5.435 1.685 5.725 1.895 ;
      RECT 5.5 0.5 5.66 1.185 ;
      RECT 5.5 1.395 5.66 1.685 ;
      RECT 5.5 1.895 5.66 3.61 ;
      RECT 5.945 2.095 6.235 2.305 ;
      RECT 6.01 0.5 6.17 2.095 ;
      RECT 6.52 0.5 6.68 4.82 ;
      RECT 6.965 1.685 7.255 1.895 ;
      RECT 6.98 1.66 7.24 1.685 ;
      RECT 6.98 1.895 7.24 1.92 ;
      RECT 6.98 2.91 7.24 3.17 ;
      RECT 7.03 1.92 7.19 2.91 ;
      RECT 7.475 2.515 7.765 2.725 ;
      RECT 7.54 2.725 7.7 3.61 ;
      RECT 8.05 0.22 8.21 3.61 ;
      RECT 8.495 2.935 8.785 3.145 ;
      RECT 8.51 1.66 8.77 2.935 ;
      RECT 8.51 3.145 8.77 3.17 ;
      RECT 8.56 0.22 8.72 0.76 ;
      RECT 8.56 3.35 8.72 4.82 ;
      RECT 9.005 2.095 9.295 2.305 ;
      RECT 9.005 2.515 9.295 2.725 ;
      RECT 9.07 0.5 9.23 2.095 ;
      RECT 9.07 2.725 9.23 3.61 ;
      RECT 9.515 1.185 9.805 1.395 ;
      RECT 9.515 1.685 9.805 1.895 ;
      RECT 9.58 0.5 9.74 1.185 ;
      RECT 9.58 1.395 9.74 1.685 ;
      RECT 9.58 1.895 9.74 3.61 ;
      RECT 10.025 2.095 10.315 2.305 ;
      RECT 10.09 0.5 10.25 2.095 ;
      RECT 10.6 0.5 10.76 4.82 ;
      RECT 11.045 1.685 11.335 1.895 ;
      RECT 11.06 1.66 11.32 1.685 ;
      RECT 11.06 1.895 11.32 1.92 ;
      RECT 11.06 2.91 11.32 3.17 ;
      RECT 11.11 1.92 11.27 2.91 ;
      RECT 11.555 2.515 11.845 2.725 ;
      RECT 11.62 2.725 11.78 3.61 ;
      RECT 12.13 0.22 12.29 3.61 ;
      RECT 12.575 2.935 12.865 3.145 ;
      RECT 12.59 1.66 12.85 2.935 ;
      RECT 12.59 3.145 12.85 3.17 ;
      RECT 12.64 0.22 12.8 0.76 ;
      RECT 12.64 3.35 12.8 4.82 ;
      RECT 13.085 2.095 13.375 2.305 ;
      RECT 13.085 2.515 13.375 2.725 ;
      RECT 13.15 0.5 13.31 2.095 ;
      RECT 13.15 2.725 13.31 3.61 ;
      RECT 13.595 1.185 13.885 1.395 ;
      RECT 13.595 1.685 13.885 1.895 ;
      RECT 13.66 0.5 13.82 1.185 ;
      RECT 13.66 1.395 13.82 1.685 ;
      RECT 13.66 1.895 13.82 3.61 ;
      RECT 14.105 2.095 14.395 2.305 ;
      RECT 14.17 0.5 14.33 2.095 ;
      RECT 14.68 0.5 14.84 4.82 ;
      RECT 15.125 1.685 15.415 1.895 ;
      RECT 15.14 1.66 15.4 1.685 ;
      RECT 15.14 1.895 15.4 1.92 ;
      RECT 15.14 2.91 15.4 3.17 ;
      RECT 15.19 1.92 15.35 2.91 ;
      RECT 15.635 2.515 15.925 2.725 ;
      RECT 15.7 2.725 15.86 3.61 ;
      RECT 16.21 0.22 16.37 3.61 ;
      RECT 16.655 2.935 16.945 3.145 ;
      RECT 16.67 1.66 16.93 2.935 ;
      RECT 16.67 3.145 16.93 3.17 ;
      RECT 16.72 0.22 16.88 0.76 ;
      RECT 16.72 3.35 16.88 4.82 ;
      RECT 17.165 2.095 17.455 2.305 ;
      RECT 17.165 2.515 17.455 2.725 ;
      RECT 17.23 0.5 17.39 2.095 ;
      RECT 17.23 2.725 17.39 3.61 ;
      RECT 17.675 1.185 17.965 1.395 ;
      RECT 17.675 1.685 17.965 1.895 ;
      RECT 17.74 0.5 17.9 1.185 ;
      RECT 17.74 1.395 17.9 1.685 ;
      RECT 17.74 1.895 17.9 3.61 ;
      RECT 18.185 2.095 18.475 2.305 ;
      RECT 18.25 0.5 18.41 2.095 ;
      RECT 18.76 0.5 18.92 4.82 ;
      RECT 19.205 1.685 19.495 1.895 ;
      RECT 19.22 1.66 19.48 1.685 ;
      RECT 19.22 1.895 19.48 1.92 ;
      RECT 19.22 2.91 19.48 3.17 ;
      RECT 19.27 1.92 19.43 2.91 ;
      RECT 19.715 2.515 20.005 2.725 ;
      RECT 19.78 2.725 19.94 3.61 ;
      RECT 20.29 0.22 20.45 3.61 ;
      RECT 20.735 2.935 21.025 3.145 ;
      RECT 20.75 1.66 21.01 2.935 ;
      RECT 20.75 3.145 21.01 3.17 ;
      RECT 20.8 0.22 20.96 0.76 ;
      RECT 20.8 3.35 20.96 4.82 ;
      RECT 21.245 2.095 21.535 2.305 ;
      RECT 21.245 2.515 21.535 2.725 ;
      RECT 21.31 0.5 21.47 2.095 ;
      RECT 21.31 2.725 21.47 3.61 ;
      RECT 21.755 1.185 22.045 1.395 ;
      RECT 21.755 1.685 22.045 1.895 ;
      RECT 21.82 0.5 21.98 1.185 ;
      RECT 21.82 1.395 21.98 1.685 ;
      RECT 21.82 1.895 21.98 3.61 ;
      RECT 22.265 2.095 22.555 2.305 ;
      RECT 22.33 0.5 22.49 2.095 ;
      RECT 22.84 0.5 23 4.82 ;
      RECT 23.285 1.685 23.575 1.895 ;
      RECT 23.3 1.66 23.56 1.685 ;
      RECT 23.3 1.895 23.56 1.92 ;
      RECT 23.3 2.91 23.56 3.17 ;
      RECT 23.35 1.92 23.51 2.91 ;
      RECT 23.795 2.515 24.085 2.725 ;
      RECT 23.86 2.725 24.02 3.61 ;
      RECT 24.37 0.22 24.53 3.61 ;
      RECT 24.815 2.935 25.105 3.145 ;
      RECT 24.83 1.66 25.09 2.935 ;
      RECT 24.83 3.145 25.09 3.17 ;
      RECT 24.88 0.22 25.04 0.76 ;
      RECT 24.88 3.35 25.04 4.82 ;
      RECT 25.325 2.095 25.615 2.305 ;
      RECT 25.325 2.515 25.615 2.725 ;
      RECT 25.39 0.5 25.55 2.095 ;
      RECT 25.39 2.725 25.55 3.61 ;
      RECT 25.835 1.185 26.125 1.395 ;
      RECT 25.835 1.685 26.125 1.895 ;
      RECT 25.9 0.5 26.06 1.185 ;
      RECT 25.9 1.395 26.06 1.685 ;
      RECT 25.9 1.895 26.06 3.61 ;
      RECT 26.345 2.095 26.635 2.305 ;
      RECT 26.41 0.5 26.57 2.095 ;
      RECT 26.92 0.5 27.08 4.82 ;
      RECT 27.365 1.685 27.655 1.895 ;
      RECT 27.38 1.66 27.64 1.685 ;
      RECT 27.38 1.895 27.64 1.92 ;
      RECT 27.38 2.91 27.64 3.17 ;
      RECT 27.43 1.92 27.59 2.91 ;
      RECT 27.875 2.515 28.165 2.725 ;
      RECT 27.94 2.725 28.1 3.61 ;
      RECT 28.45 0.22 28.61 3.61 ;
      RECT 28.895 2.935 29.185 3.145 ;
      RECT 28.91 1.66 29.17 2.935 ;
      RECT 28.91 3.145 29.17 3.17 ;
      RECT 28.96 0.22 29.12 0.76 ;
      RECT 28.96 3.35 29.12 4.82 ;
      RECT 29.405 2.095 29.695 2.305 ;
      RECT 29.405 2.515 29.695 2.725 ;
      RECT 29.47 0.5 29.63 2.095 ;
      RECT 29.47 2.725 29.63 3.61 ;
      RECT 29.915 1.185 30.205 1.395 ;
      RECT 29.915 1.685 30.205 1.895 ;
      RECT 29.98 0.5 30.14 1.185 ;
      RECT 29.98 1.395 30.14 1.685 ;
      RECT 29.98 1.895 30.14 3.61 ;
      RECT 30.425 2.095 30.715 2.305 ;
      RECT 30.49 0.5 30.65 2.095 ;
      RECT 31 0.5 31.16 4.82 ;
      RECT 31.445 1.685 31.735 1.895 ;
      RECT 31.46 1.66 31.72 1.685 ;
      RECT 31.46 1.895 31.72 1.92 ;
      RECT 31.46 2.91 31.72 3.17 ;
      RECT 31.51 1.92 31.67 2.91 ;
      RECT 31.955 2.515 32.245 2.725 ;
      RECT 32.02 2.725 32.18 3.61 ;
      RECT 32.53 0.22 32.69 3.61 ;
    LAYER Metal2 ;
      RECT 0.335 2.94 29.185 3.14 ;
      RECT 0.845 2.1 30.715 2.3 ;
      RECT 0.845 2.52 32.245 2.72 ;
      RECT 1.355 1.19 30.205 1.39 ;
      RECT 1.355 1.69 3.175 1.89 ;
      RECT 5.435 1.69 7.255 1.89 ;
      RECT 9.515 1.69 11.335 1.89 ;
      RECT 13.595 1.69 15.415 1.89 ;
      RECT 17.675 1.69 19.495 1.89 ;
      RECT 21.755 1.69 23.575 1.89 ;
      RECT 25.835 1.69 27.655 1.89 ;
      RECT 29.915 1.69 31.735 1.89 ;
  END
END ogris_st_inv_x8

END LIBRARY
