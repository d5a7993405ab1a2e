VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootstrap
  CLASS BLOCK ;
  FOREIGN bootstrap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 59.190 BY 29.480 ;
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 26.430 14.935 26.690 ;
    END
  END ON
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.165 13.020 21.765 13.280 ;
    END
  END VIN
  PIN BST
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.485 25.970 26.750 26.230 ;
    END
  END BST
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 25.510 19.275 25.770 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 9.845 26.890 10.165 27.150 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 10.670 15.915 10.840 16.665 ;
      RECT 11.310 15.915 11.480 16.665 ;
      RECT 16.540 15.915 16.710 16.665 ;
      RECT 17.180 15.915 17.350 16.665 ;
      RECT 17.820 15.915 17.990 16.665 ;
      RECT 1.050 15.905 1.220 17.675 ;
      RECT 1.840 15.905 2.010 17.675 ;
      RECT 12.200 15.905 12.370 17.675 ;
      RECT 12.840 15.905 13.010 17.675 ;
      RECT 13.480 15.905 13.650 17.675 ;
      RECT 14.370 15.905 14.540 17.675 ;
      RECT 15.010 15.905 15.180 17.675 ;
      RECT 15.650 15.905 15.820 17.675 ;
      RECT 20.240 15.905 20.410 17.675 ;
      RECT 20.880 15.905 21.050 17.675 ;
      RECT 21.520 15.905 21.690 17.675 ;
      RECT 25.860 15.905 26.030 17.675 ;
      RECT 27.150 15.905 27.320 17.675 ;
      RECT 7.070 15.895 7.240 18.685 ;
      RECT 7.860 15.895 8.030 18.685 ;
      RECT 22.410 15.895 22.580 18.685 ;
      RECT 23.050 15.895 23.220 18.685 ;
      RECT 2.730 15.885 2.900 19.695 ;
      RECT 3.370 15.885 3.540 19.695 ;
      RECT 4.010 15.885 4.180 19.695 ;
      RECT 4.900 15.885 5.070 19.695 ;
      RECT 5.540 15.885 5.710 19.695 ;
      RECT 6.180 15.885 6.350 19.695 ;
      RECT 1.445 19.970 1.615 20.320 ;
      RECT 3.050 19.970 3.220 20.320 ;
      RECT 3.690 19.970 3.860 20.320 ;
      RECT 5.220 19.970 5.390 20.320 ;
      RECT 5.860 19.970 6.030 20.320 ;
      RECT 7.465 19.970 7.635 20.320 ;
      RECT 0.180 14.980 8.900 15.390 ;
      RECT 0.180 15.390 0.590 20.780 ;
      RECT 8.490 15.390 8.900 20.780 ;
      RECT 0.180 20.780 8.900 21.190 ;
      RECT 18.710 15.845 18.880 23.735 ;
      RECT 19.350 15.845 19.520 23.735 ;
      RECT 28.040 15.845 28.210 23.735 ;
      RECT 29.330 15.845 29.500 23.735 ;
      RECT 10.990 23.970 11.160 24.320 ;
      RECT 12.520 23.970 12.690 24.320 ;
      RECT 13.160 23.970 13.330 24.320 ;
      RECT 14.690 23.970 14.860 24.320 ;
      RECT 15.330 23.970 15.500 24.320 ;
      RECT 16.860 23.970 17.030 24.320 ;
      RECT 17.500 23.970 17.670 24.320 ;
      RECT 19.030 23.970 19.200 24.320 ;
      RECT 20.560 23.970 20.730 24.320 ;
      RECT 21.200 23.970 21.370 24.320 ;
      RECT 22.730 23.970 22.900 24.320 ;
      RECT 26.505 23.970 26.675 24.320 ;
      RECT 28.685 23.970 28.855 24.320 ;
      RECT 9.800 14.980 24.090 15.390 ;
      RECT 9.800 15.390 10.210 24.780 ;
      RECT 23.680 15.390 24.090 24.780 ;
      RECT 9.800 24.780 24.090 25.190 ;
      RECT 24.990 14.980 30.370 15.390 ;
      RECT 24.990 15.390 25.400 24.780 ;
      RECT 29.960 15.390 30.370 24.780 ;
      RECT 24.990 24.780 30.370 25.190 ;
    LAYER met1 ;
      RECT 10.625 14.370 10.885 16.615 ;
      RECT 11.265 11.150 11.525 16.615 ;
      RECT 16.495 12.530 16.755 16.615 ;
      RECT 17.135 14.370 17.395 16.615 ;
      RECT 17.775 9.770 18.035 16.615 ;
      RECT 1.005 13.450 1.265 17.655 ;
      RECT 1.795 11.150 2.055 17.655 ;
      RECT 12.155 10.230 12.415 17.655 ;
      RECT 12.795 14.370 13.055 17.655 ;
      RECT 13.435 10.230 13.695 17.655 ;
      RECT 14.325 11.610 14.585 17.655 ;
      RECT 14.965 14.370 15.225 17.655 ;
      RECT 15.605 11.610 15.865 17.655 ;
      RECT 20.195 12.990 20.455 17.655 ;
      RECT 20.835 12.530 21.095 17.655 ;
      RECT 21.475 12.990 21.735 17.655 ;
      RECT 25.815 13.450 26.075 17.655 ;
      RECT 27.105 12.070 27.365 17.655 ;
      RECT 7.025 13.450 7.285 18.695 ;
      RECT 7.815 10.690 8.075 18.695 ;
      RECT 22.365 12.530 22.625 18.695 ;
      RECT 23.005 10.690 23.265 18.695 ;
      RECT 2.685 10.230 2.945 19.735 ;
      RECT 3.325 8.850 3.585 19.735 ;
      RECT 3.965 13.450 4.225 19.735 ;
      RECT 4.855 11.610 5.115 19.735 ;
      RECT 5.495 9.310 5.755 19.735 ;
      RECT 6.135 13.450 6.395 19.735 ;
      RECT 18.665 9.770 18.925 23.715 ;
      RECT 19.305 13.910 19.565 23.715 ;
      RECT 27.995 12.070 28.255 23.715 ;
      RECT 29.285 13.910 29.545 23.715 ;
      RECT 0.255 13.450 0.515 14.980 ;
      RECT 0.180 14.980 0.590 21.190 ;
      RECT 0.255 21.190 0.515 25.800 ;
      RECT 18.985 24.000 19.245 25.800 ;
      RECT 20.515 24.000 20.775 26.260 ;
      RECT 24.410 13.910 24.670 26.260 ;
      RECT 26.460 24.000 26.720 26.260 ;
      RECT 1.400 20.000 1.660 26.720 ;
      RECT 5.175 20.000 5.435 26.720 ;
      RECT 10.945 24.000 11.205 26.720 ;
      RECT 14.645 24.000 14.905 26.720 ;
      RECT 9.875 14.370 10.135 14.980 ;
      RECT 9.800 14.980 10.210 25.190 ;
      RECT 9.875 25.190 10.135 27.180 ;
      RECT 25.065 12.070 25.325 14.980 ;
      RECT 24.990 14.980 25.400 25.190 ;
      RECT 25.065 25.190 25.325 27.640 ;
      RECT 3.645 20.000 3.905 28.100 ;
      RECT 11.710 11.610 11.970 28.100 ;
      RECT 13.115 24.000 13.375 28.100 ;
      RECT 16.815 24.000 17.075 28.100 ;
      RECT 17.455 24.000 17.715 28.100 ;
      RECT 3.005 20.000 3.265 28.560 ;
      RECT 6.580 11.150 6.840 28.560 ;
      RECT 12.475 24.000 12.735 28.560 ;
      RECT 18.220 10.690 18.480 29.020 ;
      RECT 28.640 24.000 28.900 29.020 ;
      RECT 5.815 20.000 6.075 29.480 ;
      RECT 7.420 20.000 7.680 29.480 ;
      RECT 13.880 10.230 14.140 29.480 ;
      RECT 15.285 24.000 15.545 29.480 ;
      RECT 21.155 24.000 21.415 29.480 ;
      RECT 22.685 24.000 22.945 29.480 ;
    LAYER met2 ;
      RECT 3.295 8.880 3.615 9.140 ;
      RECT 5.465 9.340 5.785 9.600 ;
      RECT 17.745 9.800 18.955 10.060 ;
      RECT 2.655 10.260 14.170 10.520 ;
      RECT 7.785 10.720 23.295 10.980 ;
      RECT 1.765 11.180 11.555 11.440 ;
      RECT 4.825 11.640 15.895 11.900 ;
      RECT 32.065 12.045 32.435 12.100 ;
      RECT 25.035 12.100 32.435 12.360 ;
      RECT 32.065 12.360 32.435 12.415 ;
      RECT 33.325 12.505 33.695 12.560 ;
      RECT 16.465 12.560 33.695 12.820 ;
      RECT 33.325 12.820 33.695 12.875 ;
      RECT 0.225 13.480 26.105 13.740 ;
      RECT 19.275 13.940 29.575 14.200 ;
      RECT 9.845 14.400 17.425 14.660 ;
      RECT 25.035 27.350 25.355 27.610 ;
      RECT 3.615 27.810 17.745 28.070 ;
      RECT 2.975 28.270 12.765 28.530 ;
      RECT 18.190 28.730 28.930 28.990 ;
      RECT 5.785 29.190 22.975 29.450 ;
    LAYER met3 ;
      RECT 31.950 11.930 32.550 12.530 ;
      RECT 33.810 0.000 59.190 12.390 ;
      RECT 33.210 12.390 59.190 12.990 ;
      RECT 33.810 12.990 59.190 25.380 ;
    LAYER met4 ;
      RECT 33.950 0.140 59.050 11.930 ;
      RECT 31.950 11.930 59.050 12.530 ;
      RECT 33.950 12.530 59.050 25.240 ;
  END
END bootstrap

END LIBRARY
