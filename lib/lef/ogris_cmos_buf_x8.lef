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
        RECT 0.44 1.6 0.7 3.28 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.1 0.55 6.26 4.47 ;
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
      RECT 0.49 3.53 0.65 4.82 ;
      RECT 1 0.55 1.16 2.36 ;
      RECT 1 2.36 2.18 2.52 ;
      RECT 1 2.52 1.16 4.47 ;
      RECT 1.51 0.22 1.67 2.18 ;
      RECT 1.51 2.7 1.67 4.82 ;
      RECT 2.02 0.55 2.18 1.94 ;
      RECT 2.02 1.94 2.74 2.1 ;
      RECT 2.02 2.1 2.18 2.36 ;
      RECT 2.02 2.52 2.18 4.47 ;
      RECT 2.48 1.6 2.74 1.94 ;
      RECT 2.48 2.1 2.74 3.28 ;
      RECT 2.53 0.22 2.69 1.15 ;
      RECT 2.53 3.53 2.69 4.82 ;
      RECT 3.04 0.55 3.2 2.36 ;
      RECT 3.04 2.36 6.1 2.52 ;
      RECT 3.04 2.52 3.2 4.47 ;
      RECT 3.52 0.22 3.71 1.15 ;
      RECT 3.52 1.15 3.68 2.18 ;
      RECT 3.52 2.7 3.68 3.53 ;
      RECT 3.52 3.53 3.71 4.82 ;
      RECT 4.06 0.55 4.22 2.36 ;
      RECT 4.06 2.52 4.22 4.47 ;
      RECT 4.48 0.22 4.73 1.15 ;
      RECT 4.48 1.15 4.64 2.18 ;
      RECT 4.48 2.7 4.64 3.53 ;
      RECT 4.48 3.53 4.73 4.82 ;
      RECT 5.08 0.55 5.24 2.36 ;
      RECT 5.08 2.52 5.24 4.47 ;
      RECT 5.44 0.22 5.75 1.15 ;
      RECT 5.44 1.15 5.6 2.18 ;
      RECT 5.44 2.7 5.6 3.53 ;
      RECT 5.44 3.53 5.75 4.82 ;
      RECT 6.61 0.22 6.77 2.18 ;
      RECT 6.61 2.7 6.77 4.82 ;
  END
END ogris_cmos_buf_x8

END LIBRARY
