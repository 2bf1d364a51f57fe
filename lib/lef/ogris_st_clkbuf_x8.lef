VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_clkbuf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_clkbuf_x8 0 0 ;
  SIZE 28.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.66 0.505 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.985 0.55 10.145 4.37 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 28.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.295 0.22 0.455 1.1 ;
      RECT 0.295 3.43 0.455 4.82 ;
      RECT 0.805 0.5 0.965 2.54 ;
      RECT 0.805 2.54 1.985 2.7 ;
      RECT 0.805 2.7 0.965 4.37 ;
      RECT 1.315 0.22 1.475 1.1 ;
      RECT 1.315 3.43 1.475 4.82 ;
      RECT 1.825 0.5 1.985 2.12 ;
      RECT 1.825 2.12 3.055 2.28 ;
      RECT 1.825 2.28 1.985 2.54 ;
      RECT 1.825 2.7 1.985 4.37 ;
      RECT 2.335 0.22 2.495 1.1 ;
      RECT 2.335 3.43 2.495 4.82 ;
      RECT 2.795 1.66 3.055 2.12 ;
      RECT 2.795 2.28 3.055 3.18 ;
      RECT 2.845 0.22 3.005 1.15 ;
      RECT 2.845 3.43 3.005 4.82 ;
      RECT 3.29 2.095 3.58 2.305 ;
      RECT 3.29 2.515 3.58 2.725 ;
      RECT 3.355 0.55 3.515 2.095 ;
      RECT 3.355 2.725 3.515 4.37 ;
      RECT 3.8 1.685 4.09 1.895 ;
      RECT 3.865 0.55 4.025 1.685 ;
      RECT 3.865 1.895 4.025 4.37 ;
      RECT 4.31 2.095 4.6 2.305 ;
      RECT 4.31 2.515 4.6 2.725 ;
      RECT 4.375 0.55 4.535 2.095 ;
      RECT 4.375 2.725 4.535 4.37 ;
      RECT 4.885 0.22 5.045 1.15 ;
      RECT 4.885 3.43 5.045 4.82 ;
      RECT 5.33 2.095 5.62 2.305 ;
      RECT 5.33 2.515 5.62 2.725 ;
      RECT 5.395 0.55 5.555 2.095 ;
      RECT 5.395 2.725 5.555 4.37 ;
      RECT 5.84 1.685 6.13 1.895 ;
      RECT 5.905 0.55 6.065 1.685 ;
      RECT 5.905 1.895 6.065 4.37 ;
      RECT 6.35 2.095 6.64 2.305 ;
      RECT 6.35 2.515 6.64 2.725 ;
      RECT 6.415 0.55 6.575 2.095 ;
      RECT 6.415 2.725 6.575 4.37 ;
      RECT 6.925 0.22 7.085 1.15 ;
      RECT 6.925 3.43 7.085 4.82 ;
      RECT 7.37 2.095 7.66 2.305 ;
      RECT 7.37 2.515 7.66 2.725 ;
      RECT 7.435 0.55 7.595 2.095 ;
      RECT 7.435 2.725 7.595 4.37 ;
      RECT 7.88 1.685 8.17 1.895 ;
      RECT 7.945 0.55 8.105 1.685 ;
      RECT 7.945 1.895 8.105 4.37 ;
      RECT 8.39 2.095 8.68 2.305 ;
      RECT 8.39 2.515 8.68 2.725 ;
      RECT 8.455 0.55 8.615 2.095 ;
      RECT 8.455 2.725 8.615 4.37 ;
      RECT 8.965 0.22 9.125 1.15 ;
      RECT 8.965 3.43 9.125 4.82 ;
      RECT 9.41 2.095 9.7 2.305 ;
      RECT 9.41 2.515 9.7 2.725 ;
      RECT 9.475 0.55 9.635 2.095 ;
      RECT 9.475 2.725 9.635 4.37 ;
      RECT 9.92 1.685 9.985 1.895 ;
      RECT 10.145 1.685 10.21 1.895 ;
      RECT 10.43 2.095 10.72 2.305 ;
      RECT 10.43 2.515 10.72 2.725 ;
      RECT 10.495 0.55 10.655 2.095 ;
      RECT 10.495 2.725 10.655 4.37 ;
      RECT 11.005 0.22 11.165 1.15 ;
      RECT 11.005 3.43 11.165 4.82 ;
      RECT 11.45 2.095 11.74 2.305 ;
      RECT 11.45 2.515 11.74 2.725 ;
      RECT 11.515 0.55 11.675 2.095 ;
      RECT 11.515 2.725 11.675 4.37 ;
      RECT 11.96 1.685 12.25 1.895 ;
      RECT 12.025 0.55 12.185 1.685 ;
      RECT 12.025 1.895 12.185 4.37 ;
      RECT 12.47 2.095 12.76 2.305 ;
      RECT 12.47 2.515 12.76 2.725 ;
      RECT 12.535 0.55 12.695 2.095 ;
      RECT 12.535 2.725 12.695 4.37 ;
      RECT 13.045 0.22 13.205 1.15 ;
      RECT 13.045 3.43 13.205 4.82 ;
      RECT 13.49 2.095 13.78 2.305 ;
      RECT 13.49 2.515 13.78 2.725 ;
      RECT 13.555 0.55 13.715 2.095 ;
      RECT 13.555 2.725 13.715 4.37 ;
      RECT 14 1.685 14.29 1.895 ;
      RECT 14.065 0.55 14.225 1.685 ;
      RECT 14.065 1.895 14.225 4.37 ;
      RECT 14.51 2.095 14.8 2.305 ;
      RECT 14.51 2.515 14.8 2.725 ;
      RECT 14.575 0.55 14.735 2.095 ;
      RECT 14.575 2.725 14.735 4.37 ;
      RECT 15.085 0.22 15.245 1.15 ;
      RECT 15.085 3.43 15.245 4.82 ;
      RECT 15.53 2.095 15.82 2.305 ;
      RECT 15.53 2.515 15.82 2.725 ;
      RECT 15.595 0.55 15.755 2.095 ;
      RECT 15.595 2.725 15.755 4.37 ;
      RECT 16.04 1.685 16.33 1.895 ;
      RECT 16.105 0.55 16.265 1.685 ;
      RECT 16.105 1.895 16.265 4.37 ;
      RECT 16.55 2.095 16.84 2.305 ;
      RECT 16.55 2.515 16.84 2.725 ;
      RECT 16.615 0.55 16.775 2.095 ;
      RECT 16.615 2.725 16.775 4.37 ;
      RECT 17.125 0.22 17.285 1.15 ;
      RECT 17.125 3.43 17.285 4.82 ;
      RECT 17.57 2.095 17.86 2.305 ;
      RECT 17.57 2.515 17.86 2.725 ;
      RECT 17.635 0.55 17.795 2.095 ;
      RECT 17.635 2.725 17.795 4.37 ;
      RECT 18.08 1.685 18.37 1.895 ;
      RECT 18.08 2.945 18.37 3.155 ;
      RECT 18.145 0.55 18.305 1.685 ;
      RECT 18.145 1.895 18.305 2.945 ;
      RECT 18.145 3.155 18.305 4.37 ;
      RECT 18.59 2.095 18.88 2.305 ;
      RECT 18.59 2.515 18.88 2.725 ;
      RECT 18.655 0.55 18.815 2.095 ;
      RECT 18.655 2.725 18.815 4.37 ;
      RECT 19.165 0.22 19.325 1.15 ;
      RECT 19.165 3.43 19.325 4.82 ;
      RECT 19.61 2.095 19.9 2.305 ;
      RECT 19.61 2.945 19.9 3.155 ;
      RECT 19.625 2.87 19.885 2.945 ;
      RECT 19.625 3.155 19.885 3.23 ;
      RECT 19.675 0.5 19.835 2.095 ;
      RECT 20.185 0.5 20.345 4.82 ;
      RECT 20.63 2.095 20.92 2.305 ;
      RECT 20.695 0.5 20.855 2.095 ;
      RECT 21.205 0.5 21.365 4.82 ;
      RECT 21.65 2.095 21.94 2.305 ;
      RECT 21.715 0.5 21.875 2.095 ;
      RECT 22.225 0.5 22.385 4.82 ;
      RECT 22.67 2.095 22.96 2.305 ;
      RECT 22.735 0.5 22.895 2.095 ;
      RECT 23.245 0.5 23.405 4.82 ;
      RECT 23.69 2.095 23.98 2.305 ;
      RECT 23.755 0.5 23.915 2.095 ;
      RECT 24.2 1.685 24.49 1.895 ;
      RECT 24.2 2.515 24.49 2.725 ;
      RECT 24.215 1.61 24.475 1.685 ;
      RECT 24.215 1.895 24.475 1.97 ;
      RECT 24.265 2.725 24.425 3.62 ;
      RECT 24.775 0.22 24.935 3.62 ;
      RECT 25.22 2.515 25.51 2.725 ;
      RECT 25.285 2.725 25.445 3.62 ;
      RECT 25.795 0.22 25.955 3.62 ;
      RECT 26.24 2.515 26.53 2.725 ;
      RECT 26.305 2.725 26.465 3.62 ;
      RECT 26.815 0.22 26.975 3.62 ;
      RECT 27.26 2.515 27.55 2.725 ;
      RECT 27.325 2.725 27.485 3.62 ;
      RECT 27.835 0.22 27.995 3.62 ;
      RECT 28.28 2.515 28.57 2.725 ;
      RECT 28.345 2.725 28.505 3.62 ;
    LAYER Metal2 ;
      RECT 3.29 2.1 23.98 2.3 ;
      RECT 3.29 2.52 28.57 2.72 ;
      RECT 3.8 1.69 24.49 1.89 ;
      RECT 18.08 2.95 19.9 3.15 ;
  END
END ogris_st_clkbuf_x8

END LIBRARY
