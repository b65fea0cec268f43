VERSION 5.7 ;
MACRO CASETAP
  CLASS CORE WELLTAP ;
  SIZE 0.480 BY 5.040 ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END CASETAP
END LIBRARY
