VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x4 0 0 ;
  SIZE 13.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.66 0.5 3.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.55 1.47 4.37 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 13.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.22 0.45 1.15 ;
      RECT 0.29 3.43 0.45 4.82 ;
      RECT 0.735 2.095 1.025 2.305 ;
      RECT 0.735 2.515 1.025 2.725 ;
      RECT 0.8 0.55 0.96 2.095 ;
      RECT 0.8 2.725 0.96 4.37 ;
      RECT 1.245 1.685 1.31 1.895 ;
      RECT 1.47 1.685 1.535 1.895 ;
      RECT 1.755 2.095 2.045 2.305 ;
      RECT 1.755 2.515 2.045 2.725 ;
      RECT 1.82 0.55 1.98 2.095 ;
      RECT 1.82 2.725 1.98 4.37 ;
      RECT 2.33 0.22 2.49 1.15 ;
      RECT 2.33 3.43 2.49 4.82 ;
      RECT 2.775 2.095 3.065 2.305 ;
      RECT 2.775 2.515 3.065 2.725 ;
      RECT 2.84 0.55 3 2.095 ;
      RECT 2.84 2.725 3 4.37 ;
      RECT 3.285 1.685 3.575 1.895 ;
      RECT 3.35 0.55 3.51 1.685 ;
      RECT 3.35 1.895 3.51 4.37 ;
      RECT 3.795 2.095 4.085 2.305 ;
      RECT 3.795 2.515 4.085 2.725 ;
      RECT 3.86 0.55 4.02 2.095 ;
      RECT 3.86 2.725 4.02 4.37 ;
      RECT 4.37 0.22 4.53 1.15 ;
      RECT 4.37 3.43 4.53 4.82 ;
      RECT 4.815 2.095 5.105 2.305 ;
      RECT 4.815 2.515 5.105 2.725 ;
      RECT 4.88 0.55 5.04 2.095 ;
      RECT 4.88 2.725 5.04 4.37 ;
      RECT 5.325 1.685 5.615 1.895 ;
      RECT 5.39 0.55 5.55 1.685 ;
      RECT 5.39 1.895 5.55 4.37 ;
      RECT 5.835 2.095 6.125 2.305 ;
      RECT 5.835 2.515 6.125 2.725 ;
      RECT 5.9 0.55 6.06 2.095 ;
      RECT 5.9 2.725 6.06 4.37 ;
      RECT 6.41 0.22 6.57 1.15 ;
      RECT 6.41 3.43 6.57 4.82 ;
      RECT 6.855 2.095 7.145 2.305 ;
      RECT 6.855 2.515 7.145 2.725 ;
      RECT 6.92 0.55 7.08 2.095 ;
      RECT 6.92 2.725 7.08 4.37 ;
      RECT 7.365 1.685 7.655 1.895 ;
      RECT 7.365 2.945 7.655 3.155 ;
      RECT 7.43 0.55 7.59 1.685 ;
      RECT 7.43 1.895 7.59 2.945 ;
      RECT 7.43 3.155 7.59 4.37 ;
      RECT 7.875 2.095 8.165 2.305 ;
      RECT 7.875 2.515 8.165 2.725 ;
      RECT 7.94 0.55 8.1 2.095 ;
      RECT 7.94 2.725 8.1 4.37 ;
      RECT 8.45 0.22 8.61 1.15 ;
      RECT 8.45 3.43 8.61 4.82 ;
      RECT 8.895 2.095 9.185 2.305 ;
      RECT 8.895 2.945 9.185 3.155 ;
      RECT 8.91 2.87 9.17 2.945 ;
      RECT 8.91 3.155 9.17 3.23 ;
      RECT 8.96 0.5 9.12 2.095 ;
      RECT 9.47 0.5 9.63 4.82 ;
      RECT 9.915 2.095 10.205 2.305 ;
      RECT 9.98 0.5 10.14 2.095 ;
      RECT 10.49 0.5 10.65 4.82 ;
      RECT 10.935 2.095 11.225 2.305 ;
      RECT 11 0.5 11.16 2.095 ;
      RECT 11.445 1.685 11.735 1.895 ;
      RECT 11.445 2.515 11.735 2.725 ;
      RECT 11.46 1.61 11.72 1.685 ;
      RECT 11.46 1.895 11.72 1.97 ;
      RECT 11.51 2.725 11.67 3.62 ;
      RECT 12.02 0.22 12.18 3.62 ;
      RECT 12.465 2.515 12.755 2.725 ;
      RECT 12.53 2.725 12.69 3.62 ;
      RECT 13.04 0.22 13.2 3.62 ;
      RECT 13.485 2.515 13.775 2.725 ;
      RECT 13.55 2.725 13.71 3.62 ;
    LAYER Metal2 ;
      RECT 0.735 2.1 11.225 2.3 ;
      RECT 0.735 2.52 13.775 2.72 ;
      RECT 1.245 1.69 11.735 1.89 ;
      RECT 7.365 2.95 9.185 3.15 ;
  END
END ogris_st_inv_x4

END LIBRARY
