VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x2 0 0 ;
  SIZE 5.76 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.66 0.5 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.5 1.47 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 5.76 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 0.76 ;
      RECT 0.29 3.35 0.45 4.82 ;
      RECT 0.735 2.095 1.025 2.305 ;
      RECT 0.735 2.515 1.025 2.725 ;
      RECT 0.8 0.5 0.96 2.095 ;
      RECT 0.8 2.725 0.96 3.61 ;
      RECT 1.245 1.685 1.31 1.895 ;
      RECT 1.245 2.935 1.31 3.145 ;
      RECT 1.47 1.685 1.535 1.895 ;
      RECT 1.47 2.935 1.535 3.145 ;
      RECT 1.755 2.095 2.045 2.305 ;
      RECT 1.755 2.515 2.045 2.725 ;
      RECT 1.82 0.5 1.98 2.095 ;
      RECT 1.82 2.725 1.98 3.61 ;
      RECT 2.33 0.22 2.49 0.76 ;
      RECT 2.33 3.35 2.49 4.82 ;
      RECT 2.775 2.095 3.065 2.305 ;
      RECT 2.775 2.935 3.065 3.145 ;
      RECT 2.79 2.86 3.05 2.935 ;
      RECT 2.79 3.145 3.05 3.22 ;
      RECT 2.84 0.5 3 2.095 ;
      RECT 3.35 0.5 3.51 4.82 ;
      RECT 3.795 2.095 4.085 2.305 ;
      RECT 3.86 0.5 4.02 2.095 ;
      RECT 4.305 1.685 4.595 1.895 ;
      RECT 4.305 2.515 4.595 2.725 ;
      RECT 4.32 1.61 4.58 1.685 ;
      RECT 4.32 1.895 4.58 1.97 ;
      RECT 4.37 2.725 4.53 3.61 ;
      RECT 4.88 0.22 5.04 3.61 ;
      RECT 5.325 2.515 5.615 2.725 ;
      RECT 5.39 2.725 5.55 3.61 ;
    LAYER Metal2 ;
      RECT 0.735 2.1 4.085 2.3 ;
      RECT 0.735 2.52 5.615 2.72 ;
      RECT 1.245 1.69 4.595 1.89 ;
      RECT 1.245 2.94 3.065 3.14 ;
  END
END ogris_st_inv_x2

END LIBRARY
