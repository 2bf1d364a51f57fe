VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_cmos_buf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_cmos_buf_x8 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.44 1.66 0.7 3.18 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.1 0.55 6.26 4.37 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.2 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.49 0.22 0.65 1.15 ;
      RECT 0.49 3.43 0.65 4.82 ;
      RECT 1 0.55 1.16 2.54 ;
      RECT 1 2.54 2.18 2.7 ;
      RECT 1 2.7 1.16 4.37 ;
      RECT 1.51 0.22 1.67 1.15 ;
      RECT 1.51 3.43 1.67 4.82 ;
      RECT 2.02 0.55 2.18 2.12 ;
      RECT 2.02 2.12 2.74 2.28 ;
      RECT 2.02 2.28 2.18 2.54 ;
      RECT 2.02 2.7 2.18 4.37 ;
      RECT 2.48 1.66 2.74 2.12 ;
      RECT 2.48 2.28 2.74 3.18 ;
      RECT 2.53 0.22 2.69 1.15 ;
      RECT 2.53 3.43 2.69 4.82 ;
      RECT 3.04 0.55 3.2 2.54 ;
      RECT 3.04 2.54 6.1 2.7 ;
      RECT 3.04 2.7 3.2 4.37 ;
      RECT 3.55 0.22 3.71 1.15 ;
      RECT 3.55 3.43 3.71 4.82 ;
      RECT 4.06 0.55 4.22 2.54 ;
      RECT 4.06 2.7 4.22 4.37 ;
      RECT 4.57 0.22 4.73 1.15 ;
      RECT 4.57 3.43 4.73 4.82 ;
      RECT 5.08 0.55 5.24 2.54 ;
      RECT 5.08 2.7 5.24 4.37 ;
      RECT 5.59 0.22 5.75 1.15 ;
      RECT 5.59 3.43 5.75 4.82 ;
      RECT 6.61 0.22 6.77 1.15 ;
      RECT 6.61 3.43 6.77 4.82 ;
  END
END ogris_cmos_buf_x8

END LIBRARY
