VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_buf_x4 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.6 0.505 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.335 0.55 2.495 4.47 ;
    END
  END X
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
      RECT 0.295 0.22 0.455 1.15 ;
      RECT 0.295 3.53 0.455 4.82 ;
      RECT 0.805 0.55 0.965 1.94 ;
      RECT 0.805 1.94 2.035 2.1 ;
      RECT 0.805 2.1 0.965 4.47 ;
      RECT 1.315 0.22 1.475 1.15 ;
      RECT 1.315 2.7 1.475 4.82 ;
      RECT 1.775 1.6 2.035 1.94 ;
      RECT 1.775 2.1 2.035 3.28 ;
      RECT 1.825 0.22 1.985 1.15 ;
      RECT 1.825 3.53 1.985 4.82 ;
      RECT 2.495 2.36 3.515 2.52 ;
      RECT 2.845 0.22 3.005 2.18 ;
      RECT 2.845 2.7 3.005 4.82 ;
      RECT 3.355 0.55 3.515 2.36 ;
      RECT 3.355 2.52 3.515 4.47 ;
      RECT 3.865 0.22 4.025 2.18 ;
      RECT 3.865 2.7 4.025 4.82 ;
  END
END ogris_cmos_buf_x4

END LIBRARY
