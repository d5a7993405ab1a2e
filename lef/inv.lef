VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv
  CLASS BLOCK ;
  FOREIGN inv 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 6.480 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.790 1.720 1.050 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.250 1.720 1.510 2.040 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.000 1.840 6.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.840 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.170 1.840 0.460 ;
      RECT 0.375 0.460 0.545 1.135 ;
      RECT 0.835 1.715 1.005 2.045 ;
      RECT 1.295 0.805 1.465 5.765 ;
      RECT 0.375 4.755 0.545 6.020 ;
      RECT 0.000 6.020 1.840 6.310 ;
    LAYER met1 ;
      RECT 0.775 1.765 0.790 1.995 ;
      RECT 1.050 1.765 1.065 1.995 ;
      RECT 1.235 1.765 1.250 1.995 ;
      RECT 1.510 1.765 1.525 1.995 ;
  END
END inv

END LIBRARY
