VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nor2
  CLASS BLOCK ;
  FOREIGN nor2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.760 BY 6.480 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.790 2.180 1.050 2.500 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.710 2.180 1.970 2.500 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.170 1.720 2.430 2.040 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.000 2.760 6.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 2.760 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.170 2.760 0.460 ;
      RECT 1.295 0.460 1.465 1.135 ;
      RECT 0.375 0.805 0.545 2.010 ;
      RECT 0.835 2.175 1.005 2.505 ;
      RECT 1.755 2.175 1.925 2.505 ;
      RECT 2.215 0.805 2.385 5.765 ;
      RECT 0.375 4.755 0.545 6.020 ;
      RECT 0.000 6.020 2.760 6.310 ;
    LAYER met1 ;
      RECT 0.315 1.765 2.170 1.995 ;
      RECT 2.430 1.765 2.445 1.995 ;
      RECT 0.775 2.225 0.790 2.455 ;
      RECT 1.050 2.225 1.065 2.455 ;
      RECT 1.695 2.225 1.710 2.455 ;
      RECT 1.970 2.225 1.985 2.455 ;
  END
END nor2

END LIBRARY
