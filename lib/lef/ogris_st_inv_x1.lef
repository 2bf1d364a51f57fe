VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.66 0.505 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 0.5 1.475 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.295 0.22 0.455 0.76 ;
      RECT 0.295 3.35 0.455 4.82 ;
      RECT 0.74 2.095 1.03 2.305 ;
      RECT 0.74 2.515 1.03 2.725 ;
      RECT 0.805 0.5 0.965 2.095 ;
      RECT 0.805 2.725 0.965 3.61 ;
      RECT 1.25 1.685 1.315 1.895 ;
      RECT 1.475 1.685 1.54 1.895 ;
      RECT 1.76 2.095 2.05 2.305 ;
      RECT 1.825 0.5 1.985 2.095 ;
      RECT 2.335 0.5 2.495 4.82 ;
      RECT 2.78 1.685 3.07 1.895 ;
      RECT 2.795 1.66 3.055 1.685 ;
      RECT 2.795 1.895 3.055 1.92 ;
      RECT 2.795 2.91 3.055 3.17 ;
      RECT 2.845 1.92 3.005 2.91 ;
      RECT 3.29 2.515 3.58 2.725 ;
      RECT 3.355 2.725 3.515 3.61 ;
      RECT 3.865 0.22 4.025 3.61 ;
    LAYER Metal2 ;
      RECT 0.74 2.1 2.05 2.3 ;
      RECT 0.74 2.52 3.58 2.72 ;
      RECT 1.25 1.69 3.07 1.89 ;
  END
END ogris_st_inv_x1

END LIBRARY
