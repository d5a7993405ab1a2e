VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_4
  CLASS BLOCK ;
  FOREIGN bpswitch_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 41.920 BY 20.770 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 15.420 21.075 15.680 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.840 16.800 25.415 17.060 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.915 14.960 35.235 15.220 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.595 2.330 34.915 2.590 ;
    END
  END VIN
  PIN VREFP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 37.295 20.020 37.615 20.280 ;
    END
  END VREFP
  PIN PLATE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.705 4.170 39.655 4.430 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 14.500 0.545 14.760 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 18.155 20.480 18.475 20.740 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 34.670 8.805 34.840 9.555 ;
      RECT 35.310 8.805 35.480 9.555 ;
      RECT 11.030 8.825 11.200 9.575 ;
      RECT 12.320 8.825 12.490 9.575 ;
      RECT 22.680 8.905 22.850 9.655 ;
      RECT 23.320 8.905 23.490 9.655 ;
      RECT 31.610 8.780 31.780 9.850 ;
      RECT 32.250 8.780 32.420 9.850 ;
      RECT 18.980 8.865 19.150 9.955 ;
      RECT 19.620 8.865 19.790 9.955 ;
      RECT 20.510 8.865 20.680 9.955 ;
      RECT 21.150 8.865 21.320 9.955 ;
      RECT 21.790 8.865 21.960 9.955 ;
      RECT 24.210 8.865 24.380 9.955 ;
      RECT 24.850 8.865 25.020 9.955 ;
      RECT 25.490 8.865 25.660 9.955 ;
      RECT 26.380 8.865 26.550 9.955 ;
      RECT 27.020 8.865 27.190 9.955 ;
      RECT 33.140 8.865 33.310 10.295 ;
      RECT 33.780 8.865 33.950 10.295 ;
      RECT 2.730 8.905 2.900 10.335 ;
      RECT 3.520 8.905 3.690 10.335 ;
      RECT 4.310 8.905 4.480 10.335 ;
      RECT 6.880 8.905 7.050 10.335 ;
      RECT 7.670 8.905 7.840 10.335 ;
      RECT 8.460 8.905 8.630 10.335 ;
      RECT 13.210 8.785 13.380 10.555 ;
      RECT 14.000 8.785 14.170 10.555 ;
      RECT 1.050 8.895 1.220 10.665 ;
      RECT 1.840 8.895 2.010 10.665 ;
      RECT 5.200 8.895 5.370 10.665 ;
      RECT 5.990 8.895 6.160 10.665 ;
      RECT 9.350 8.895 9.520 10.665 ;
      RECT 10.140 8.895 10.310 10.665 ;
      RECT 14.890 8.895 15.060 10.665 ;
      RECT 15.530 8.895 15.700 10.665 ;
      RECT 16.170 8.895 16.340 10.665 ;
      RECT 27.910 8.895 28.080 10.665 ;
      RECT 28.550 8.895 28.720 10.665 ;
      RECT 29.440 8.895 29.610 10.665 ;
      RECT 30.080 8.895 30.250 10.665 ;
      RECT 30.720 8.895 30.890 10.665 ;
      RECT 1.445 10.960 1.615 11.310 ;
      RECT 3.125 10.960 3.295 11.310 ;
      RECT 3.915 10.960 4.085 11.310 ;
      RECT 5.595 10.960 5.765 11.310 ;
      RECT 7.275 10.960 7.445 11.310 ;
      RECT 8.065 10.960 8.235 11.310 ;
      RECT 9.745 10.960 9.915 11.310 ;
      RECT 11.675 10.960 11.845 11.310 ;
      RECT 13.605 10.960 13.775 11.310 ;
      RECT 15.210 10.960 15.380 11.310 ;
      RECT 15.850 10.960 16.020 11.310 ;
      RECT 19.300 10.960 19.470 11.310 ;
      RECT 20.830 10.960 21.000 11.310 ;
      RECT 21.470 10.960 21.640 11.310 ;
      RECT 23.000 10.960 23.170 11.310 ;
      RECT 24.530 10.960 24.700 11.310 ;
      RECT 25.170 10.960 25.340 11.310 ;
      RECT 26.700 10.960 26.870 11.310 ;
      RECT 28.230 10.960 28.400 11.310 ;
      RECT 29.760 10.960 29.930 11.310 ;
      RECT 30.400 10.960 30.570 11.310 ;
      RECT 31.930 10.960 32.100 11.310 ;
      RECT 33.460 10.960 33.630 11.310 ;
      RECT 34.990 10.960 35.160 11.310 ;
      RECT 0.180 7.970 17.210 8.380 ;
      RECT 0.180 8.380 0.590 11.770 ;
      RECT 16.800 8.380 17.210 11.770 ;
      RECT 0.180 11.770 17.210 12.180 ;
      RECT 18.110 7.970 36.350 8.380 ;
      RECT 18.110 8.380 18.520 11.770 ;
      RECT 35.940 8.380 36.350 11.770 ;
      RECT 18.110 11.770 36.350 12.180 ;
      RECT 38.120 8.875 38.290 12.685 ;
      RECT 39.410 8.875 39.580 12.685 ;
      RECT 40.700 8.875 40.870 12.685 ;
      RECT 38.765 12.960 38.935 13.310 ;
      RECT 40.055 12.960 40.225 13.310 ;
      RECT 37.250 7.970 41.740 8.380 ;
      RECT 37.250 8.380 37.660 13.770 ;
      RECT 41.330 8.380 41.740 13.770 ;
      RECT 37.250 13.770 41.740 14.180 ;
    LAYER met1 ;
      RECT 34.625 2.300 34.885 9.505 ;
      RECT 35.265 4.140 35.525 9.505 ;
      RECT 10.985 2.760 11.245 9.525 ;
      RECT 12.275 4.600 12.535 9.525 ;
      RECT 22.635 7.360 22.895 9.605 ;
      RECT 23.275 3.680 23.535 9.605 ;
      RECT 31.565 7.360 31.825 9.820 ;
      RECT 32.205 5.980 32.465 9.820 ;
      RECT 18.935 7.360 19.195 9.915 ;
      RECT 19.575 6.900 19.835 9.915 ;
      RECT 20.465 3.220 20.725 9.915 ;
      RECT 21.105 0.000 21.365 9.915 ;
      RECT 21.745 7.360 22.005 9.915 ;
      RECT 24.165 6.440 24.425 9.915 ;
      RECT 24.805 1.380 25.065 9.915 ;
      RECT 25.445 7.360 25.705 9.915 ;
      RECT 26.335 7.360 26.595 9.915 ;
      RECT 26.975 5.520 27.235 9.915 ;
      RECT 33.095 7.360 33.355 10.265 ;
      RECT 33.735 4.140 33.995 10.265 ;
      RECT 2.685 3.220 2.945 10.305 ;
      RECT 3.475 2.760 3.735 10.305 ;
      RECT 4.265 3.220 4.525 10.305 ;
      RECT 6.835 6.440 7.095 10.305 ;
      RECT 7.625 2.760 7.885 10.305 ;
      RECT 8.415 6.440 8.675 10.305 ;
      RECT 13.165 2.760 13.425 10.535 ;
      RECT 13.955 5.060 14.215 10.535 ;
      RECT 1.005 2.760 1.265 10.645 ;
      RECT 1.795 6.900 2.055 10.645 ;
      RECT 5.155 2.760 5.415 10.645 ;
      RECT 5.945 3.680 6.205 10.645 ;
      RECT 9.305 2.760 9.565 10.645 ;
      RECT 10.095 5.520 10.355 10.645 ;
      RECT 14.845 5.980 15.105 10.645 ;
      RECT 15.485 0.920 15.745 10.645 ;
      RECT 16.125 2.760 16.385 10.645 ;
      RECT 27.865 7.360 28.125 10.645 ;
      RECT 28.505 4.600 28.765 10.645 ;
      RECT 29.395 5.060 29.655 10.645 ;
      RECT 30.035 0.460 30.295 10.645 ;
      RECT 30.675 7.360 30.935 10.645 ;
      RECT 38.075 1.840 38.335 12.725 ;
      RECT 39.365 4.140 39.625 12.725 ;
      RECT 40.655 1.840 40.915 12.725 ;
      RECT 0.255 2.760 0.515 7.970 ;
      RECT 0.180 7.970 0.590 12.180 ;
      RECT 0.255 12.180 0.515 14.790 ;
      RECT 34.945 10.990 35.205 15.250 ;
      RECT 1.400 10.990 1.660 15.710 ;
      RECT 3.080 10.990 3.340 15.710 ;
      RECT 19.255 10.990 19.515 15.710 ;
      RECT 20.785 10.990 21.045 15.710 ;
      RECT 7.230 10.990 7.490 16.170 ;
      RECT 12.720 6.900 12.980 16.170 ;
      RECT 24.485 10.990 24.745 16.170 ;
      RECT 15.805 10.990 16.065 16.630 ;
      RECT 20.020 6.440 20.280 16.630 ;
      RECT 31.885 10.990 32.145 16.630 ;
      RECT 3.870 10.990 4.130 17.090 ;
      RECT 8.020 10.990 8.280 17.090 ;
      RECT 21.425 10.990 21.685 17.090 ;
      RECT 25.125 10.990 25.385 17.090 ;
      RECT 9.700 10.990 9.960 17.550 ;
      RECT 22.190 5.980 22.450 17.550 ;
      RECT 26.655 10.990 26.915 17.550 ;
      RECT 33.415 10.990 33.675 17.550 ;
      RECT 17.530 5.520 17.790 18.010 ;
      RECT 29.715 10.990 29.975 18.010 ;
      RECT 11.630 10.990 11.890 18.470 ;
      RECT 25.890 5.060 26.150 18.470 ;
      RECT 28.185 10.990 28.445 18.470 ;
      RECT 38.720 12.990 38.980 18.470 ;
      RECT 40.010 12.990 40.270 18.470 ;
      RECT 15.165 10.990 15.425 18.930 ;
      RECT 23.720 4.600 23.980 18.930 ;
      RECT 13.560 10.990 13.820 19.390 ;
      RECT 14.400 3.680 14.660 19.390 ;
      RECT 30.355 10.990 30.615 19.390 ;
      RECT 5.550 10.990 5.810 19.850 ;
      RECT 10.540 3.220 10.800 19.850 ;
      RECT 22.955 10.990 23.215 19.850 ;
      RECT 37.325 1.840 37.585 7.970 ;
      RECT 37.250 7.970 37.660 14.180 ;
      RECT 37.325 14.180 37.585 20.310 ;
      RECT 18.185 7.360 18.445 7.970 ;
      RECT 18.110 7.970 18.520 12.180 ;
      RECT 18.185 12.180 18.445 20.770 ;
    LAYER met2 ;
      RECT 21.075 0.030 21.395 0.290 ;
      RECT 30.005 0.490 30.325 0.750 ;
      RECT 15.455 0.950 15.775 1.210 ;
      RECT 24.775 1.410 25.095 1.670 ;
      RECT 37.295 1.870 40.945 2.130 ;
      RECT 0.225 2.790 16.415 3.050 ;
      RECT 2.655 3.250 20.755 3.510 ;
      RECT 5.915 3.710 23.565 3.970 ;
      RECT 12.245 4.630 28.795 4.890 ;
      RECT 13.925 5.090 29.685 5.350 ;
      RECT 10.065 5.550 27.265 5.810 ;
      RECT 14.815 6.010 32.495 6.270 ;
      RECT 6.805 6.470 24.455 6.730 ;
      RECT 1.765 6.930 19.865 7.190 ;
      RECT 18.155 7.390 33.385 7.650 ;
      RECT 7.200 15.880 24.775 16.140 ;
      RECT 15.775 16.340 32.175 16.600 ;
      RECT 9.670 17.260 33.705 17.520 ;
      RECT 17.500 17.720 30.005 17.980 ;
      RECT 11.600 18.180 40.300 18.440 ;
      RECT 15.135 18.640 24.010 18.900 ;
      RECT 13.530 19.100 30.645 19.360 ;
      RECT 5.520 19.560 23.245 19.820 ;
  END
END bpswitch_4

END LIBRARY
