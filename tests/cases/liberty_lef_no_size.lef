VERSION 5.7 ;

MACRO case_inv_sized
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
END case_inv_sized

MACRO case_inv_unsized
  CLASS CORE ;
  ORIGIN 0 0 ;
END case_inv_unsized

MACRO case_inv_garbled
  CLASS CORE ;
  SIZE 1.92 BY tall ;
END case_inv_garbled

END LIBRARY
