VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_1
  CLASS BLOCK ;
  FOREIGN bpswitch_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 22.650 BY 17.730 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.860 13.360 15.380 13.700 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.020 11.980 6.180 12.320 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.545 8.980 8.865 9.240 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.225 0.490 8.545 0.750 ;
    END
  END VIN
  PIN VREFP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.345 10.360 2.665 10.620 ;
    END
  END VREFP
  PIN PLATE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.885 0.950 9.185 1.210 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 17.290 2.300 17.690 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 11.290 2.300 11.690 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 8.300 2.835 8.470 3.245 ;
      RECT 8.940 2.835 9.110 3.245 ;
      RECT 6.770 2.855 6.940 3.945 ;
      RECT 7.410 2.855 7.580 3.945 ;
      RECT 7.090 4.180 7.260 4.530 ;
      RECT 8.620 4.180 8.790 4.530 ;
      RECT 5.900 1.990 9.980 2.400 ;
      RECT 5.900 2.400 6.310 4.990 ;
      RECT 9.570 2.400 9.980 4.990 ;
      RECT 5.900 4.990 9.980 5.400 ;
      RECT 3.170 2.895 3.340 6.705 ;
      RECT 3.960 2.895 4.130 6.705 ;
      RECT 3.565 6.980 3.735 7.330 ;
      RECT 2.300 1.990 5.000 2.400 ;
      RECT 2.300 2.400 2.710 7.790 ;
      RECT 4.590 2.400 5.000 7.790 ;
      RECT 2.300 7.790 5.000 8.200 ;
      RECT 2.300 11.420 20.700 11.710 ;
      RECT 2.675 11.710 2.845 12.385 ;
      RECT 6.355 11.710 6.525 12.385 ;
      RECT 8.195 11.710 8.365 12.385 ;
      RECT 10.035 11.710 10.205 12.385 ;
      RECT 12.795 11.710 12.965 12.385 ;
      RECT 14.635 11.710 14.805 12.385 ;
      RECT 18.315 11.710 18.485 12.385 ;
      RECT 19.235 11.710 19.405 12.385 ;
      RECT 4.515 12.055 4.685 13.260 ;
      RECT 7.275 12.055 7.445 13.260 ;
      RECT 11.875 12.055 12.045 13.260 ;
      RECT 15.555 12.055 15.725 13.260 ;
      RECT 16.475 12.055 16.645 13.260 ;
      RECT 3.135 12.965 3.305 13.295 ;
      RECT 5.895 12.965 6.065 13.295 ;
      RECT 10.495 12.965 10.665 13.295 ;
      RECT 17.855 12.965 18.025 13.295 ;
      RECT 19.695 12.965 19.865 13.295 ;
      RECT 4.975 13.425 5.145 13.755 ;
      RECT 7.735 13.425 7.905 13.755 ;
      RECT 8.655 13.425 8.825 13.755 ;
      RECT 12.335 13.425 12.505 13.755 ;
      RECT 15.095 13.425 15.265 13.755 ;
      RECT 16.935 13.425 17.105 13.755 ;
      RECT 13.255 13.885 13.425 14.215 ;
      RECT 14.175 13.885 14.345 14.215 ;
      RECT 3.595 12.055 3.765 17.015 ;
      RECT 5.435 13.000 5.605 17.015 ;
      RECT 9.115 12.055 9.285 17.015 ;
      RECT 10.955 12.055 11.125 17.015 ;
      RECT 13.715 12.055 13.885 17.015 ;
      RECT 17.395 13.000 17.565 17.015 ;
      RECT 20.155 12.055 20.325 17.015 ;
      RECT 2.675 16.005 2.845 17.270 ;
      RECT 4.515 16.005 4.685 17.270 ;
      RECT 6.355 16.005 6.525 17.270 ;
      RECT 7.275 16.005 7.445 17.270 ;
      RECT 10.035 16.005 10.205 17.270 ;
      RECT 11.875 16.005 12.045 17.270 ;
      RECT 15.555 16.005 15.725 17.270 ;
      RECT 16.475 16.005 16.645 17.270 ;
      RECT 18.315 16.005 18.485 17.270 ;
      RECT 19.235 16.005 19.405 17.270 ;
      RECT 2.300 17.270 20.700 17.560 ;
    LAYER met1 ;
      RECT 8.255 0.460 8.515 3.185 ;
      RECT 8.895 0.920 9.155 3.185 ;
      RECT 6.725 1.380 6.985 3.905 ;
      RECT 7.365 0.920 7.625 3.905 ;
      RECT 3.125 0.000 3.385 6.745 ;
      RECT 3.915 0.920 4.175 6.745 ;
      RECT 5.975 1.380 6.235 1.990 ;
      RECT 5.900 1.990 6.310 5.400 ;
      RECT 5.975 5.400 6.235 8.810 ;
      RECT 8.575 4.210 8.835 9.270 ;
      RECT 7.045 4.210 7.305 9.730 ;
      RECT 3.520 7.010 3.780 10.190 ;
      RECT 2.375 0.000 2.635 1.990 ;
      RECT 2.300 1.990 2.710 8.200 ;
      RECT 2.375 8.200 2.635 10.650 ;
      RECT 0.400 8.450 0.800 11.250 ;
      RECT 0.000 11.250 20.700 11.290 ;
      RECT 2.300 11.290 20.700 11.690 ;
      RECT 0.000 11.690 20.700 11.730 ;
      RECT 3.090 12.970 3.350 13.015 ;
      RECT 3.075 13.015 3.365 13.245 ;
      RECT 3.090 13.245 3.350 13.290 ;
      RECT 3.550 12.970 3.810 13.015 ;
      RECT 3.535 13.015 3.825 13.245 ;
      RECT 3.550 13.245 3.810 13.290 ;
      RECT 5.390 12.970 5.650 13.015 ;
      RECT 4.455 13.015 5.665 13.245 ;
      RECT 5.390 13.245 5.650 13.290 ;
      RECT 5.850 12.970 6.110 13.015 ;
      RECT 5.835 13.015 6.125 13.245 ;
      RECT 5.850 13.245 6.110 13.290 ;
      RECT 9.070 12.970 9.330 13.015 ;
      RECT 7.215 13.015 9.345 13.245 ;
      RECT 9.070 13.245 9.330 13.290 ;
      RECT 10.450 12.970 10.710 13.015 ;
      RECT 10.435 13.015 10.725 13.245 ;
      RECT 10.450 13.245 10.710 13.290 ;
      RECT 10.910 12.970 11.170 13.015 ;
      RECT 10.895 13.015 11.185 13.245 ;
      RECT 10.910 13.245 11.170 13.290 ;
      RECT 13.670 12.970 13.930 13.015 ;
      RECT 11.815 13.015 15.785 13.245 ;
      RECT 13.670 13.245 13.930 13.290 ;
      RECT 17.350 12.970 17.610 13.015 ;
      RECT 16.415 13.015 17.625 13.245 ;
      RECT 17.350 13.245 17.610 13.290 ;
      RECT 17.810 12.970 18.070 13.015 ;
      RECT 17.795 13.015 18.085 13.245 ;
      RECT 17.810 13.245 18.070 13.290 ;
      RECT 19.650 12.970 19.910 13.015 ;
      RECT 19.635 13.015 19.925 13.245 ;
      RECT 19.650 13.245 19.910 13.290 ;
      RECT 20.110 12.970 20.370 13.015 ;
      RECT 20.095 13.015 20.385 13.245 ;
      RECT 20.110 13.245 20.370 13.290 ;
      RECT 4.930 13.430 5.190 13.475 ;
      RECT 4.915 13.475 5.205 13.705 ;
      RECT 4.930 13.705 5.190 13.750 ;
      RECT 7.690 13.430 7.950 13.475 ;
      RECT 7.675 13.475 7.965 13.705 ;
      RECT 7.690 13.705 7.950 13.750 ;
      RECT 8.610 13.430 8.870 13.475 ;
      RECT 8.595 13.475 8.885 13.705 ;
      RECT 8.610 13.705 8.870 13.750 ;
      RECT 15.050 13.430 15.310 13.475 ;
      RECT 12.275 13.475 15.325 13.705 ;
      RECT 15.050 13.705 15.310 13.750 ;
      RECT 16.890 13.430 17.150 13.475 ;
      RECT 16.875 13.475 17.165 13.705 ;
      RECT 16.890 13.705 17.150 13.750 ;
      RECT 14.130 13.890 14.390 13.935 ;
      RECT 13.195 13.935 14.405 14.165 ;
      RECT 14.130 14.165 14.390 14.210 ;
      RECT 0.000 17.250 20.700 17.290 ;
      RECT 2.300 17.290 20.700 17.690 ;
      RECT 0.000 17.690 20.700 17.730 ;
    LAYER met2 ;
      RECT 2.345 0.030 3.415 0.290 ;
      RECT 5.945 1.410 7.015 1.670 ;
      RECT 0.400 8.510 0.800 8.520 ;
      RECT 0.400 8.520 6.265 8.780 ;
      RECT 0.400 8.780 0.800 8.790 ;
      RECT 22.200 9.430 22.600 9.440 ;
      RECT 7.015 9.440 22.600 9.700 ;
      RECT 22.200 9.700 22.600 9.710 ;
      RECT 21.300 9.890 21.700 9.900 ;
      RECT 3.490 9.900 21.700 10.160 ;
      RECT 21.300 10.160 21.700 10.170 ;
      RECT 3.080 11.965 3.360 13.290 ;
      RECT 3.540 12.655 3.820 13.290 ;
      RECT 5.840 11.965 6.120 13.290 ;
      RECT 17.340 12.655 17.620 13.290 ;
      RECT 19.640 12.655 19.920 13.290 ;
      RECT 20.100 11.965 20.380 13.290 ;
      RECT 4.920 13.345 5.200 13.750 ;
      RECT 8.600 11.965 8.880 13.750 ;
      RECT 15.040 13.345 15.320 13.750 ;
      RECT 14.120 12.655 14.400 14.210 ;
      RECT 5.380 12.970 5.660 14.405 ;
      RECT 7.680 13.430 7.960 14.405 ;
      RECT 9.060 12.970 9.340 14.405 ;
      RECT 10.440 12.970 10.720 14.405 ;
      RECT 13.660 12.970 13.940 14.405 ;
      RECT 16.880 13.430 17.160 14.405 ;
      RECT 10.900 12.970 11.180 15.095 ;
      RECT 17.800 12.970 18.080 15.095 ;
    LAYER met3 ;
      RECT 22.150 9.320 22.650 9.820 ;
      RECT 21.250 9.780 21.750 10.280 ;
      RECT 8.540 11.980 22.600 12.320 ;
      RECT 3.480 12.670 14.460 13.010 ;
      RECT 17.280 12.670 19.980 13.010 ;
      RECT 5.320 14.050 8.020 14.390 ;
      RECT 9.000 14.050 10.780 14.390 ;
      RECT 13.600 14.050 17.220 14.390 ;
      RECT 10.840 14.740 21.700 15.080 ;
    LAYER met4 ;
      RECT 22.200 9.370 22.600 12.350 ;
      RECT 21.300 9.830 21.700 15.110 ;
  END
END bpswitch_1

END LIBRARY
