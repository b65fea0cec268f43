VERSION 5.7 ;
MACRO CASE
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.995 0.865 ;
    END
  END A
  PIN VDDH
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.100 4.900 ;
    END
  END VDDH
END CASE
END LIBRARY
