VERSION 5.8 ;
SITE ogris12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ogris12t

END LIBRARY
