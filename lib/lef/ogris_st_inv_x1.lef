VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x1 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.6 0.5 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.66 1.47 4.21 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 0.92 ;
      RECT 0.29 3.61 0.45 4.82 ;
      RECT 0.735 1.995 1.025 2.205 ;
      RECT 0.735 2.675 1.025 2.885 ;
      RECT 0.8 0.66 0.96 1.995 ;
      RECT 0.8 2.885 0.96 4.21 ;
      RECT 1.245 1.575 1.31 1.785 ;
      RECT 1.245 3.095 1.31 3.305 ;
      RECT 1.47 1.575 1.535 1.785 ;
      RECT 1.47 3.095 1.535 3.305 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.755 2.675 2.045 2.885 ;
      RECT 1.82 0.66 1.98 1.995 ;
      RECT 1.82 2.885 1.98 4.21 ;
      RECT 2.33 0.22 2.49 2.18 ;
      RECT 2.33 2.7 2.49 4.82 ;
      RECT 2.775 1.995 3.065 2.205 ;
      RECT 2.775 3.095 3.065 3.305 ;
      RECT 2.79 3.02 3.05 3.095 ;
      RECT 2.79 3.305 3.05 3.38 ;
      RECT 2.84 0.5 3 1.995 ;
      RECT 3.35 0.5 3.51 4.82 ;
      RECT 3.795 1.575 4.085 1.785 ;
      RECT 3.795 2.675 4.085 2.885 ;
      RECT 3.81 1.5 4.07 1.575 ;
      RECT 3.81 1.785 4.07 1.86 ;
      RECT 3.86 2.885 4.02 3.72 ;
      RECT 4.37 0.22 4.53 3.72 ;
    LAYER Metal2 ;
      RECT 0.735 2 3.065 2.2 ;
      RECT 0.735 2.68 4.085 2.88 ;
      RECT 1.245 1.58 4.085 1.78 ;
      RECT 1.245 3.1 3.065 3.3 ;
  END
END ogris_st_inv_x1

END LIBRARY
