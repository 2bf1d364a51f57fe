VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_inv_x4 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.6 0.55 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.55 1.01 4.47 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.22 0.5 1.15 ;
      RECT 0.34 3.53 0.5 4.82 ;
      RECT 1.01 2.36 2.03 2.52 ;
      RECT 1.36 0.22 1.52 2.18 ;
      RECT 1.36 2.7 1.52 4.82 ;
      RECT 1.87 0.55 2.03 2.36 ;
      RECT 1.87 2.52 2.03 4.47 ;
      RECT 2.38 0.22 2.54 2.18 ;
      RECT 2.38 2.7 2.54 4.82 ;
  END
END ogris_cmos_inv_x4

END LIBRARY
