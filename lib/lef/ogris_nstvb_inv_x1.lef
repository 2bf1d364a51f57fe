VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_nstvb_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_nstvb_inv_x1 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.765 0.96 4.925 4.03 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.5 1.46 3.72 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 6.24 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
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
      RECT 0.685 0.5 0.845 4.18 ;
      RECT 1.145 3.46 1.195 3.72 ;
      RECT 1.17 2.785 1.195 3.075 ;
      RECT 1.195 3.92 1.355 4.82 ;
      RECT 1.68 2.785 1.89 3.075 ;
      RECT 1.705 0.5 1.865 0.97 ;
      RECT 1.705 0.97 2.32 1.13 ;
      RECT 1.705 3.075 1.865 4.18 ;
      RECT 2.16 1.13 2.32 2.435 ;
      RECT 2.16 2.435 3.71 2.595 ;
      RECT 2.19 3.195 2.4 3.485 ;
      RECT 2.215 0.22 2.375 0.76 ;
      RECT 2.215 3.485 2.375 4.18 ;
      RECT 2.505 1.825 2.715 2.255 ;
      RECT 2.675 3.46 2.935 3.72 ;
      RECT 2.725 2.595 2.885 3.46 ;
      RECT 2.725 3.92 2.885 4.82 ;
      RECT 3.015 1.335 3.225 1.625 ;
      RECT 3.04 1.625 3.2 2.24 ;
      RECT 3.55 1.98 3.71 2.435 ;
      RECT 3.895 1.825 4.105 2.255 ;
      RECT 4.715 0.96 4.765 1.22 ;
      RECT 4.715 4.38 4.975 4.64 ;
      RECT 4.765 4.64 4.925 4.82 ;
      RECT 4.925 0.96 4.975 1.22 ;
      RECT 5.25 1.965 5.46 2.255 ;
      RECT 5.275 0.22 5.435 0.76 ;
      RECT 5.275 2.255 5.435 4.03 ;
      RECT 5.76 3.195 5.97 3.485 ;
      RECT 5.785 0.5 5.945 3.195 ;
    LAYER Metal2 ;
      RECT 0.375 1.38 3.265 1.58 ;
      RECT 1.13 2.83 1.93 3.03 ;
      RECT 2.15 3.24 6.01 3.44 ;
      RECT 2.465 2.01 5.5 2.21 ;
  END
END ogris_nstvb_inv_x1

END LIBRARY
