VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_clkbuf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_clkbuf_x4 0 0 ;
  SIZE 13.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.84 1.66 12.1 3.18 ;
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
        RECT 0 4.82 13.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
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
      RECT 4.23 2.785 4.44 3.075 ;
      RECT 4.255 0.22 4.415 0.76 ;
      RECT 4.255 3.075 4.415 4.18 ;
      RECT 4.43 0.97 4.925 1.13 ;
      RECT 4.43 1.13 4.59 2.435 ;
      RECT 4.43 2.435 8.11 2.595 ;
      RECT 4.74 3.195 4.95 3.485 ;
      RECT 4.765 0.5 4.925 0.97 ;
      RECT 4.765 3.485 4.925 4.18 ;
      RECT 4.775 1.825 4.985 2.255 ;
      RECT 5.225 3.46 5.485 3.72 ;
      RECT 5.275 0.22 5.435 0.76 ;
      RECT 5.275 2.595 5.435 3.46 ;
      RECT 5.275 3.92 5.435 4.82 ;
      RECT 5.285 1.335 5.495 1.625 ;
      RECT 5.31 1.625 5.47 2.24 ;
      RECT 5.76 3.195 5.97 3.485 ;
      RECT 5.785 0.5 5.945 0.97 ;
      RECT 5.785 0.97 9.005 1.13 ;
      RECT 5.785 3.485 5.945 4.18 ;
      RECT 5.82 1.98 5.98 2.435 ;
      RECT 6.165 1.825 6.375 2.255 ;
      RECT 6.27 2.785 6.48 3.075 ;
      RECT 6.295 0.22 6.455 0.76 ;
      RECT 6.295 3.075 6.455 4.18 ;
      RECT 6.56 1.98 6.72 2.435 ;
      RECT 6.78 3.195 6.99 3.485 ;
      RECT 6.805 0.5 6.965 0.97 ;
      RECT 6.805 3.485 6.965 4.18 ;
      RECT 7.045 1.335 7.255 1.625 ;
      RECT 7.07 1.625 7.23 2.24 ;
      RECT 7.265 3.46 7.525 3.72 ;
      RECT 7.315 0.22 7.475 0.76 ;
      RECT 7.315 2.595 7.475 3.46 ;
      RECT 7.315 3.92 7.475 4.82 ;
      RECT 7.555 1.825 7.765 2.255 ;
      RECT 7.8 3.195 8.01 3.485 ;
      RECT 7.825 3.485 7.985 4.18 ;
      RECT 7.95 1.98 8.11 2.435 ;
      RECT 8.31 2.785 8.52 3.075 ;
      RECT 8.335 3.075 8.495 4.18 ;
      RECT 8.82 3.195 9.03 3.485 ;
      RECT 8.845 1.13 9.005 3.195 ;
      RECT 9.305 0.96 9.565 1.22 ;
      RECT 9.305 4.38 9.565 4.64 ;
      RECT 9.355 1.22 9.515 4.03 ;
      RECT 9.355 4.64 9.515 4.82 ;
      RECT 9.84 1.965 10.05 2.255 ;
      RECT 9.865 2.255 10.025 4.03 ;
      RECT 10.325 0.96 10.585 1.22 ;
      RECT 10.35 2.375 10.56 2.665 ;
      RECT 10.375 1.22 10.535 2.375 ;
      RECT 10.375 2.665 10.535 4.03 ;
      RECT 11.89 0.22 12.05 1.45 ;
      RECT 11.89 3.46 12.05 4.82 ;
      RECT 12.375 2.375 12.585 2.665 ;
      RECT 12.4 0.51 12.56 2.375 ;
      RECT 12.4 2.665 12.56 3.72 ;
      RECT 12.91 0.22 13.07 1.45 ;
      RECT 12.91 3.46 13.07 4.82 ;
    LAYER Metal2 ;
      RECT 0.375 1.38 7.295 1.58 ;
      RECT 0.62 2.42 3.97 2.62 ;
      RECT 1.13 2.83 8.56 3.03 ;
      RECT 4.7 3.24 9.07 3.44 ;
      RECT 4.735 2.01 10.09 2.21 ;
      RECT 10.31 2.42 12.625 2.62 ;
  END
END ogris_nstvb_clkbuf_x4

END LIBRARY
