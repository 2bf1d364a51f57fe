VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x1 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 1.66 0.52 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 0.5 1.49 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.22 0.47 0.76 ;
      RECT 0.31 3.35 0.47 4.82 ;
      RECT 0.755 2.095 1.045 2.305 ;
      RECT 0.755 2.515 1.045 2.725 ;
      RECT 0.82 0.5 0.98 2.095 ;
      RECT 0.82 2.725 0.98 3.61 ;
      RECT 1.265 1.685 1.33 1.895 ;
      RECT 1.265 2.935 1.33 3.145 ;
      RECT 1.49 1.685 1.555 1.895 ;
      RECT 1.49 2.935 1.555 3.145 ;
      RECT 1.775 2.095 2.065 2.305 ;
      RECT 1.775 2.935 2.065 3.145 ;
      RECT 1.79 2.86 2.05 2.935 ;
      RECT 1.79 3.145 2.05 3.22 ;
      RECT 1.84 0.5 2 2.095 ;
      RECT 2.35 0.5 2.51 4.82 ;
      RECT 2.795 1.685 3.085 1.895 ;
      RECT 2.795 2.515 3.085 2.725 ;
      RECT 2.81 1.61 3.07 1.685 ;
      RECT 2.81 1.895 3.07 1.97 ;
      RECT 2.86 2.725 3.02 3.61 ;
      RECT 3.37 0.22 3.53 3.61 ;
    LAYER Metal2 ;
      RECT 0.755 2.1 2.065 2.3 ;
      RECT 0.755 2.52 3.085 2.72 ;
      RECT 1.265 1.69 3.085 1.89 ;
      RECT 1.265 2.94 2.065 3.14 ;
  END
END ogris_st_inv_x1

END LIBRARY
