VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogris_st_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ogris_st_inv_x4 0 0 ;
  SIZE 16.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ogris12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.66 0.61 3.17 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.42 0.5 1.58 3.61 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 16.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 2.935 0.35 3.145 ;
      RECT 0.4 0.22 0.56 0.76 ;
      RECT 0.4 3.35 0.56 4.82 ;
      RECT 0.61 2.935 0.625 3.145 ;
      RECT 0.845 2.095 1.135 2.305 ;
      RECT 0.845 2.515 1.135 2.725 ;
      RECT 0.91 0.5 1.07 2.095 ;
      RECT 0.91 2.725 1.07 3.61 ;
      RECT 1.355 1.185 1.42 1.395 ;
      RECT 1.355 1.685 1.42 1.895 ;
      RECT 1.58 1.185 1.645 1.395 ;
      RECT 1.58 1.685 1.645 1.895 ;
      RECT 1.865 2.095 2.155 2.305 ;
      RECT 1.93 0.5 2.09 2.095 ;
      RECT 2.44 0.5 2.6 4.82 ;
      RECT 2.885 1.685 3.175 1.895 ;
      RECT 2.9 1.66 3.16 1.685 ;
      RECT 2.9 1.895 3.16 1.92 ;
      RECT 2.9 2.91 3.16 3.17 ;
      RECT 2.95 1.92 3.11 2.91 ;
      RECT 3.395 2.515 3.685 2.725 ;
      RECT 3.46 2.725 3.62 3.61 ;
      RECT 3.97 0.22 4.13 3.61 ;
      RECT 4.415 2.935 4.705 3.145 ;
      RECT 4.43 1.66 4.69 2.935 ;
      RECT 4.43 3.145 4.69 3.17 ;
      RECT 4.48 0.22 4.64 0.76 ;
      RECT 4.48 3.35 4.64 4.82 ;
      RECT 4.925 2.095 5.215 2.305 ;
      RECT 4.925 2.515 5.215 2.725 ;
      RECT 4.99 0.5 5.15 2.095 ;
      RECT 4.99 2.725 5.15 3.61 ;
      RECT 5.435 1.185 5.725 1.395 ;
      RECT 5.435 1.685 5.725 1.895 ;
      RECT 5.5 0.5 5.66 1.185 ;
      RECT 5.5 1.395 5.66 1.685 ;
      RECT 5.5 1.895 5.66 3.61 ;
      RECT 5.945 2.095 6.235 2.305 ;
      RECT 6.01 0.5 6.17 2.095 ;
      RECT 6.52 0.5 6.68 4.82 ;
      RECT 6.965 1.685 7.255 1.895 ;
      RECT 6.98 1.66 7.24 1.685 ;
      RECT 6.98 1.895 7.24 1.92 ;
      RECT 6.98 2.91 7.24 3.17 ;
      RECT 7.03 1.92 7.19 2.91 ;
      RECT 7.475 2.515 7.765 2.725 ;
      RECT 7.54 2.725 7.7 3.61 ;
      RECT 8.05 0.22 8.21 3.61 ;
      RECT 8.495 2.935 8.785 3.145 ;
      RECT 8.51 1.66 8.77 2.935 ;
      RECT 8.51 3.145 8.77 3.17 ;
      RECT 8.56 0.22 8.72 0.76 ;
      RECT 8.56 3.35 8.72 4.82 ;
      RECT 9.005 2.095 9.295 2.305 ;
      RECT 9.005 2.515 9.295 2.725 ;
      RECT 9.07 0.5 9.23 2.095 ;
      RECT 9.07 2.725 9.23 3.61 ;
      RECT 9.515 1.185 9.805 1.395 ;
      RECT 9.515 1.685 9.805 1.895 ;
      RECT 9.58 0.5 9.74 1.185 ;
      RECT 9.58 1.395 9.74 1.685 ;
      RECT 9.58 1.895 9.74 3.61 ;
      RECT 10.025 2.095 10.315 2.305 ;
      RECT 10.09 0.5 10.25 2.095 ;
      RECT 10.6 0.5 10.76 4.82 ;
      RECT 11.045 1.685 11.335 1.895 ;
      RECT 11.06 1.66 11.32 1.685 ;
      RECT 11.06 1.895 11.32 1.92 ;
      RECT 11.06 2.91 11.32 3.17 ;
      RECT 11.11 1.92 11.27 2.91 ;
      RECT 11.555 2.515 11.845 2.725 ;
      RECT 11.62 2.725 11.78 3.61 ;
      RECT 12.13 0.22 12.29 3.61 ;
      RECT 12.575 2.935 12.865 3.145 ;
      RECT 12.59 1.66 12.85 2.935 ;
      RECT 12.59 3.145 12.85 3.17 ;
      RECT 12.64 0.22 12.8 0.76 ;
      RECT 12.64 3.35 12.8 4.82 ;
      RECT 13.085 2.095 13.375 2.305 ;
      RECT 13.085 2.515 13.375 2.725 ;
      RECT 13.15 0.5 13.31 2.095 ;
      RECT 13.15 2.725 13.31 3.61 ;
      RECT 13.595 1.185 13.885 1.395 ;
      RECT 13.595 1.685 13.885 1.895 ;
      RECT 13.66 0.5 13.82 1.185 ;
      RECT 13.66 1.395 13.82 1.685 ;
      RECT 13.66 1.895 13.82 3.61 ;
      RECT 14.105 2.095 14.395 2.305 ;
      RECT 14.17 0.5 14.33 2.095 ;
      RECT 14.68 0.5 14.84 4.82 ;
      RECT 15.125 1.685 15.415 1.895 ;
      RECT 15.14 1.66 15.4 1.685 ;
      RECT 15.14 1.895 15.4 1.92 ;
      RECT 15.14 2.91 15.4 3.17 ;
      RECT 15.19 1.92 15.35 2.91 ;
      RECT 15.635 2.515 15.925 2.725 ;
      RECT 15.7 2.725 15.86 3.61 ;
      RECT 16.21 0.22 16.37 3.61 ;
    LAYER Metal2 ;
      RECT 0.335 2.94 12.865 3.14 ;
      RECT 0.845 2.1 14.395 2.3 ;
      RECT 0.845 2.52 15.925 2.72 ;
      RECT 1.355 1.19 13.885 1.39 ;
      RECT 1.355 1.69 3.175 1.89 ;
      RECT 5.435 1.69 7.255 1.89 ;
      RECT 9.515 1.69 11.335 1.89 ;
      RECT 13.595 1.69 15.415 1.89 ;
  END
END ogris_st_inv_x4

END LIBRARY
