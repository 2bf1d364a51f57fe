VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_inv_x8 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 1.6 0.52 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 0.55 0.98 4.47 ;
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
      RECT 0.31 0.22 0.47 1.15 ;
      RECT 0.31 3.53 0.47 4.82 ;
      RECT 0.98 2.36 4.04 2.52 ;
      RECT 1.33 0.22 1.49 2.18 ;
      RECT 1.33 2.7 1.49 4.82 ;
      RECT 1.84 0.55 2 2.36 ;
      RECT 1.84 2.52 2 4.47 ;
      RECT 2.35 0.22 2.51 2.18 ;
      RECT 2.35 2.7 2.51 4.82 ;
      RECT 2.86 0.55 3.02 2.36 ;
      RECT 2.86 2.52 3.02 4.47 ;
      RECT 3.37 0.22 3.53 2.18 ;
      RECT 3.37 2.7 3.53 4.82 ;
      RECT 3.88 0.55 4.04 2.36 ;
      RECT 3.88 2.52 4.04 4.47 ;
      RECT 4.39 0.22 4.55 2.18 ;
      RECT 4.39 2.7 4.55 4.82 ;
  END
END ogris_cmos_inv_x8

END LIBRARY
