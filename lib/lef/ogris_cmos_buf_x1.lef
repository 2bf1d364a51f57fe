VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_buf_x1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 1.66 0.565 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 0.55 2.045 4.37 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.22 0.515 1.15 ;
      RECT 0.355 3.43 0.515 4.82 ;
      RECT 0.865 0.55 1.025 2.12 ;
      RECT 0.865 2.12 1.585 2.28 ;
      RECT 0.865 2.28 1.025 4.37 ;
      RECT 1.325 1.66 1.585 2.12 ;
      RECT 1.325 2.28 1.585 3.18 ;
      RECT 1.375 0.22 1.535 1.15 ;
      RECT 1.375 3.43 1.535 4.82 ;
  END
END ogris_cmos_buf_x1

END LIBRARY
