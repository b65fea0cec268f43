VERSION 5.7 ;

MACRO TESTINV
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
END TESTINV

MACRO NOSIZE
  CLASS CORE ;
  ORIGIN 0 0 ;
END NOSIZE

END LIBRARY
