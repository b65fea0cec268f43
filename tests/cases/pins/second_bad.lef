VERSION 5.7 ;
MACRO CASE
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.995 0.865 2.205 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.415 0.865 2.500 ;
    END
  END B
  PIN VDDH
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.100 4.900 ;
    END
  END VDDH
END CASE
END LIBRARY
