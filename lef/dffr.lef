VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dffr
  CLASS BLOCK ;
  FOREIGN dffr 0 0 ;
  ORIGIN 0 0 ;
  SIZE 22.080 BY 6.480 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.170 3.100 2.430 3.420 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.070 2.180 9.330 2.500 ;
    END
  END CK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.030 3.100 21.290 3.420 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.810 1.720 18.070 2.040 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.000 22.080 6.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 22.080 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.170 22.080 0.460 ;
      RECT 5.895 0.460 6.065 1.135 ;
      RECT 9.575 0.460 9.745 1.135 ;
      RECT 16.935 0.460 17.105 1.135 ;
      RECT 18.775 0.460 18.945 1.135 ;
      RECT 21.535 0.460 21.705 1.135 ;
      RECT 17.855 0.805 18.025 2.010 ;
      RECT 0.835 1.715 1.005 2.045 ;
      RECT 3.595 1.715 3.765 2.045 ;
      RECT 10.035 1.715 10.205 2.045 ;
      RECT 12.795 1.715 12.965 2.045 ;
      RECT 13.715 1.715 13.885 2.045 ;
      RECT 16.475 1.715 16.645 2.045 ;
      RECT 2.215 0.805 2.385 2.470 ;
      RECT 13.255 0.805 13.425 2.470 ;
      RECT 7.275 2.175 7.445 2.505 ;
      RECT 9.115 2.175 9.285 2.505 ;
      RECT 19.235 2.175 19.405 2.505 ;
      RECT 1.755 2.635 1.925 2.965 ;
      RECT 2.675 2.635 2.845 2.965 ;
      RECT 11.875 2.635 12.045 2.965 ;
      RECT 14.635 2.635 14.805 2.965 ;
      RECT 18.315 2.635 18.485 2.965 ;
      RECT 0.375 0.805 0.545 3.390 ;
      RECT 6.355 3.095 6.525 3.425 ;
      RECT 21.075 3.095 21.245 3.425 ;
      RECT 7.735 0.805 7.905 3.850 ;
      RECT 11.415 0.805 11.585 3.850 ;
      RECT 5.435 3.555 5.605 3.885 ;
      RECT 1.295 0.805 1.465 5.765 ;
      RECT 2.215 3.130 2.385 5.765 ;
      RECT 3.135 0.805 3.305 5.765 ;
      RECT 4.055 2.210 4.225 5.765 ;
      RECT 4.975 0.805 5.145 5.765 ;
      RECT 6.815 3.590 6.985 5.765 ;
      RECT 8.655 0.805 8.825 5.765 ;
      RECT 10.495 0.805 10.665 5.765 ;
      RECT 12.335 0.805 12.505 5.765 ;
      RECT 13.255 3.590 13.425 5.765 ;
      RECT 14.175 0.805 14.345 5.765 ;
      RECT 15.095 2.210 15.265 5.765 ;
      RECT 16.015 0.805 16.185 5.765 ;
      RECT 19.695 0.805 19.865 5.765 ;
      RECT 20.615 0.805 20.785 5.765 ;
      RECT 5.895 4.755 6.065 6.020 ;
      RECT 7.735 4.755 7.905 6.020 ;
      RECT 9.575 4.755 9.745 6.020 ;
      RECT 16.935 4.755 17.105 6.020 ;
      RECT 17.855 4.755 18.025 6.020 ;
      RECT 21.535 4.755 21.705 6.020 ;
      RECT 0.000 6.020 22.080 6.310 ;
    LAYER met1 ;
      RECT 0.775 1.765 13.945 1.995 ;
      RECT 14.115 1.765 16.245 1.995 ;
      RECT 16.415 1.765 17.810 1.995 ;
      RECT 18.070 1.765 19.925 1.995 ;
      RECT 1.235 2.225 7.505 2.455 ;
      RECT 9.055 2.225 9.070 2.455 ;
      RECT 9.330 2.225 9.345 2.455 ;
      RECT 12.275 2.225 19.465 2.455 ;
      RECT 1.695 2.685 14.865 2.915 ;
      RECT 18.255 2.685 20.845 2.915 ;
      RECT 0.315 3.145 2.170 3.375 ;
      RECT 2.430 3.145 2.445 3.375 ;
      RECT 3.075 3.145 5.205 3.375 ;
      RECT 6.295 3.145 21.030 3.375 ;
      RECT 21.290 3.145 21.305 3.375 ;
      RECT 5.375 3.605 13.485 3.835 ;
  END
END dffr

END LIBRARY
