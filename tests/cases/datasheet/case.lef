VERSION 5.7 ;
MACRO CASEINV
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END CASEINV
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
