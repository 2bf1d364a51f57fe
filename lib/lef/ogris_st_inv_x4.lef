VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x4 0 0 ;
  SIZE 10.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 1.66 0.58 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 0.5 1.55 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 10.08 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 0.76 ;
      RECT 0.37 3.35 0.53 4.82 ;
      RECT 0.815 2.095 1.105 2.305 ;
      RECT 0.815 2.515 1.105 2.725 ;
      RECT 0.88 0.5 1.04 2.095 ;
      RECT 0.88 2.725 1.04 3.61 ;
      RECT 1.325 1.685 1.39 1.895 ;
      RECT 1.55 1.685 1.615 1.895 ;
      RECT 1.835 2.095 2.125 2.305 ;
      RECT 1.835 2.515 2.125 2.725 ;
      RECT 1.9 0.5 2.06 2.095 ;
      RECT 1.9 2.725 2.06 3.61 ;
      RECT 2.41 0.22 2.57 0.76 ;
      RECT 2.41 3.35 2.57 4.82 ;
      RECT 2.855 2.095 3.145 2.305 ;
      RECT 2.855 2.515 3.145 2.725 ;
      RECT 2.92 0.5 3.08 2.095 ;
      RECT 2.92 2.725 3.08 3.61 ;
      RECT 3.365 1.685 3.655 1.895 ;
      RECT 3.365 2.935 3.655 3.145 ;
      RECT 3.43 0.5 3.59 1.685 ;
      RECT 3.43 1.895 3.59 2.935 ;
      RECT 3.43 3.145 3.59 3.61 ;
      RECT 3.875 2.095 4.165 2.305 ;
      RECT 3.875 2.515 4.165 2.725 ;
      RECT 3.94 0.5 4.1 2.095 ;
      RECT 3.94 2.725 4.1 3.61 ;
      RECT 4.45 0.22 4.61 0.76 ;
      RECT 4.45 3.35 4.61 4.82 ;
      RECT 4.895 2.095 5.185 2.305 ;
      RECT 4.895 2.935 5.185 3.145 ;
      RECT 4.91 2.86 5.17 2.935 ;
      RECT 4.91 3.145 5.17 3.22 ;
      RECT 4.96 0.5 5.12 2.095 ;
      RECT 5.47 0.5 5.63 4.82 ;
      RECT 5.915 2.095 6.205 2.305 ;
      RECT 5.98 0.5 6.14 2.095 ;
      RECT 6.49 0.5 6.65 4.82 ;
      RECT 6.935 2.095 7.225 2.305 ;
      RECT 7 0.5 7.16 2.095 ;
      RECT 7.445 1.685 7.735 1.895 ;
      RECT 7.445 2.515 7.735 2.725 ;
      RECT 7.46 1.61 7.72 1.685 ;
      RECT 7.46 1.895 7.72 1.97 ;
      RECT 7.51 2.725 7.67 3.61 ;
      RECT 8.02 0.22 8.18 3.61 ;
      RECT 8.465 2.515 8.755 2.725 ;
      RECT 8.53 2.725 8.69 3.61 ;
      RECT 9.04 0.22 9.2 3.61 ;
      RECT 9.485 2.515 9.775 2.725 ;
      RECT 9.55 2.725 9.71 3.61 ;
    LAYER Metal2 ;
      RECT 0.815 2.1 7.225 2.3 ;
      RECT 0.815 2.52 9.775 2.72 ;
      RECT 1.325 1.69 7.735 1.89 ;
      RECT 3.365 2.94 5.185 3.14 ;
  END
END ogris_st_inv_x4

END LIBRARY
