VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dffs
  CLASS BLOCK ;
  FOREIGN dffs 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.000 BY 6.480 ;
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
        RECT 9.990 2.180 10.250 2.500 ;
    END
  END CK
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.950 2.640 22.210 2.960 ;
    END
  END SN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.730 1.720 18.990 2.040 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.000 23.000 6.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 23.000 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.170 23.000 0.460 ;
      RECT 5.895 0.460 6.065 1.135 ;
      RECT 7.735 0.460 7.905 1.135 ;
      RECT 10.495 0.460 10.665 1.135 ;
      RECT 17.855 0.460 18.025 1.135 ;
      RECT 20.615 0.460 20.785 1.135 ;
      RECT 22.455 0.460 22.625 1.135 ;
      RECT 18.775 0.805 18.945 2.010 ;
      RECT 0.835 1.715 1.005 2.045 ;
      RECT 3.595 1.715 3.765 2.045 ;
      RECT 10.955 1.715 11.125 2.045 ;
      RECT 13.715 1.715 13.885 2.045 ;
      RECT 14.635 1.715 14.805 2.045 ;
      RECT 17.395 1.715 17.565 2.045 ;
      RECT 2.215 0.805 2.385 2.470 ;
      RECT 14.175 0.805 14.345 2.470 ;
      RECT 8.195 2.175 8.365 2.505 ;
      RECT 10.035 2.175 10.205 2.505 ;
      RECT 20.155 2.175 20.325 2.505 ;
      RECT 1.755 2.635 1.925 2.965 ;
      RECT 2.675 2.635 2.845 2.965 ;
      RECT 12.795 2.635 12.965 2.965 ;
      RECT 15.555 2.635 15.725 2.965 ;
      RECT 19.235 2.635 19.405 2.965 ;
      RECT 21.995 2.635 22.165 2.965 ;
      RECT 0.375 0.805 0.545 3.390 ;
      RECT 7.275 3.095 7.445 3.425 ;
      RECT 8.655 0.805 8.825 3.850 ;
      RECT 12.335 0.805 12.505 3.850 ;
      RECT 5.435 3.555 5.605 3.885 ;
      RECT 1.295 0.805 1.465 5.765 ;
      RECT 2.215 3.130 2.385 5.765 ;
      RECT 3.135 0.805 3.305 5.765 ;
      RECT 4.055 2.210 4.225 5.765 ;
      RECT 4.975 0.805 5.145 5.765 ;
      RECT 6.815 0.805 6.985 5.765 ;
      RECT 9.575 0.805 9.745 5.765 ;
      RECT 11.415 0.805 11.585 5.765 ;
      RECT 13.255 0.805 13.425 5.765 ;
      RECT 14.175 3.590 14.345 5.765 ;
      RECT 15.095 0.805 15.265 5.765 ;
      RECT 16.015 2.210 16.185 5.765 ;
      RECT 16.935 0.805 17.105 5.765 ;
      RECT 19.695 1.750 19.865 5.765 ;
      RECT 21.535 0.805 21.705 5.765 ;
      RECT 5.895 4.755 6.065 6.020 ;
      RECT 8.655 4.755 8.825 6.020 ;
      RECT 10.495 4.755 10.665 6.020 ;
      RECT 17.855 4.755 18.025 6.020 ;
      RECT 18.775 4.755 18.945 6.020 ;
      RECT 20.615 4.755 20.785 6.020 ;
      RECT 22.455 4.755 22.625 6.020 ;
      RECT 0.000 6.020 23.000 6.310 ;
    LAYER met1 ;
      RECT 0.775 1.765 14.865 1.995 ;
      RECT 15.035 1.765 17.165 1.995 ;
      RECT 17.335 1.765 18.730 1.995 ;
      RECT 18.990 1.765 19.925 1.995 ;
      RECT 1.235 2.225 8.425 2.455 ;
      RECT 9.975 2.225 9.990 2.455 ;
      RECT 10.250 2.225 10.265 2.455 ;
      RECT 13.195 2.225 20.385 2.455 ;
      RECT 1.695 2.685 15.785 2.915 ;
      RECT 19.175 2.685 21.950 2.915 ;
      RECT 22.210 2.685 22.225 2.915 ;
      RECT 0.315 3.145 2.170 3.375 ;
      RECT 2.430 3.145 2.445 3.375 ;
      RECT 3.075 3.145 5.205 3.375 ;
      RECT 7.215 3.145 21.765 3.375 ;
      RECT 5.375 3.605 14.405 3.835 ;
  END
END dffs

END LIBRARY
