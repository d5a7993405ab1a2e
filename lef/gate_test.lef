VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gate_test
  CLASS BLOCK ;
  FOREIGN gate_test 0 0 ;
  ORIGIN 0 0 ;
  SIZE 45.900 BY 12.960 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.020 0.730 3.420 1.070 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.360 0.730 36.020 1.070 ;
    END
  END OUT
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.300 7.900 11.700 8.240 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.260 8.590 23.660 8.930 ;
    END
  END RN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 26.020 7.900 26.420 8.240 ;
    END
  END EN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.040 7.900 25.500 8.240 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.280 2.300 6.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.040 2.300 0.440 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.300 0.170 19.780 0.460 ;
      RECT 18.775 1.715 18.945 2.045 ;
      RECT 2.300 6.020 19.780 6.310 ;
      RECT 2.300 6.650 35.420 6.940 ;
      RECT 18.775 10.915 18.945 11.245 ;
      RECT 2.300 12.500 35.420 12.790 ;
      RECT 19.235 6.940 19.405 8.205 ;
      RECT 20.155 6.940 20.325 8.205 ;
      RECT 23.835 6.940 24.005 8.205 ;
      RECT 24.755 6.940 24.925 8.205 ;
      RECT 26.595 6.940 26.765 8.205 ;
      RECT 23.375 9.535 23.545 9.865 ;
      RECT 20.615 9.995 20.785 10.325 ;
      RECT 21.535 10.455 21.705 10.785 ;
      RECT 25.215 10.455 25.385 10.785 ;
      RECT 28.435 10.455 28.605 10.785 ;
      RECT 34.415 10.455 34.585 10.785 ;
      RECT 25.675 7.195 25.845 11.210 ;
      RECT 29.355 6.940 29.525 7.955 ;
      RECT 26.135 10.915 26.305 11.245 ;
      RECT 30.275 10.915 30.445 11.245 ;
      RECT 33.035 10.915 33.205 11.245 ;
      RECT 20.155 10.950 20.325 12.155 ;
      RECT 21.995 7.195 22.165 12.155 ;
      RECT 22.915 7.195 23.085 12.155 ;
      RECT 24.755 10.950 24.925 12.155 ;
      RECT 34.875 7.195 35.045 12.155 ;
      RECT 27.515 7.285 27.685 12.195 ;
      RECT 31.195 7.285 31.365 12.195 ;
      RECT 32.115 7.285 32.285 12.195 ;
      RECT 19.235 11.825 19.405 12.500 ;
      RECT 21.075 11.825 21.245 12.500 ;
      RECT 23.835 11.825 24.005 12.500 ;
      RECT 26.595 11.825 26.765 12.500 ;
      RECT 29.355 11.865 29.525 12.500 ;
      RECT 33.955 11.865 34.125 12.500 ;
      RECT 33.955 6.940 34.125 7.955 ;
      RECT 15.095 10.915 15.265 11.245 ;
      RECT 16.015 10.915 16.185 11.245 ;
      RECT 8.655 9.535 8.825 9.865 ;
      RECT 11.875 6.940 12.045 8.205 ;
      RECT 4.055 9.995 4.225 10.325 ;
      RECT 4.975 9.995 5.145 10.325 ;
      RECT 2.675 9.570 2.845 12.155 ;
      RECT 3.595 7.195 3.765 12.155 ;
      RECT 4.515 10.490 4.685 12.155 ;
      RECT 5.435 7.195 5.605 12.155 ;
      RECT 7.275 7.195 7.445 12.155 ;
      RECT 10.035 9.110 10.205 12.155 ;
      RECT 10.955 7.195 11.125 12.155 ;
      RECT 12.795 7.195 12.965 12.155 ;
      RECT 13.715 9.110 13.885 12.155 ;
      RECT 14.635 7.195 14.805 12.155 ;
      RECT 15.555 10.490 15.725 12.155 ;
      RECT 16.475 7.195 16.645 12.155 ;
      RECT 18.315 7.195 18.485 12.155 ;
      RECT 14.175 9.995 14.345 10.325 ;
      RECT 16.935 9.995 17.105 10.325 ;
      RECT 8.195 6.940 8.365 8.205 ;
      RECT 6.355 7.195 6.525 10.750 ;
      RECT 17.395 7.195 17.565 10.750 ;
      RECT 9.575 10.455 9.745 10.785 ;
      RECT 11.415 10.455 11.585 10.785 ;
      RECT 10.035 6.940 10.205 8.205 ;
      RECT 8.195 11.825 8.365 12.500 ;
      RECT 11.875 11.825 12.045 12.500 ;
      RECT 9.115 7.195 9.285 9.370 ;
      RECT 15.555 7.195 15.725 9.370 ;
      RECT 7.735 9.075 7.905 9.405 ;
      RECT 4.515 7.195 4.685 9.830 ;
      RECT 3.135 10.915 3.305 11.245 ;
      RECT 5.895 10.915 6.065 11.245 ;
      RECT 12.335 10.915 12.505 11.245 ;
      RECT 14.635 0.805 14.805 5.765 ;
      RECT 16.475 0.805 16.645 5.765 ;
      RECT 18.315 0.805 18.485 5.765 ;
      RECT 2.675 4.755 2.845 6.020 ;
      RECT 4.515 4.755 4.685 6.020 ;
      RECT 6.355 4.755 6.525 6.020 ;
      RECT 7.275 4.755 7.445 6.020 ;
      RECT 9.115 4.755 9.285 6.020 ;
      RECT 10.955 4.755 11.125 6.020 ;
      RECT 11.875 4.755 12.045 6.020 ;
      RECT 13.715 4.755 13.885 6.020 ;
      RECT 15.555 4.755 15.725 6.020 ;
      RECT 17.395 4.755 17.565 6.020 ;
      RECT 4.515 0.460 4.685 1.135 ;
      RECT 6.355 0.460 6.525 1.135 ;
      RECT 7.275 0.460 7.445 1.135 ;
      RECT 9.115 0.460 9.285 1.135 ;
      RECT 10.955 0.460 11.125 1.135 ;
      RECT 11.875 0.460 12.045 1.135 ;
      RECT 13.715 0.460 13.885 1.135 ;
      RECT 15.555 0.460 15.725 1.135 ;
      RECT 17.395 0.460 17.565 1.135 ;
      RECT 3.135 1.715 3.305 2.045 ;
      RECT 4.975 1.715 5.145 2.045 ;
      RECT 5.895 1.715 6.065 2.045 ;
      RECT 7.735 1.715 7.905 2.045 ;
      RECT 8.655 1.715 8.825 2.045 ;
      RECT 9.575 1.715 9.745 2.045 ;
      RECT 10.495 1.715 10.665 2.045 ;
      RECT 12.335 1.715 12.505 2.045 ;
      RECT 13.255 1.715 13.425 2.045 ;
      RECT 14.175 1.715 14.345 2.045 ;
      RECT 15.095 1.715 15.265 2.045 ;
      RECT 16.015 1.715 16.185 2.045 ;
      RECT 16.935 1.715 17.105 2.045 ;
      RECT 17.855 1.715 18.025 2.045 ;
      RECT 2.675 0.460 2.845 1.135 ;
      RECT 3.595 0.805 3.765 5.765 ;
      RECT 5.435 0.805 5.605 5.765 ;
      RECT 8.195 0.805 8.365 5.765 ;
      RECT 10.035 0.805 10.205 5.765 ;
      RECT 12.795 0.805 12.965 5.765 ;
      RECT 19.235 4.755 19.405 6.020 ;
      RECT 19.235 0.460 19.405 1.135 ;
    LAYER met1 ;
      RECT 0.000 0.000 45.800 0.040 ;
      RECT 2.300 0.040 45.800 0.240 ;
      RECT 2.300 0.240 19.780 0.440 ;
      RECT 0.000 0.440 19.780 0.480 ;
      RECT 45.200 0.240 45.800 1.900 ;
      RECT 3.090 1.720 3.350 1.765 ;
      RECT 3.075 1.765 3.365 1.995 ;
      RECT 3.090 1.995 3.350 2.040 ;
      RECT 3.550 1.720 3.810 1.765 ;
      RECT 3.535 1.765 3.825 1.995 ;
      RECT 3.550 1.995 3.810 2.040 ;
      RECT 5.850 1.720 6.110 1.765 ;
      RECT 4.915 1.765 6.125 1.995 ;
      RECT 5.850 1.995 6.110 2.040 ;
      RECT 9.530 1.720 9.790 1.765 ;
      RECT 7.675 1.765 10.725 1.995 ;
      RECT 9.530 1.995 9.790 2.040 ;
      RECT 15.970 1.720 16.230 1.765 ;
      RECT 12.275 1.765 19.005 1.995 ;
      RECT 15.970 1.995 16.230 2.040 ;
      RECT 5.390 2.180 5.650 2.225 ;
      RECT 5.375 2.225 5.665 2.455 ;
      RECT 5.390 2.455 5.650 2.500 ;
      RECT 9.990 2.180 10.250 2.225 ;
      RECT 8.135 2.225 10.265 2.455 ;
      RECT 9.990 2.455 10.250 2.500 ;
      RECT 16.430 2.180 16.690 2.225 ;
      RECT 12.735 2.225 18.545 2.455 ;
      RECT 16.430 2.455 16.690 2.500 ;
      RECT 0.000 6.000 19.780 6.280 ;
      RECT 2.300 6.280 19.780 6.480 ;
      RECT 2.300 6.480 35.420 6.680 ;
      RECT 0.000 6.680 35.420 6.960 ;
      RECT 7.675 9.125 15.785 9.355 ;
      RECT 5.375 9.585 7.505 9.815 ;
      RECT 4.470 9.540 4.730 9.585 ;
      RECT 2.615 9.585 4.745 9.815 ;
      RECT 4.470 9.815 4.730 9.860 ;
      RECT 23.330 9.540 23.590 9.585 ;
      RECT 8.595 9.585 23.605 9.815 ;
      RECT 23.330 9.815 23.590 9.860 ;
      RECT 3.995 10.045 17.165 10.275 ;
      RECT 20.555 10.045 23.145 10.275 ;
      RECT 3.535 10.505 9.805 10.735 ;
      RECT 14.575 10.505 21.765 10.735 ;
      RECT 32.055 10.505 34.645 10.735 ;
      RECT 11.370 10.460 11.630 10.505 ;
      RECT 11.355 10.505 11.645 10.735 ;
      RECT 11.370 10.735 11.630 10.780 ;
      RECT 25.170 10.460 25.430 10.505 ;
      RECT 25.155 10.505 25.445 10.735 ;
      RECT 25.170 10.735 25.430 10.780 ;
      RECT 28.390 10.460 28.650 10.505 ;
      RECT 28.375 10.505 28.665 10.735 ;
      RECT 28.390 10.735 28.650 10.780 ;
      RECT 3.075 10.965 16.245 11.195 ;
      RECT 16.415 10.965 18.545 11.195 ;
      RECT 27.455 10.965 30.505 11.195 ;
      RECT 31.135 10.965 33.265 11.195 ;
      RECT 20.110 10.920 20.370 10.965 ;
      RECT 18.715 10.965 22.225 11.195 ;
      RECT 20.110 11.195 20.370 11.240 ;
      RECT 25.630 10.920 25.890 10.965 ;
      RECT 24.695 10.965 25.905 11.195 ;
      RECT 25.630 11.195 25.890 11.240 ;
      RECT 26.090 10.920 26.350 10.965 ;
      RECT 26.075 10.965 26.365 11.195 ;
      RECT 26.090 11.195 26.350 11.240 ;
      RECT 34.830 10.920 35.090 10.965 ;
      RECT 34.815 10.965 35.105 11.195 ;
      RECT 34.830 11.195 35.090 11.240 ;
      RECT 0.000 12.480 35.420 12.960 ;
    LAYER met2 ;
      RECT 45.200 1.300 45.800 1.900 ;
      RECT 3.080 0.715 3.360 2.040 ;
      RECT 3.540 1.405 3.820 2.040 ;
      RECT 5.840 1.405 6.120 2.040 ;
      RECT 9.520 0.715 9.800 2.040 ;
      RECT 15.960 1.405 16.240 2.040 ;
      RECT 5.380 0.715 5.660 2.500 ;
      RECT 9.980 1.405 10.260 2.500 ;
      RECT 16.420 0.715 16.700 2.500 ;
      RECT 1.200 6.280 1.800 6.680 ;
      RECT 4.460 7.195 4.740 9.860 ;
      RECT 23.320 8.575 23.600 9.860 ;
      RECT 11.360 7.885 11.640 10.780 ;
      RECT 25.160 7.885 25.440 10.780 ;
      RECT 28.380 8.575 28.660 10.780 ;
      RECT 20.100 7.885 20.380 11.240 ;
      RECT 25.620 8.575 25.900 11.240 ;
      RECT 26.080 7.885 26.360 11.240 ;
      RECT 34.820 7.195 35.100 11.240 ;
      RECT 0.300 0.040 0.900 12.920 ;
    LAYER met3 ;
      RECT 2.845 0.730 3.020 1.070 ;
      RECT 3.420 0.730 3.595 1.070 ;
      RECT 5.320 0.730 9.860 1.070 ;
      RECT 3.480 1.420 6.180 1.760 ;
      RECT 9.920 1.420 16.300 1.760 ;
      RECT 4.400 7.210 35.160 7.550 ;
      RECT 11.125 7.900 11.300 8.240 ;
      RECT 11.700 7.900 11.875 8.240 ;
      RECT 25.845 7.900 26.020 8.240 ;
      RECT 26.420 7.900 26.595 8.240 ;
      RECT 37.420 1.200 45.900 2.000 ;
      RECT 37.420 2.000 44.700 8.480 ;
      RECT 23.085 8.590 23.260 8.930 ;
      RECT 23.660 8.590 23.835 8.930 ;
      RECT 25.560 8.590 28.720 8.930 ;
    LAYER met4 ;
      RECT 35.620 0.700 38.160 1.340 ;
      RECT 35.620 1.340 44.560 1.940 ;
      RECT 37.560 1.940 44.560 8.340 ;
  END
END gate_test

END LIBRARY
