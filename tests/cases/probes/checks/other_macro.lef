# A library whose only macro has another name
VERSION 5.8 ;

MACRO OTHER
  CLASS CORE ;
  SIZE 1.440 BY 6.720 ;
END OTHER

END LIBRARY
