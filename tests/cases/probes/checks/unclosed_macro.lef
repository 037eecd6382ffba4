# A MACRO that the file never closes
VERSION 5.8 ;

MACRO CASE
  CLASS CORE ;
  SIZE 1.440 BY 6.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.520 0.320 1.160 ;
    END
  END A
