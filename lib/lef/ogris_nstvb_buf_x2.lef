VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_buf_x2 0 0 ;
  SIZE 8.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 1.66 7.315 3.18 ;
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
        RECT 0 4.82 8.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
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
      RECT 2.19 2.785 2.4 3.075 ;
      RECT 2.215 0.22 2.375 0.76 ;
      RECT 2.215 3.075 2.375 4.18 ;
      RECT 2.4 0.97 2.885 1.13 ;
      RECT 2.4 1.13 2.56 2.435 ;
      RECT 2.4 2.435 3.95 2.595 ;
      RECT 2.7 3.195 2.91 3.485 ;
      RECT 2.725 0.5 2.885 0.97 ;
      RECT 2.725 3.485 2.885 4.18 ;
      RECT 2.745 1.825 2.955 2.255 ;
      RECT 3.185 3.46 3.445 3.72 ;
      RECT 3.235 0.22 3.395 0.76 ;
      RECT 3.235 2.595 3.395 3.46 ;
      RECT 3.235 3.92 3.395 4.82 ;
      RECT 3.255 1.335 3.465 1.625 ;
      RECT 3.28 1.625 3.44 2.24 ;
      RECT 3.72 3.195 3.93 3.485 ;
      RECT 3.745 0.5 3.905 0.97 ;
      RECT 3.745 0.97 4.925 1.13 ;
      RECT 3.745 3.485 3.905 4.18 ;
      RECT 3.79 1.98 3.95 2.435 ;
      RECT 4.135 1.825 4.345 2.255 ;
      RECT 4.23 2.785 4.44 3.075 ;
      RECT 4.255 0.22 4.415 0.76 ;
      RECT 4.255 3.075 4.415 4.18 ;
      RECT 4.74 3.195 4.95 3.485 ;
      RECT 4.765 1.13 4.925 3.195 ;
      RECT 5.225 0.96 5.485 1.22 ;
      RECT 5.225 4.38 5.485 4.64 ;
      RECT 5.25 2.375 5.46 2.665 ;
      RECT 5.275 1.22 5.435 2.375 ;
      RECT 5.275 2.665 5.435 4.03 ;
      RECT 5.275 4.64 5.435 4.82 ;
      RECT 5.76 1.965 5.97 2.255 ;
      RECT 5.785 2.255 5.945 4.03 ;
      RECT 7.105 0.22 7.265 1.45 ;
      RECT 7.105 3.43 7.265 4.82 ;
      RECT 7.59 2.375 7.8 2.665 ;
      RECT 7.615 0.51 7.775 2.375 ;
      RECT 7.615 2.665 7.775 4.37 ;
    LAYER Metal2 ;
      RECT 0.375 1.38 3.505 1.58 ;
      RECT 0.62 2.42 1.93 2.62 ;
      RECT 1.13 2.83 4.48 3.03 ;
      RECT 2.66 3.24 4.99 3.44 ;
      RECT 2.705 2.01 6.01 2.21 ;
      RECT 5.21 2.42 7.84 2.62 ;
  END
END ogris_nstvb_buf_x2

END LIBRARY
