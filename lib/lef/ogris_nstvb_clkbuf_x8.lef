VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_clkbuf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_clkbuf_x8 0 0 ;
  SIZE 23.04 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.45 1.66 20.71 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.5 1.46 3.72 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 23.04 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 23.04 0.22 ;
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
      RECT 0.175 0.22 0.335 0.76 ;
      RECT 0.66 2.375 0.87 2.665 ;
      RECT 0.685 0.5 0.845 2.375 ;
      RECT 0.685 2.665 0.845 4.18 ;
      RECT 1.145 3.46 1.195 3.72 ;
      RECT 1.17 2.785 1.195 3.075 ;
      RECT 1.195 3.92 1.355 4.82 ;
      RECT 1.68 2.375 1.89 2.665 ;
      RECT 1.705 0.5 1.865 2.375 ;
      RECT 1.705 2.665 1.865 4.18 ;
      RECT 2.215 0.22 2.375 0.76 ;
      RECT 2.7 2.375 2.91 2.665 ;
      RECT 2.725 0.5 2.885 2.375 ;
      RECT 2.725 2.665 2.885 4.18 ;
      RECT 3.185 3.46 3.445 3.72 ;
      RECT 3.21 2.785 3.42 3.075 ;
      RECT 3.235 0.5 3.395 2.785 ;
      RECT 3.235 3.075 3.395 3.46 ;
      RECT 3.235 3.92 3.395 4.82 ;
      RECT 3.72 2.375 3.93 2.665 ;
      RECT 3.745 0.5 3.905 2.375 ;
      RECT 3.745 2.665 3.905 4.18 ;
      RECT 4.255 0.22 4.415 0.76 ;
      RECT 4.74 2.375 4.95 2.665 ;
      RECT 4.765 0.5 4.925 2.375 ;
      RECT 4.765 2.665 4.925 4.18 ;
      RECT 5.225 3.46 5.485 3.72 ;
      RECT 5.25 2.785 5.46 3.075 ;
      RECT 5.275 0.5 5.435 2.785 ;
      RECT 5.275 3.075 5.435 3.46 ;
      RECT 5.275 3.92 5.435 4.82 ;
      RECT 5.76 2.375 5.97 2.665 ;
      RECT 5.785 0.5 5.945 2.375 ;
      RECT 5.785 2.665 5.945 4.18 ;
      RECT 6.295 0.22 6.455 0.76 ;
      RECT 6.78 2.375 6.99 2.665 ;
      RECT 6.805 0.5 6.965 2.375 ;
      RECT 6.805 2.665 6.965 4.18 ;
      RECT 7.265 3.46 7.525 3.72 ;
      RECT 7.29 2.785 7.5 3.075 ;
      RECT 7.315 0.5 7.475 2.785 ;
      RECT 7.315 3.075 7.475 3.46 ;
      RECT 7.315 3.92 7.475 4.82 ;
      RECT 7.8 2.375 8.01 2.665 ;
      RECT 7.825 0.5 7.985 2.375 ;
      RECT 7.825 2.665 7.985 4.18 ;
      RECT 8.19 0.97 10.025 1.13 ;
      RECT 8.19 1.13 8.35 2.435 ;
      RECT 8.19 2.435 15.39 2.595 ;
      RECT 8.31 2.785 8.52 3.075 ;
      RECT 8.335 0.22 8.495 0.76 ;
      RECT 8.335 3.075 8.495 4.18 ;
      RECT 8.535 1.825 8.745 2.255 ;
      RECT 8.82 3.195 9.03 3.485 ;
      RECT 8.845 0.5 9.005 0.97 ;
      RECT 8.845 3.485 9.005 4.18 ;
      RECT 9.045 1.335 9.255 1.625 ;
      RECT 9.07 1.625 9.23 2.24 ;
      RECT 9.305 3.46 9.565 3.72 ;
      RECT 9.355 0.22 9.515 0.76 ;
      RECT 9.355 2.595 9.515 3.46 ;
      RECT 9.355 3.92 9.515 4.82 ;
      RECT 9.58 1.98 9.74 2.435 ;
      RECT 9.84 3.195 10.05 3.485 ;
      RECT 9.865 0.5 10.025 0.97 ;
      RECT 9.865 3.485 10.025 4.18 ;
      RECT 9.925 1.825 10.135 2.255 ;
      RECT 10.32 1.98 10.48 2.435 ;
      RECT 10.35 2.785 10.56 3.075 ;
      RECT 10.375 0.22 10.535 0.76 ;
      RECT 10.375 3.075 10.535 4.18 ;
      RECT 10.805 1.335 11.015 1.625 ;
      RECT 10.83 1.625 10.99 2.24 ;
      RECT 10.86 3.195 11.07 3.485 ;
      RECT 10.885 0.5 11.045 0.97 ;
      RECT 10.885 0.97 16.145 1.13 ;
      RECT 10.885 3.485 11.045 4.18 ;
      RECT 11.315 1.825 11.525 2.255 ;
      RECT 11.345 3.46 11.605 3.72 ;
      RECT 11.395 0.22 11.555 0.76 ;
      RECT 11.395 2.595 11.555 3.46 ;
      RECT 11.395 3.92 11.555 4.82 ;
      RECT 11.71 1.98 11.87 2.435 ;
      RECT 11.88 3.195 12.09 3.485 ;
      RECT 11.905 0.5 12.065 0.97 ;
      RECT 11.905 3.485 12.065 4.18 ;
      RECT 12.055 1.825 12.265 2.255 ;
      RECT 12.39 2.785 12.6 3.075 ;
      RECT 12.415 0.22 12.575 0.76 ;
      RECT 12.415 3.075 12.575 4.18 ;
      RECT 12.565 1.335 12.775 1.625 ;
      RECT 12.59 1.625 12.75 2.24 ;
      RECT 12.9 3.195 13.11 3.485 ;
      RECT 12.925 0.5 13.085 0.97 ;
      RECT 12.925 3.485 13.085 4.18 ;
      RECT 13.1 1.98 13.26 2.435 ;
      RECT 13.385 3.46 13.645 3.72 ;
      RECT 13.435 0.22 13.595 0.76 ;
      RECT 13.435 2.595 13.595 3.46 ;
      RECT 13.435 3.92 13.595 4.82 ;
      RECT 13.445 1.825 13.655 2.255 ;
      RECT 13.84 1.98 14 2.435 ;
      RECT 13.92 3.195 14.13 3.485 ;
      RECT 13.945 0.5 14.105 0.97 ;
      RECT 13.945 3.485 14.105 4.18 ;
      RECT 14.325 1.335 14.535 1.625 ;
      RECT 14.35 1.625 14.51 2.24 ;
      RECT 14.43 2.785 14.64 3.075 ;
      RECT 14.455 0.22 14.615 0.76 ;
      RECT 14.455 3.075 14.615 4.18 ;
      RECT 14.835 1.825 15.045 2.255 ;
      RECT 14.94 3.195 15.15 3.485 ;
      RECT 14.965 3.485 15.125 4.18 ;
      RECT 15.23 1.98 15.39 2.435 ;
      RECT 15.475 3.92 15.635 4.82 ;
      RECT 15.96 3.195 16.17 3.485 ;
      RECT 15.985 1.13 16.145 3.195 ;
      RECT 15.985 3.485 16.145 4.18 ;
      RECT 16.47 2.785 16.68 3.075 ;
      RECT 16.495 3.075 16.655 4.18 ;
      RECT 16.955 0.96 17.215 1.22 ;
      RECT 16.955 4.38 17.215 4.64 ;
      RECT 17.005 1.22 17.165 4.03 ;
      RECT 17.005 4.64 17.165 4.82 ;
      RECT 17.49 1.965 17.7 2.255 ;
      RECT 17.515 2.255 17.675 4.03 ;
      RECT 17.975 0.96 18.235 1.22 ;
      RECT 18.025 1.22 18.185 4.03 ;
      RECT 18.51 1.965 18.72 2.255 ;
      RECT 18.535 2.255 18.695 4.03 ;
      RECT 18.995 0.96 19.255 1.22 ;
      RECT 19.02 2.375 19.23 2.665 ;
      RECT 19.045 1.22 19.205 2.375 ;
      RECT 19.045 2.665 19.205 4.03 ;
      RECT 20.5 0.22 20.66 1.45 ;
      RECT 20.5 3.46 20.66 4.82 ;
      RECT 21.01 0.51 21.17 2.54 ;
      RECT 21.01 2.54 22.215 2.665 ;
      RECT 21.01 2.665 22.19 2.7 ;
      RECT 21.01 2.7 21.17 3.72 ;
      RECT 21.52 0.22 21.68 1.45 ;
      RECT 21.52 3.46 21.68 4.82 ;
      RECT 22.005 2.375 22.215 2.54 ;
      RECT 22.03 0.51 22.19 2.375 ;
      RECT 22.03 2.7 22.19 3.72 ;
      RECT 22.54 0.22 22.7 1.45 ;
      RECT 22.54 3.46 22.7 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.38 14.575 1.58 ;
      RECT 0.62 2.42 8.05 2.62 ;
      RECT 1.13 2.83 16.72 3.03 ;
      RECT 8.495 2.01 18.76 2.21 ;
      RECT 8.78 3.24 16.21 3.44 ;
      RECT 18.98 2.42 22.255 2.62 ;
  END
END ogris_nstvb_clkbuf_x8

END LIBRARY
