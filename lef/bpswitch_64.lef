VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_64
  CLASS BLOCK ;
  FOREIGN bpswitch_64 0 0 ;
  ORIGIN 0 0 ;
  SIZE 82.220 BY 25.930 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 20.580 32.325 20.840 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.840 21.960 37.305 22.220 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.515 20.120 57.475 20.380 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.195 5.090 57.795 5.350 ;
    END
  END VIN
  PIN VREFP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 59.535 25.180 59.855 25.440 ;
    END
  END VREFP
  PIN PLATE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.385 6.930 79.955 7.190 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 19.660 0.545 19.920 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 29.405 25.640 29.725 25.900 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 29.360 10.730 58.590 11.140 ;
      RECT 29.360 18.930 58.590 19.340 ;
      RECT 58.180 11.140 58.590 18.930 ;
      RECT 50.650 11.565 50.820 14.355 ;
      RECT 51.290 11.565 51.460 14.355 ;
      RECT 51.930 11.565 52.100 14.355 ;
      RECT 52.820 11.575 52.990 14.705 ;
      RECT 53.460 11.575 53.630 14.705 ;
      RECT 54.100 11.575 54.270 14.705 ;
      RECT 54.740 11.575 54.910 14.705 ;
      RECT 55.380 11.575 55.550 14.705 ;
      RECT 56.270 11.575 56.440 14.705 ;
      RECT 56.910 11.575 57.080 14.705 ;
      RECT 57.550 11.575 57.720 14.705 ;
      RECT 41.330 11.635 41.500 15.445 ;
      RECT 41.970 11.635 42.140 15.445 ;
      RECT 42.610 11.635 42.780 15.445 ;
      RECT 43.500 11.635 43.670 15.445 ;
      RECT 44.140 11.635 44.310 15.445 ;
      RECT 44.780 11.635 44.950 15.445 ;
      RECT 45.670 11.635 45.840 15.445 ;
      RECT 46.310 11.635 46.480 15.445 ;
      RECT 46.950 11.635 47.120 15.445 ;
      RECT 47.840 11.635 48.010 15.445 ;
      RECT 48.480 11.635 48.650 15.445 ;
      RECT 49.120 11.635 49.290 15.445 ;
      RECT 60.360 11.635 60.530 15.445 ;
      RECT 61.650 11.635 61.820 15.445 ;
      RECT 62.940 11.635 63.110 15.445 ;
      RECT 64.230 11.635 64.400 15.445 ;
      RECT 65.520 11.635 65.690 15.445 ;
      RECT 66.810 11.635 66.980 15.445 ;
      RECT 68.100 11.635 68.270 15.445 ;
      RECT 69.390 11.635 69.560 15.445 ;
      RECT 70.680 11.635 70.850 15.445 ;
      RECT 71.970 11.635 72.140 15.445 ;
      RECT 73.260 11.635 73.430 15.445 ;
      RECT 74.550 11.635 74.720 15.445 ;
      RECT 75.840 11.635 76.010 15.445 ;
      RECT 77.130 11.635 77.300 15.445 ;
      RECT 78.420 11.635 78.590 15.445 ;
      RECT 79.710 11.635 79.880 15.445 ;
      RECT 81.000 11.635 81.170 15.445 ;
      RECT 61.005 15.720 61.175 16.070 ;
      RECT 62.295 15.720 62.465 16.070 ;
      RECT 63.585 15.720 63.755 16.070 ;
      RECT 64.875 15.720 65.045 16.070 ;
      RECT 66.165 15.720 66.335 16.070 ;
      RECT 67.455 15.720 67.625 16.070 ;
      RECT 68.745 15.720 68.915 16.070 ;
      RECT 70.035 15.720 70.205 16.070 ;
      RECT 71.325 15.720 71.495 16.070 ;
      RECT 72.615 15.720 72.785 16.070 ;
      RECT 73.905 15.720 74.075 16.070 ;
      RECT 75.195 15.720 75.365 16.070 ;
      RECT 76.485 15.720 76.655 16.070 ;
      RECT 77.775 15.720 77.945 16.070 ;
      RECT 79.065 15.720 79.235 16.070 ;
      RECT 80.355 15.720 80.525 16.070 ;
      RECT 59.490 10.730 82.040 11.140 ;
      RECT 59.490 11.140 59.900 16.530 ;
      RECT 81.630 11.140 82.040 16.530 ;
      RECT 59.490 16.530 82.040 16.940 ;
      RECT 41.650 18.120 41.820 18.470 ;
      RECT 42.290 18.120 42.460 18.470 ;
      RECT 43.820 18.120 43.990 18.470 ;
      RECT 44.460 18.120 44.630 18.470 ;
      RECT 45.990 18.120 46.160 18.470 ;
      RECT 46.630 18.120 46.800 18.470 ;
      RECT 48.160 18.120 48.330 18.470 ;
      RECT 48.800 18.120 48.970 18.470 ;
      RECT 50.330 18.120 50.500 18.470 ;
      RECT 50.970 18.120 51.140 18.470 ;
      RECT 51.610 18.120 51.780 18.470 ;
      RECT 53.140 18.120 53.310 18.470 ;
      RECT 53.780 18.120 53.950 18.470 ;
      RECT 54.420 18.120 54.590 18.470 ;
      RECT 55.060 18.120 55.230 18.470 ;
      RECT 56.590 18.120 56.760 18.470 ;
      RECT 57.230 18.120 57.400 18.470 ;
      RECT 50.010 11.565 50.180 14.355 ;
      RECT 29.360 11.140 29.770 18.930 ;
      RECT 34.570 11.635 34.740 15.445 ;
      RECT 35.210 11.635 35.380 15.445 ;
      RECT 14.690 11.585 14.860 12.335 ;
      RECT 31.760 11.575 31.930 14.705 ;
      RECT 32.400 11.575 32.570 14.705 ;
      RECT 33.040 11.575 33.210 14.705 ;
      RECT 38.270 11.575 38.440 14.705 ;
      RECT 38.910 11.575 39.080 14.705 ;
      RECT 13.400 11.585 13.570 12.335 ;
      RECT 15.580 11.585 15.750 15.055 ;
      RECT 16.370 11.585 16.540 15.055 ;
      RECT 17.160 11.585 17.330 15.055 ;
      RECT 17.950 11.585 18.120 15.055 ;
      RECT 18.740 11.585 18.910 15.055 ;
      RECT 5.200 11.635 5.370 15.445 ;
      RECT 11.720 11.620 11.890 16.790 ;
      RECT 12.510 11.620 12.680 16.790 ;
      RECT 5.990 11.635 6.160 15.445 ;
      RECT 1.050 11.645 1.220 17.835 ;
      RECT 1.840 11.645 2.010 17.835 ;
      RECT 2.730 11.645 2.900 17.835 ;
      RECT 3.520 11.645 3.690 17.835 ;
      RECT 4.310 11.645 4.480 17.835 ;
      RECT 9.250 11.645 9.420 17.835 ;
      RECT 10.040 11.645 10.210 17.835 ;
      RECT 10.830 11.645 11.000 17.835 ;
      RECT 36.100 11.645 36.270 17.835 ;
      RECT 36.740 11.645 36.910 17.835 ;
      RECT 37.380 11.645 37.550 17.835 ;
      RECT 39.800 11.645 39.970 17.835 ;
      RECT 40.440 11.645 40.610 17.835 ;
      RECT 1.445 18.120 1.615 18.470 ;
      RECT 3.125 18.120 3.295 18.470 ;
      RECT 3.915 18.120 4.085 18.470 ;
      RECT 5.595 18.120 5.765 18.470 ;
      RECT 6.385 18.120 6.555 18.470 ;
      RECT 7.175 18.120 7.345 18.470 ;
      RECT 7.965 18.120 8.135 18.470 ;
      RECT 9.645 18.120 9.815 18.470 ;
      RECT 10.435 18.120 10.605 18.470 ;
      RECT 12.115 18.120 12.285 18.470 ;
      RECT 14.045 18.120 14.215 18.470 ;
      RECT 15.975 18.120 16.145 18.470 ;
      RECT 16.765 18.120 16.935 18.470 ;
      RECT 17.555 18.120 17.725 18.470 ;
      RECT 18.345 18.120 18.515 18.470 ;
      RECT 19.950 18.120 20.120 18.470 ;
      RECT 20.590 18.120 20.760 18.470 ;
      RECT 22.120 18.120 22.290 18.470 ;
      RECT 22.760 18.120 22.930 18.470 ;
      RECT 24.290 18.120 24.460 18.470 ;
      RECT 24.930 18.120 25.100 18.470 ;
      RECT 26.460 18.120 26.630 18.470 ;
      RECT 27.100 18.120 27.270 18.470 ;
      RECT 30.550 18.120 30.720 18.470 ;
      RECT 32.080 18.120 32.250 18.470 ;
      RECT 32.720 18.120 32.890 18.470 ;
      RECT 34.250 18.120 34.420 18.470 ;
      RECT 34.890 18.120 35.060 18.470 ;
      RECT 36.420 18.120 36.590 18.470 ;
      RECT 37.060 18.120 37.230 18.470 ;
      RECT 38.590 18.120 38.760 18.470 ;
      RECT 40.120 18.120 40.290 18.470 ;
      RECT 6.780 11.635 6.950 15.445 ;
      RECT 7.570 11.635 7.740 15.445 ;
      RECT 8.360 11.635 8.530 15.445 ;
      RECT 19.630 11.635 19.800 15.445 ;
      RECT 20.270 11.635 20.440 15.445 ;
      RECT 20.910 11.635 21.080 15.445 ;
      RECT 21.800 11.635 21.970 15.445 ;
      RECT 22.440 11.635 22.610 15.445 ;
      RECT 23.080 11.635 23.250 15.445 ;
      RECT 23.970 11.635 24.140 15.445 ;
      RECT 24.610 11.635 24.780 15.445 ;
      RECT 25.250 11.635 25.420 15.445 ;
      RECT 26.140 11.635 26.310 15.445 ;
      RECT 26.780 11.635 26.950 15.445 ;
      RECT 27.420 11.635 27.590 15.445 ;
      RECT 30.230 11.600 30.400 15.750 ;
      RECT 30.870 11.600 31.040 15.750 ;
      RECT 0.180 10.730 28.460 11.140 ;
      RECT 0.180 11.140 0.590 18.930 ;
      RECT 28.050 11.140 28.460 18.930 ;
      RECT 0.180 18.930 28.460 19.340 ;
      RECT 33.930 11.635 34.100 15.445 ;
    LAYER met1 ;
      RECT 49.965 10.120 50.225 14.365 ;
      RECT 50.605 8.740 50.865 14.365 ;
      RECT 51.245 10.120 51.505 14.365 ;
      RECT 51.885 8.740 52.145 14.365 ;
      RECT 31.715 5.980 31.975 14.725 ;
      RECT 32.355 0.000 32.615 14.725 ;
      RECT 32.995 10.120 33.255 14.725 ;
      RECT 38.225 10.120 38.485 14.725 ;
      RECT 38.865 8.280 39.125 14.725 ;
      RECT 52.775 10.120 53.035 14.725 ;
      RECT 53.415 6.900 53.675 14.725 ;
      RECT 54.055 10.120 54.315 14.725 ;
      RECT 54.695 6.900 54.955 14.725 ;
      RECT 55.335 10.120 55.595 14.725 ;
      RECT 56.225 5.060 56.485 14.725 ;
      RECT 56.865 6.900 57.125 14.725 ;
      RECT 57.505 5.060 57.765 14.725 ;
      RECT 15.535 5.520 15.795 15.085 ;
      RECT 16.325 7.820 16.585 15.085 ;
      RECT 17.115 5.520 17.375 15.085 ;
      RECT 17.905 7.820 18.165 15.085 ;
      RECT 18.695 5.520 18.955 15.085 ;
      RECT 5.155 5.520 5.415 15.485 ;
      RECT 5.945 6.440 6.205 15.485 ;
      RECT 6.735 5.520 6.995 15.485 ;
      RECT 7.525 6.440 7.785 15.485 ;
      RECT 8.315 5.520 8.575 15.485 ;
      RECT 19.585 8.740 19.845 15.485 ;
      RECT 20.225 3.680 20.485 15.485 ;
      RECT 20.865 5.520 21.125 15.485 ;
      RECT 21.755 8.740 22.015 15.485 ;
      RECT 22.395 3.220 22.655 15.485 ;
      RECT 23.035 5.520 23.295 15.485 ;
      RECT 23.925 8.740 24.185 15.485 ;
      RECT 24.565 2.760 24.825 15.485 ;
      RECT 25.205 5.520 25.465 15.485 ;
      RECT 26.095 8.740 26.355 15.485 ;
      RECT 26.735 2.300 26.995 15.485 ;
      RECT 27.375 5.520 27.635 15.485 ;
      RECT 33.885 10.120 34.145 15.485 ;
      RECT 34.525 6.440 34.785 15.485 ;
      RECT 35.165 10.120 35.425 15.485 ;
      RECT 41.285 7.820 41.545 15.485 ;
      RECT 41.925 1.840 42.185 15.485 ;
      RECT 42.565 10.120 42.825 15.485 ;
      RECT 43.455 7.820 43.715 15.485 ;
      RECT 44.095 1.380 44.355 15.485 ;
      RECT 44.735 10.120 44.995 15.485 ;
      RECT 45.625 7.820 45.885 15.485 ;
      RECT 46.265 0.920 46.525 15.485 ;
      RECT 46.905 10.120 47.165 15.485 ;
      RECT 47.795 7.820 48.055 15.485 ;
      RECT 48.435 0.460 48.695 15.485 ;
      RECT 49.075 10.120 49.335 15.485 ;
      RECT 60.315 4.600 60.575 15.485 ;
      RECT 61.605 6.900 61.865 15.485 ;
      RECT 62.895 4.600 63.155 15.485 ;
      RECT 64.185 6.900 64.445 15.485 ;
      RECT 65.475 4.600 65.735 15.485 ;
      RECT 66.765 6.900 67.025 15.485 ;
      RECT 68.055 4.600 68.315 15.485 ;
      RECT 69.345 6.900 69.605 15.485 ;
      RECT 70.635 4.600 70.895 15.485 ;
      RECT 71.925 6.900 72.185 15.485 ;
      RECT 73.215 4.600 73.475 15.485 ;
      RECT 74.505 6.900 74.765 15.485 ;
      RECT 75.795 4.600 76.055 15.485 ;
      RECT 77.085 6.900 77.345 15.485 ;
      RECT 78.375 4.600 78.635 15.485 ;
      RECT 79.665 6.900 79.925 15.485 ;
      RECT 80.955 4.600 81.215 15.485 ;
      RECT 30.185 10.120 30.445 15.800 ;
      RECT 30.825 9.660 31.085 15.800 ;
      RECT 11.675 5.520 11.935 16.690 ;
      RECT 12.465 8.280 12.725 16.690 ;
      RECT 1.005 5.520 1.265 17.765 ;
      RECT 1.795 9.660 2.055 17.765 ;
      RECT 2.685 5.980 2.945 17.765 ;
      RECT 3.475 5.520 3.735 17.765 ;
      RECT 4.265 5.980 4.525 17.765 ;
      RECT 9.205 9.200 9.465 17.765 ;
      RECT 9.995 5.520 10.255 17.765 ;
      RECT 10.785 9.200 11.045 17.765 ;
      RECT 36.055 9.200 36.315 17.765 ;
      RECT 36.695 4.140 36.955 17.765 ;
      RECT 37.335 10.120 37.595 17.765 ;
      RECT 39.755 10.120 40.015 17.765 ;
      RECT 40.395 7.360 40.655 17.765 ;
      RECT 0.180 10.730 0.590 19.340 ;
      RECT 19.140 9.660 19.400 21.330 ;
      RECT 31.270 9.200 31.530 21.790 ;
      RECT 33.440 8.740 33.700 22.710 ;
      RECT 28.780 8.280 29.040 23.170 ;
      RECT 47.350 7.820 47.610 23.630 ;
      RECT 25.650 7.360 25.910 24.090 ;
      RECT 23.480 6.440 23.740 24.550 ;
      RECT 21.310 5.980 21.570 25.010 ;
      RECT 59.490 10.730 59.900 16.940 ;
      RECT 29.360 10.730 29.770 19.340 ;
      RECT 59.565 16.940 59.825 25.470 ;
      RECT 54.375 18.150 54.635 22.710 ;
      RECT 55.015 18.150 55.275 22.710 ;
      RECT 57.185 18.150 57.445 20.410 ;
      RECT 41.605 18.150 41.865 23.170 ;
      RECT 43.775 18.150 44.035 23.170 ;
      RECT 45.945 18.150 46.205 23.170 ;
      RECT 48.115 18.150 48.375 23.170 ;
      RECT 50.285 18.150 50.545 21.790 ;
      RECT 60.960 15.750 61.220 23.630 ;
      RECT 62.250 15.750 62.510 23.630 ;
      RECT 63.540 15.750 63.800 23.630 ;
      RECT 64.830 15.750 65.090 23.630 ;
      RECT 66.120 15.750 66.380 23.630 ;
      RECT 67.410 15.750 67.670 23.630 ;
      RECT 68.700 15.750 68.960 23.630 ;
      RECT 69.990 15.750 70.250 23.630 ;
      RECT 71.280 15.750 71.540 23.630 ;
      RECT 72.570 15.750 72.830 23.630 ;
      RECT 73.860 15.750 74.120 23.630 ;
      RECT 75.150 15.750 75.410 23.630 ;
      RECT 76.440 15.750 76.700 23.630 ;
      RECT 77.730 15.750 77.990 23.630 ;
      RECT 79.020 15.750 79.280 23.630 ;
      RECT 80.310 15.750 80.570 23.630 ;
      RECT 50.925 18.150 51.185 21.790 ;
      RECT 51.565 18.150 51.825 21.790 ;
      RECT 42.245 18.150 42.505 24.550 ;
      RECT 44.415 18.150 44.675 24.550 ;
      RECT 46.585 18.150 46.845 24.550 ;
      RECT 48.755 18.150 49.015 24.550 ;
      RECT 56.545 18.150 56.805 20.410 ;
      RECT 53.095 18.150 53.355 22.710 ;
      RECT 53.735 18.150 53.995 22.710 ;
      RECT 29.435 19.340 29.695 25.930 ;
      RECT 0.255 19.340 0.515 19.950 ;
      RECT 20.545 18.150 20.805 21.790 ;
      RECT 22.715 18.150 22.975 21.790 ;
      RECT 24.885 18.150 25.145 21.790 ;
      RECT 27.055 18.150 27.315 21.790 ;
      RECT 3.080 18.150 3.340 20.870 ;
      RECT 30.505 18.150 30.765 20.870 ;
      RECT 32.035 18.150 32.295 20.870 ;
      RECT 9.600 18.150 9.860 21.330 ;
      RECT 14.000 18.150 14.260 23.630 ;
      RECT 19.905 18.150 20.165 24.090 ;
      RECT 22.075 18.150 22.335 24.090 ;
      RECT 24.245 18.150 24.505 24.090 ;
      RECT 40.075 18.150 40.335 23.630 ;
      RECT 26.415 18.150 26.675 24.090 ;
      RECT 15.930 18.150 16.190 24.550 ;
      RECT 16.720 18.150 16.980 24.550 ;
      RECT 17.510 18.150 17.770 24.550 ;
      RECT 18.300 18.150 18.560 24.550 ;
      RECT 3.870 18.150 4.130 22.250 ;
      RECT 10.390 18.150 10.650 22.250 ;
      RECT 32.675 18.150 32.935 22.250 ;
      RECT 37.015 18.150 37.275 22.250 ;
      RECT 12.070 18.150 12.330 22.710 ;
      RECT 5.550 18.150 5.810 25.010 ;
      RECT 6.340 18.150 6.600 25.010 ;
      RECT 7.130 18.150 7.390 25.010 ;
      RECT 7.920 18.150 8.180 25.010 ;
      RECT 1.400 18.150 1.660 20.870 ;
      RECT 34.205 18.150 34.465 25.010 ;
      RECT 34.845 18.150 35.105 25.010 ;
      RECT 38.545 18.150 38.805 22.710 ;
      RECT 36.375 18.150 36.635 21.330 ;
      RECT 29.435 10.120 29.695 10.730 ;
      RECT 0.255 5.520 0.515 10.730 ;
      RECT 13.355 5.520 13.615 12.285 ;
      RECT 14.645 7.360 14.905 12.285 ;
      RECT 59.565 4.600 59.825 10.730 ;
    LAYER met2 ;
      RECT 32.325 0.030 32.645 0.290 ;
      RECT 48.405 0.490 48.725 0.750 ;
      RECT 46.235 0.950 46.555 1.210 ;
      RECT 44.065 1.410 44.385 1.670 ;
      RECT 41.895 1.870 42.215 2.130 ;
      RECT 26.705 2.330 27.025 2.590 ;
      RECT 24.535 2.790 24.855 3.050 ;
      RECT 22.365 3.250 22.685 3.510 ;
      RECT 20.195 3.710 20.515 3.970 ;
      RECT 36.665 4.170 36.985 4.430 ;
      RECT 59.535 4.630 81.245 4.890 ;
      RECT 0.225 5.550 27.665 5.810 ;
      RECT 2.655 6.010 32.005 6.270 ;
      RECT 5.915 6.470 34.815 6.730 ;
      RECT 14.615 7.390 40.685 7.650 ;
      RECT 16.295 7.850 48.085 8.110 ;
      RECT 12.435 8.310 39.155 8.570 ;
      RECT 19.555 8.770 52.175 9.030 ;
      RECT 9.175 9.230 36.345 9.490 ;
      RECT 1.765 9.690 31.115 9.950 ;
      RECT 29.405 10.150 55.625 10.410 ;
      RECT 9.570 21.040 36.665 21.300 ;
      RECT 20.515 21.500 51.855 21.760 ;
      RECT 12.040 22.420 55.305 22.680 ;
      RECT 28.750 22.880 48.405 23.140 ;
      RECT 13.970 23.340 80.600 23.600 ;
      RECT 19.875 23.800 26.705 24.060 ;
      RECT 15.900 24.260 49.045 24.520 ;
      RECT 5.520 24.720 35.135 24.980 ;
  END
END bpswitch_64

END LIBRARY
