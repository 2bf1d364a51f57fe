VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_clkbuf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_clkbuf_x8 0 0 ;
  SIZE 24.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.6 0.625 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.065 0.66 8.225 4.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 24.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.415 0.22 0.575 1.1 ;
      RECT 0.415 3.53 0.575 4.82 ;
      RECT 0.925 0.5 1.085 2.36 ;
      RECT 0.925 2.36 2.105 2.52 ;
      RECT 0.925 2.52 1.085 4.47 ;
      RECT 1.435 0.22 1.595 2.18 ;
      RECT 1.435 2.7 1.595 4.82 ;
      RECT 1.945 0.5 2.105 1.94 ;
      RECT 1.945 1.94 3.175 2.1 ;
      RECT 1.945 2.1 2.105 2.36 ;
      RECT 1.945 2.52 2.105 4.47 ;
      RECT 2.455 0.22 2.615 1.1 ;
      RECT 2.455 2.7 2.615 4.82 ;
      RECT 2.915 1.6 3.175 1.94 ;
      RECT 2.915 2.1 3.175 3.28 ;
      RECT 2.965 0.22 3.125 0.92 ;
      RECT 2.965 3.61 3.125 4.82 ;
      RECT 3.41 1.995 3.7 2.205 ;
      RECT 3.41 2.675 3.7 2.885 ;
      RECT 3.475 0.66 3.635 1.995 ;
      RECT 3.475 2.885 3.635 4.21 ;
      RECT 3.92 1.575 4.21 1.785 ;
      RECT 3.985 0.66 4.145 1.575 ;
      RECT 3.985 1.785 4.145 4.21 ;
      RECT 4.43 1.995 4.72 2.205 ;
      RECT 4.43 2.675 4.72 2.885 ;
      RECT 4.495 0.66 4.655 1.995 ;
      RECT 4.495 2.885 4.655 4.21 ;
      RECT 4.96 0.22 5.165 0.92 ;
      RECT 4.96 0.92 5.12 2.18 ;
      RECT 4.96 2.7 5.12 3.61 ;
      RECT 4.96 3.61 5.165 4.82 ;
      RECT 5.45 1.995 5.74 2.205 ;
      RECT 5.45 2.675 5.74 2.885 ;
      RECT 5.515 0.66 5.675 1.995 ;
      RECT 5.515 2.885 5.675 4.21 ;
      RECT 5.96 1.575 6.25 1.785 ;
      RECT 6.025 0.66 6.185 1.575 ;
      RECT 6.025 1.785 6.185 4.21 ;
      RECT 6.47 1.995 6.76 2.205 ;
      RECT 6.47 2.675 6.76 2.885 ;
      RECT 6.535 0.66 6.695 1.995 ;
      RECT 6.535 2.885 6.695 4.21 ;
      RECT 7.045 0.22 7.205 2.18 ;
      RECT 7.045 2.7 7.205 4.82 ;
      RECT 7.49 1.995 7.78 2.205 ;
      RECT 7.49 2.675 7.78 2.885 ;
      RECT 7.555 0.66 7.715 1.995 ;
      RECT 7.555 2.885 7.715 4.21 ;
      RECT 8 1.575 8.065 1.785 ;
      RECT 8.225 1.575 8.29 1.785 ;
      RECT 8.51 1.995 8.8 2.205 ;
      RECT 8.51 2.675 8.8 2.885 ;
      RECT 8.575 0.66 8.735 1.995 ;
      RECT 8.575 2.885 8.735 4.21 ;
      RECT 9.085 0.22 9.245 2.18 ;
      RECT 9.085 2.7 9.245 4.82 ;
      RECT 9.53 1.995 9.82 2.205 ;
      RECT 9.53 2.675 9.82 2.885 ;
      RECT 9.595 0.66 9.755 1.995 ;
      RECT 9.595 2.885 9.755 4.21 ;
      RECT 10.04 1.575 10.33 1.785 ;
      RECT 10.105 0.66 10.265 1.575 ;
      RECT 10.105 1.785 10.265 4.21 ;
      RECT 10.55 1.995 10.84 2.205 ;
      RECT 10.55 2.675 10.84 2.885 ;
      RECT 10.615 0.66 10.775 1.995 ;
      RECT 10.615 2.885 10.775 4.21 ;
      RECT 11.125 0.22 11.285 2.18 ;
      RECT 11.125 2.7 11.285 4.82 ;
      RECT 11.57 1.995 11.86 2.205 ;
      RECT 11.57 2.675 11.86 2.885 ;
      RECT 11.635 0.66 11.795 1.995 ;
      RECT 11.635 2.885 11.795 4.21 ;
      RECT 12.08 1.575 12.37 1.785 ;
      RECT 12.145 0.66 12.305 1.575 ;
      RECT 12.145 1.785 12.305 4.21 ;
      RECT 12.59 1.995 12.88 2.205 ;
      RECT 12.59 2.675 12.88 2.885 ;
      RECT 12.655 0.66 12.815 1.995 ;
      RECT 12.655 2.885 12.815 4.21 ;
      RECT 13.12 0.22 13.325 0.92 ;
      RECT 13.12 0.92 13.28 2.18 ;
      RECT 13.12 2.7 13.28 3.61 ;
      RECT 13.12 3.61 13.325 4.82 ;
      RECT 13.61 1.995 13.9 2.205 ;
      RECT 13.61 2.675 13.9 2.885 ;
      RECT 13.675 0.66 13.835 1.995 ;
      RECT 13.675 2.885 13.835 4.21 ;
      RECT 14.12 1.575 14.41 1.785 ;
      RECT 14.185 0.66 14.345 1.575 ;
      RECT 14.185 1.785 14.345 4.21 ;
      RECT 14.63 1.995 14.92 2.205 ;
      RECT 14.63 2.675 14.92 2.885 ;
      RECT 14.695 0.66 14.855 1.995 ;
      RECT 14.695 2.885 14.855 4.21 ;
      RECT 15.205 0.22 15.365 2.18 ;
      RECT 15.205 2.7 15.365 4.82 ;
      RECT 15.65 1.995 15.94 2.205 ;
      RECT 15.65 2.675 15.94 2.885 ;
      RECT 15.715 0.66 15.875 1.995 ;
      RECT 15.715 2.885 15.875 4.21 ;
      RECT 16.16 1.575 16.45 1.785 ;
      RECT 16.225 0.66 16.385 1.575 ;
      RECT 16.225 1.785 16.385 4.21 ;
      RECT 16.67 1.995 16.96 2.205 ;
      RECT 16.67 2.675 16.96 2.885 ;
      RECT 16.735 0.66 16.895 1.995 ;
      RECT 16.735 2.885 16.895 4.21 ;
      RECT 17.245 0.22 17.405 2.18 ;
      RECT 17.245 2.7 17.405 4.82 ;
      RECT 17.69 1.995 17.98 2.205 ;
      RECT 17.69 2.675 17.98 2.885 ;
      RECT 17.755 0.66 17.915 1.995 ;
      RECT 17.755 2.885 17.915 4.21 ;
      RECT 18.2 1.575 18.49 1.785 ;
      RECT 18.2 3.095 18.49 3.305 ;
      RECT 18.265 0.66 18.425 1.575 ;
      RECT 18.265 1.785 18.425 3.095 ;
      RECT 18.265 3.305 18.425 4.21 ;
      RECT 18.71 1.995 19 2.205 ;
      RECT 18.71 2.675 19 2.885 ;
      RECT 18.775 0.66 18.935 1.995 ;
      RECT 18.775 2.885 18.935 4.21 ;
      RECT 19.285 0.22 19.445 2.18 ;
      RECT 19.285 2.7 19.445 4.82 ;
      RECT 19.73 1.995 20.02 2.205 ;
      RECT 19.73 3.095 20.02 3.305 ;
      RECT 19.745 3.02 20.005 3.095 ;
      RECT 19.745 3.305 20.005 3.38 ;
      RECT 19.795 0.5 19.955 1.995 ;
      RECT 20.305 0.5 20.465 4.82 ;
      RECT 20.75 1.995 21.04 2.205 ;
      RECT 20.8 2.7 20.96 4.82 ;
      RECT 20.815 0.5 20.975 1.995 ;
      RECT 21.28 2.7 21.485 4.82 ;
      RECT 21.325 0.5 21.485 2.7 ;
      RECT 21.76 2.7 21.92 4.82 ;
      RECT 21.77 1.995 22.06 2.205 ;
      RECT 21.835 0.5 21.995 1.995 ;
      RECT 22.28 1.575 22.57 1.785 ;
      RECT 22.28 2.675 22.57 2.885 ;
      RECT 22.295 1.5 22.555 1.575 ;
      RECT 22.295 1.785 22.555 1.86 ;
      RECT 22.345 2.885 22.505 3.72 ;
      RECT 22.855 0.22 23.015 3.72 ;
      RECT 23.2 0.22 23.36 2.18 ;
      RECT 23.3 2.675 23.59 2.885 ;
      RECT 23.365 2.885 23.525 3.72 ;
      RECT 23.875 0.22 24.035 3.72 ;
      RECT 24.32 2.675 24.61 2.885 ;
      RECT 24.385 0.22 24.545 2.18 ;
      RECT 24.385 2.885 24.545 3.72 ;
    LAYER Metal2 ;
      RECT 3.41 2 22.06 2.2 ;
      RECT 3.41 2.68 24.61 2.88 ;
      RECT 3.92 1.58 22.57 1.78 ;
      RECT 18.2 3.1 20.02 3.3 ;
  END
END ogris_st_clkbuf_x8

END LIBRARY
