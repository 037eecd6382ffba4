# A MACRO without SIZE
VERSION 5.8 ;

MACRO CASE
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.520 0.320 1.160 ;
    END
  END A
END CASE

END LIBRARY
