VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_clkbuf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_clkbuf_x4 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.66 0.505 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.335 0.55 2.495 4.37 ;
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
      RECT 0.295 3.43 0.455 4.82 ;
      RECT 0.805 0.55 0.965 2.12 ;
      RECT 0.805 2.12 2.035 2.28 ;
      RECT 0.805 2.28 0.965 4.37 ;
      RECT 1.315 0.22 1.475 1.15 ;
      RECT 1.315 3.43 1.475 4.82 ;
      RECT 1.775 1.66 2.035 2.12 ;
      RECT 1.775 2.28 2.035 3.18 ;
      RECT 1.825 0.22 1.985 1.15 ;
      RECT 1.825 3.43 1.985 4.82 ;
      RECT 2.495 2.54 3.515 2.7 ;
      RECT 2.845 0.22 3.005 1.15 ;
      RECT 2.845 3.43 3.005 4.82 ;
      RECT 3.355 0.55 3.515 2.54 ;
      RECT 3.355 2.7 3.515 4.37 ;
      RECT 3.865 0.22 4.025 1.15 ;
      RECT 3.865 3.43 4.025 4.82 ;
  END
END ogris_cmos_clkbuf_x4

END LIBRARY
