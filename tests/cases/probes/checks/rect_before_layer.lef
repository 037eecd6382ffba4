# A RECT in a PORT before any LAYER
VERSION 5.8 ;

MACRO CASE
  CLASS CORE ;
  SIZE 1.440 BY 6.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
        RECT 0.160 0.520 0.320 1.160 ;
    END
  END A
END CASE

END LIBRARY
