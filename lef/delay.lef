VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay
  CLASS BLOCK ;
  FOREIGN delay 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 6.480 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.250 2.180 1.510 2.500 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.690 1.720 7.950 2.040 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.000 8.280 6.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 8.280 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.170 8.280 0.460 ;
      RECT 2.215 0.460 2.385 1.095 ;
      RECT 6.815 0.460 6.985 1.095 ;
      RECT 3.135 1.715 3.305 2.045 ;
      RECT 5.895 1.715 6.065 2.045 ;
      RECT 1.295 2.175 1.465 2.505 ;
      RECT 7.275 2.175 7.445 2.505 ;
      RECT 0.375 0.765 0.545 5.675 ;
      RECT 4.055 0.765 4.225 5.675 ;
      RECT 4.975 0.765 5.145 5.675 ;
      RECT 7.735 0.805 7.905 5.765 ;
      RECT 2.215 5.005 2.385 6.020 ;
      RECT 6.815 5.005 6.985 6.020 ;
      RECT 0.000 6.020 8.280 6.310 ;
    LAYER met1 ;
      RECT 0.315 1.765 3.365 1.995 ;
      RECT 3.995 1.765 6.125 1.995 ;
      RECT 7.675 1.765 7.690 1.995 ;
      RECT 7.950 1.765 7.965 1.995 ;
      RECT 1.235 2.225 1.250 2.455 ;
      RECT 1.510 2.225 1.525 2.455 ;
      RECT 4.915 2.225 7.505 2.455 ;
  END
END delay

END LIBRARY
