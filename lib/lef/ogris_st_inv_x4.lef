VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x4 0 0 ;
  SIZE 12 BY 5.04 ;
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
        RECT 1.33 0.66 1.49 4.21 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.22 0.47 0.92 ;
      RECT 0.31 3.61 0.47 4.82 ;
      RECT 0.755 1.995 1.045 2.205 ;
      RECT 0.755 2.675 1.045 2.885 ;
      RECT 0.82 0.66 0.98 1.995 ;
      RECT 0.82 2.885 0.98 4.21 ;
      RECT 1.265 1.575 1.33 1.785 ;
      RECT 1.49 1.575 1.555 1.785 ;
      RECT 1.775 1.995 2.065 2.205 ;
      RECT 1.775 2.675 2.065 2.885 ;
      RECT 1.84 0.66 2 1.995 ;
      RECT 1.84 2.885 2 4.21 ;
      RECT 2.35 0.22 2.51 2.18 ;
      RECT 2.35 2.7 2.51 4.82 ;
      RECT 2.795 1.995 3.085 2.205 ;
      RECT 2.795 2.675 3.085 2.885 ;
      RECT 2.86 0.66 3.02 1.995 ;
      RECT 2.86 2.885 3.02 4.21 ;
      RECT 3.305 1.575 3.595 1.785 ;
      RECT 3.37 0.66 3.53 1.575 ;
      RECT 3.37 1.785 3.53 4.21 ;
      RECT 3.815 1.995 4.105 2.205 ;
      RECT 3.815 2.675 4.105 2.885 ;
      RECT 3.88 0.66 4.04 1.995 ;
      RECT 3.88 2.885 4.04 4.21 ;
      RECT 4.39 0.22 4.55 2.18 ;
      RECT 4.39 2.7 4.55 4.82 ;
      RECT 4.835 1.995 5.125 2.205 ;
      RECT 4.835 2.675 5.125 2.885 ;
      RECT 4.9 0.66 5.06 1.995 ;
      RECT 4.9 2.885 5.06 4.21 ;
      RECT 5.345 1.575 5.635 1.785 ;
      RECT 5.41 0.66 5.57 1.575 ;
      RECT 5.41 1.785 5.57 4.21 ;
      RECT 5.855 1.995 6.145 2.205 ;
      RECT 5.855 2.675 6.145 2.885 ;
      RECT 5.92 0.66 6.08 1.995 ;
      RECT 5.92 2.885 6.08 4.21 ;
      RECT 6.4 0.22 6.59 0.92 ;
      RECT 6.4 0.92 6.56 2.18 ;
      RECT 6.4 2.7 6.56 3.61 ;
      RECT 6.4 3.61 6.59 4.82 ;
      RECT 6.875 1.995 7.165 2.205 ;
      RECT 6.875 2.675 7.165 2.885 ;
      RECT 6.94 0.66 7.1 1.995 ;
      RECT 6.94 2.885 7.1 4.21 ;
      RECT 7.385 1.575 7.675 1.785 ;
      RECT 7.385 3.095 7.675 3.305 ;
      RECT 7.45 0.66 7.61 1.575 ;
      RECT 7.45 1.785 7.61 3.095 ;
      RECT 7.45 3.305 7.61 4.21 ;
      RECT 7.895 1.995 8.185 2.205 ;
      RECT 7.895 2.675 8.185 2.885 ;
      RECT 7.96 0.66 8.12 1.995 ;
      RECT 7.96 2.885 8.12 4.21 ;
      RECT 8.47 0.22 8.63 2.18 ;
      RECT 8.47 2.7 8.63 4.82 ;
      RECT 8.915 1.995 9.205 2.205 ;
      RECT 8.915 3.095 9.205 3.305 ;
      RECT 8.93 3.02 9.19 3.095 ;
      RECT 8.93 3.305 9.19 3.38 ;
      RECT 8.98 0.5 9.14 1.995 ;
      RECT 9.49 0.5 9.65 4.82 ;
      RECT 9.935 1.995 10.225 2.205 ;
      RECT 10 0.5 10.16 1.995 ;
      RECT 10 2.7 10.16 4.82 ;
      RECT 10.445 1.575 10.735 1.785 ;
      RECT 10.445 2.675 10.735 2.885 ;
      RECT 10.46 1.5 10.72 1.575 ;
      RECT 10.46 1.785 10.72 1.86 ;
      RECT 10.51 2.885 10.67 3.72 ;
      RECT 11.02 0.22 11.18 3.72 ;
      RECT 11.465 2.675 11.755 2.885 ;
      RECT 11.53 0.22 11.69 2.18 ;
      RECT 11.53 2.885 11.69 3.72 ;
    LAYER Metal2 ;
      RECT 0.755 2 10.225 2.2 ;
      RECT 0.755 2.68 11.755 2.88 ;
      RECT 1.265 1.58 10.735 1.78 ;
      RECT 7.385 3.1 9.205 3.3 ;
  END
END ogris_st_inv_x4

END LIBRARY
