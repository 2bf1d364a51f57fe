VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x4 0 0 ;
  SIZE 15.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.66 0.61 3.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.42 0.55 1.58 4.37 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 15.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.22 0.56 1.15 ;
      RECT 0.4 3.43 0.56 4.82 ;
      RECT 0.845 2.095 1.135 2.305 ;
      RECT 0.845 2.515 1.135 2.725 ;
      RECT 0.91 0.55 1.07 2.095 ;
      RECT 0.91 2.725 1.07 4.37 ;
      RECT 1.355 1.685 1.42 1.895 ;
      RECT 1.58 1.685 1.645 1.895 ;
      RECT 1.865 2.095 2.155 2.305 ;
      RECT 1.865 2.515 2.155 2.725 ;
      RECT 1.93 0.55 2.09 2.095 ;
      RECT 1.93 2.725 2.09 4.37 ;
      RECT 2.44 0.22 2.6 1.15 ;
      RECT 2.44 3.43 2.6 4.82 ;
      RECT 2.885 2.095 3.175 2.305 ;
      RECT 2.885 2.515 3.175 2.725 ;
      RECT 2.95 0.55 3.11 2.095 ;
      RECT 2.95 2.725 3.11 4.37 ;
      RECT 3.395 1.685 3.685 1.895 ;
      RECT 3.46 0.55 3.62 1.685 ;
      RECT 3.46 1.895 3.62 4.37 ;
      RECT 3.905 2.095 4.195 2.305 ;
      RECT 3.905 2.515 4.195 2.725 ;
      RECT 3.97 0.55 4.13 2.095 ;
      RECT 3.97 2.725 4.13 4.37 ;
      RECT 4.48 0.22 4.64 1.15 ;
      RECT 4.48 3.43 4.64 4.82 ;
      RECT 4.925 2.095 5.215 2.305 ;
      RECT 4.925 2.515 5.215 2.725 ;
      RECT 4.99 0.55 5.15 2.095 ;
      RECT 4.99 2.725 5.15 4.37 ;
      RECT 5.435 1.685 5.725 1.895 ;
      RECT 5.5 0.55 5.66 1.685 ;
      RECT 5.5 1.895 5.66 4.37 ;
      RECT 5.945 2.095 6.235 2.305 ;
      RECT 5.945 2.515 6.235 2.725 ;
      RECT 6.01 0.55 6.17 2.095 ;
      RECT 6.01 2.725 6.17 4.37 ;
      RECT 6.52 0.22 6.68 1.15 ;
      RECT 6.52 3.43 6.68 4.82 ;
      RECT 6.965 2.095 7.255 2.305 ;
      RECT 6.965 2.515 7.255 2.725 ;
      RECT 7.03 0.55 7.19 2.095 ;
      RECT 7.03 2.725 7.19 4.37 ;
      RECT 7.475 1.685 7.765 1.895 ;
      RECT 7.475 2.945 7.765 3.155 ;
      RECT 7.54 0.55 7.7 1.685 ;
      RECT 7.54 1.895 7.7 2.945 ;
      RECT 7.54 3.155 7.7 4.37 ;
      RECT 7.985 2.095 8.275 2.305 ;
      RECT 7.985 2.515 8.275 2.725 ;
      RECT 8.05 0.55 8.21 2.095 ;
      RECT 8.05 2.725 8.21 4.37 ;
      RECT 8.56 0.22 8.72 1.15 ;
      RECT 8.56 3.43 8.72 4.82 ;
      RECT 9.325 0.22 9.485 2.035 ;
      RECT 9.325 2.75 9.485 4.82 ;
      RECT 10.025 2.095 10.315 2.305 ;
      RECT 10.025 2.945 10.315 3.155 ;
      RECT 10.04 2.87 10.3 2.945 ;
      RECT 10.04 3.155 10.3 3.23 ;
      RECT 10.09 0.5 10.25 2.095 ;
      RECT 10.6 0.5 10.76 4.82 ;
      RECT 11.045 2.095 11.335 2.305 ;
      RECT 11.11 0.5 11.27 2.095 ;
      RECT 11.62 0.5 11.78 4.82 ;
      RECT 12.065 2.095 12.355 2.305 ;
      RECT 12.13 0.5 12.29 2.095 ;
      RECT 12.575 1.685 12.865 1.895 ;
      RECT 12.575 2.515 12.865 2.725 ;
      RECT 12.59 1.61 12.85 1.685 ;
      RECT 12.59 1.895 12.85 1.97 ;
      RECT 12.64 2.725 12.8 3.62 ;
      RECT 13.15 0.22 13.31 3.62 ;
      RECT 13.595 2.515 13.885 2.725 ;
      RECT 13.66 2.725 13.82 3.62 ;
      RECT 14.17 0.22 14.33 3.62 ;
      RECT 14.615 2.515 14.905 2.725 ;
      RECT 14.68 2.725 14.84 3.62 ;
    LAYER Metal2 ;
      RECT 0.845 2.1 12.355 2.3 ;
      RECT 0.845 2.52 14.905 2.72 ;
      RECT 1.355 1.69 12.865 1.89 ;
      RECT 7.475 2.95 10.315 3.15 ;
  END
END ogris_st_inv_x4

END LIBRARY
