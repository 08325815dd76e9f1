VERSION 5.8 ;
MACRO case_inv
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END case_inv
END LIBRARY
