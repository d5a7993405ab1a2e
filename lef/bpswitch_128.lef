VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_128
  CLASS BLOCK ;
  FOREIGN bpswitch_128 0 0 ;
  ORIGIN 0 0 ;
  SIZE 132.300 BY 36.010 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 30.660 47.325 30.920 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.840 32.040 53.585 32.300 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 84.675 30.200 86.915 30.460 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 84.355 8.770 87.235 9.030 ;
    END
  END VIN
  PIN VREFP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 88.975 35.260 89.295 35.520 ;
    END
  END VREFP
  PIN PLATE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.625 10.610 130.035 10.870 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 29.740 0.545 30.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 44.405 35.720 44.725 35.980 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 44.360 14.410 88.030 14.820 ;
      RECT 44.360 29.010 88.030 29.420 ;
      RECT 88.930 14.410 132.120 14.820 ;
      RECT 88.930 20.210 132.120 20.620 ;
      RECT 131.710 14.820 132.120 20.210 ;
      RECT 101.410 15.315 101.580 19.125 ;
      RECT 102.700 15.315 102.870 19.125 ;
      RECT 103.990 15.315 104.160 19.125 ;
      RECT 105.280 15.315 105.450 19.125 ;
      RECT 106.570 15.315 106.740 19.125 ;
      RECT 107.860 15.315 108.030 19.125 ;
      RECT 109.150 15.315 109.320 19.125 ;
      RECT 110.440 15.315 110.610 19.125 ;
      RECT 111.730 15.315 111.900 19.125 ;
      RECT 113.020 15.315 113.190 19.125 ;
      RECT 114.310 15.315 114.480 19.125 ;
      RECT 115.600 15.315 115.770 19.125 ;
      RECT 116.890 15.315 117.060 19.125 ;
      RECT 118.180 15.315 118.350 19.125 ;
      RECT 119.470 15.315 119.640 19.125 ;
      RECT 120.760 15.315 120.930 19.125 ;
      RECT 122.050 15.315 122.220 19.125 ;
      RECT 123.340 15.315 123.510 19.125 ;
      RECT 124.630 15.315 124.800 19.125 ;
      RECT 125.920 15.315 126.090 19.125 ;
      RECT 127.210 15.315 127.380 19.125 ;
      RECT 128.500 15.315 128.670 19.125 ;
      RECT 129.790 15.315 129.960 19.125 ;
      RECT 131.080 15.315 131.250 19.125 ;
      RECT 99.475 19.400 99.645 19.750 ;
      RECT 100.765 19.400 100.935 19.750 ;
      RECT 102.055 19.400 102.225 19.750 ;
      RECT 103.345 19.400 103.515 19.750 ;
      RECT 104.635 19.400 104.805 19.750 ;
      RECT 105.925 19.400 106.095 19.750 ;
      RECT 107.215 19.400 107.385 19.750 ;
      RECT 108.505 19.400 108.675 19.750 ;
      RECT 109.795 19.400 109.965 19.750 ;
      RECT 111.085 19.400 111.255 19.750 ;
      RECT 112.375 19.400 112.545 19.750 ;
      RECT 113.665 19.400 113.835 19.750 ;
      RECT 114.955 19.400 115.125 19.750 ;
      RECT 116.245 19.400 116.415 19.750 ;
      RECT 117.535 19.400 117.705 19.750 ;
      RECT 118.825 19.400 118.995 19.750 ;
      RECT 120.115 19.400 120.285 19.750 ;
      RECT 121.405 19.400 121.575 19.750 ;
      RECT 122.695 19.400 122.865 19.750 ;
      RECT 123.985 19.400 124.155 19.750 ;
      RECT 125.275 19.400 125.445 19.750 ;
      RECT 126.565 19.400 126.735 19.750 ;
      RECT 127.855 19.400 128.025 19.750 ;
      RECT 129.145 19.400 129.315 19.750 ;
      RECT 130.435 19.400 130.605 19.750 ;
      RECT 100.120 15.315 100.290 19.125 ;
      RECT 87.620 14.820 88.030 29.010 ;
      RECT 88.930 14.820 89.340 20.210 ;
      RECT 80.980 15.315 81.150 18.785 ;
      RECT 81.620 15.315 81.790 18.785 ;
      RECT 82.260 15.315 82.430 18.785 ;
      RECT 82.900 15.315 83.070 18.785 ;
      RECT 83.540 15.315 83.710 18.785 ;
      RECT 66.290 15.315 66.460 19.125 ;
      RECT 66.930 15.315 67.100 19.125 ;
      RECT 67.570 15.315 67.740 19.125 ;
      RECT 68.460 15.315 68.630 19.125 ;
      RECT 69.100 15.315 69.270 19.125 ;
      RECT 69.740 15.315 69.910 19.125 ;
      RECT 70.630 15.315 70.800 19.125 ;
      RECT 90.445 19.400 90.615 19.750 ;
      RECT 91.735 19.400 91.905 19.750 ;
      RECT 93.025 19.400 93.195 19.750 ;
      RECT 94.315 19.400 94.485 19.750 ;
      RECT 95.605 19.400 95.775 19.750 ;
      RECT 96.895 19.400 97.065 19.750 ;
      RECT 98.185 19.400 98.355 19.750 ;
      RECT 71.270 15.315 71.440 19.125 ;
      RECT 71.910 15.315 72.080 19.125 ;
      RECT 72.800 15.315 72.970 19.125 ;
      RECT 73.440 15.315 73.610 19.125 ;
      RECT 74.080 15.315 74.250 19.125 ;
      RECT 89.800 15.315 89.970 19.125 ;
      RECT 91.090 15.315 91.260 19.125 ;
      RECT 92.380 15.315 92.550 19.125 ;
      RECT 93.670 15.315 93.840 19.125 ;
      RECT 94.960 15.315 95.130 19.125 ;
      RECT 96.250 15.315 96.420 19.125 ;
      RECT 97.540 15.315 97.710 19.125 ;
      RECT 98.830 15.315 99.000 19.125 ;
      RECT 85.070 15.255 85.240 18.385 ;
      RECT 85.710 15.255 85.880 18.385 ;
      RECT 86.350 15.255 86.520 18.385 ;
      RECT 86.990 15.255 87.160 18.385 ;
      RECT 74.970 15.220 75.140 18.630 ;
      RECT 75.610 15.220 75.780 18.630 ;
      RECT 76.250 15.220 76.420 18.630 ;
      RECT 76.890 15.220 77.060 18.630 ;
      RECT 77.530 15.220 77.700 18.630 ;
      RECT 78.170 15.220 78.340 18.630 ;
      RECT 79.060 15.315 79.230 18.785 ;
      RECT 79.700 15.315 79.870 18.785 ;
      RECT 80.340 15.315 80.510 18.785 ;
      RECT 66.610 28.200 66.780 28.550 ;
      RECT 67.250 28.200 67.420 28.550 ;
      RECT 68.780 28.200 68.950 28.550 ;
      RECT 69.420 28.200 69.590 28.550 ;
      RECT 70.950 28.200 71.120 28.550 ;
      RECT 71.590 28.200 71.760 28.550 ;
      RECT 73.120 28.200 73.290 28.550 ;
      RECT 73.760 28.200 73.930 28.550 ;
      RECT 75.290 28.200 75.460 28.550 ;
      RECT 75.930 28.200 76.100 28.550 ;
      RECT 76.570 28.200 76.740 28.550 ;
      RECT 77.210 28.200 77.380 28.550 ;
      RECT 77.850 28.200 78.020 28.550 ;
      RECT 79.380 28.200 79.550 28.550 ;
      RECT 80.020 28.200 80.190 28.550 ;
      RECT 80.660 28.200 80.830 28.550 ;
      RECT 81.300 28.200 81.470 28.550 ;
      RECT 81.940 28.200 82.110 28.550 ;
      RECT 82.580 28.200 82.750 28.550 ;
      RECT 83.220 28.200 83.390 28.550 ;
      RECT 84.750 28.200 84.920 28.550 ;
      RECT 85.390 28.200 85.560 28.550 ;
      RECT 86.030 28.200 86.200 28.550 ;
      RECT 86.670 28.200 86.840 28.550 ;
      RECT 84.430 15.255 84.600 18.385 ;
      RECT 33.100 15.315 33.270 19.125 ;
      RECT 0.180 14.410 43.460 14.820 ;
      RECT 0.180 29.010 43.460 29.420 ;
      RECT 43.050 14.820 43.460 29.010 ;
      RECT 44.360 14.820 44.770 29.010 ;
      RECT 48.930 15.315 49.100 19.125 ;
      RECT 49.570 15.315 49.740 19.125 ;
      RECT 50.210 15.315 50.380 19.125 ;
      RECT 50.850 15.315 51.020 19.125 ;
      RECT 51.490 15.315 51.660 19.125 ;
      RECT 57.610 15.315 57.780 19.125 ;
      RECT 58.250 15.315 58.420 19.125 ;
      RECT 58.890 15.315 59.060 19.125 ;
      RECT 59.780 15.315 59.950 19.125 ;
      RECT 60.420 15.315 60.590 19.125 ;
      RECT 61.060 15.315 61.230 19.125 ;
      RECT 61.950 15.315 62.120 19.125 ;
      RECT 62.590 15.315 62.760 19.125 ;
      RECT 63.230 15.315 63.400 19.125 ;
      RECT 64.120 15.315 64.290 19.125 ;
      RECT 64.760 15.315 64.930 19.125 ;
      RECT 65.400 15.315 65.570 19.125 ;
      RECT 46.760 15.325 46.930 21.515 ;
      RECT 47.400 15.325 47.570 21.515 ;
      RECT 48.040 15.325 48.210 21.515 ;
      RECT 54.550 15.325 54.720 21.515 ;
      RECT 55.190 15.325 55.360 21.515 ;
      RECT 45.230 15.220 45.400 23.755 ;
      RECT 45.870 15.220 46.040 23.755 ;
      RECT 52.380 15.295 52.550 27.945 ;
      RECT 53.020 15.295 53.190 27.945 ;
      RECT 53.660 15.295 53.830 27.945 ;
      RECT 56.080 15.295 56.250 27.945 ;
      RECT 56.720 15.295 56.890 27.945 ;
      RECT 33.420 28.200 33.590 28.550 ;
      RECT 34.950 28.200 35.120 28.550 ;
      RECT 35.590 28.200 35.760 28.550 ;
      RECT 37.120 28.200 37.290 28.550 ;
      RECT 37.760 28.200 37.930 28.550 ;
      RECT 39.290 28.200 39.460 28.550 ;
      RECT 39.930 28.200 40.100 28.550 ;
      RECT 41.460 28.200 41.630 28.550 ;
      RECT 42.100 28.200 42.270 28.550 ;
      RECT 45.550 28.200 45.720 28.550 ;
      RECT 47.080 28.200 47.250 28.550 ;
      RECT 47.720 28.200 47.890 28.550 ;
      RECT 49.250 28.200 49.420 28.550 ;
      RECT 49.890 28.200 50.060 28.550 ;
      RECT 50.530 28.200 50.700 28.550 ;
      RECT 51.170 28.200 51.340 28.550 ;
      RECT 52.700 28.200 52.870 28.550 ;
      RECT 53.340 28.200 53.510 28.550 ;
      RECT 54.870 28.200 55.040 28.550 ;
      RECT 56.400 28.200 56.570 28.550 ;
      RECT 57.930 28.200 58.100 28.550 ;
      RECT 58.570 28.200 58.740 28.550 ;
      RECT 60.100 28.200 60.270 28.550 ;
      RECT 60.740 28.200 60.910 28.550 ;
      RECT 62.270 28.200 62.440 28.550 ;
      RECT 62.910 28.200 63.080 28.550 ;
      RECT 64.440 28.200 64.610 28.550 ;
      RECT 65.080 28.200 65.250 28.550 ;
      RECT 41.780 15.315 41.950 19.125 ;
      RECT 33.740 15.315 33.910 19.125 ;
      RECT 34.630 15.315 34.800 19.125 ;
      RECT 35.270 15.315 35.440 19.125 ;
      RECT 35.910 15.315 36.080 19.125 ;
      RECT 36.800 15.315 36.970 19.125 ;
      RECT 37.440 15.315 37.610 19.125 ;
      RECT 38.080 15.315 38.250 19.125 ;
      RECT 38.970 15.315 39.140 19.125 ;
      RECT 39.610 15.315 39.780 19.125 ;
      RECT 40.250 15.315 40.420 19.125 ;
      RECT 42.420 15.315 42.590 19.125 ;
      RECT 41.140 15.315 41.310 19.125 ;
      RECT 0.180 14.820 0.590 29.010 ;
      RECT 17.205 28.200 17.375 28.550 ;
      RECT 19.135 28.200 19.305 28.550 ;
      RECT 19.925 28.200 20.095 28.550 ;
      RECT 20.715 28.200 20.885 28.550 ;
      RECT 21.505 28.200 21.675 28.550 ;
      RECT 22.295 28.200 22.465 28.550 ;
      RECT 23.085 28.200 23.255 28.550 ;
      RECT 23.875 28.200 24.045 28.550 ;
      RECT 24.665 28.200 24.835 28.550 ;
      RECT 26.270 28.200 26.440 28.550 ;
      RECT 26.910 28.200 27.080 28.550 ;
      RECT 28.440 28.200 28.610 28.550 ;
      RECT 29.080 28.200 29.250 28.550 ;
      RECT 30.610 28.200 30.780 28.550 ;
      RECT 31.250 28.200 31.420 28.550 ;
      RECT 32.780 28.200 32.950 28.550 ;
      RECT 5.990 15.315 6.160 19.125 ;
      RECT 6.780 15.315 6.950 19.125 ;
      RECT 7.570 15.315 7.740 19.125 ;
      RECT 8.360 15.315 8.530 19.125 ;
      RECT 9.150 15.315 9.320 19.125 ;
      RECT 23.480 15.265 23.650 18.735 ;
      RECT 24.270 15.265 24.440 18.735 ;
      RECT 25.060 15.265 25.230 18.735 ;
      RECT 17.850 15.265 18.020 16.015 ;
      RECT 16.560 15.265 16.730 16.015 ;
      RECT 18.740 15.265 18.910 18.735 ;
      RECT 19.530 15.265 19.700 18.735 ;
      RECT 14.880 15.250 15.050 25.860 ;
      RECT 15.670 15.250 15.840 25.860 ;
      RECT 1.050 15.295 1.220 27.945 ;
      RECT 1.840 15.295 2.010 27.945 ;
      RECT 2.730 15.295 2.900 27.945 ;
      RECT 3.520 15.295 3.690 27.945 ;
      RECT 4.310 15.295 4.480 27.945 ;
      RECT 12.410 15.295 12.580 27.945 ;
      RECT 13.200 15.295 13.370 27.945 ;
      RECT 13.990 15.295 14.160 27.945 ;
      RECT 20.320 15.265 20.490 18.735 ;
      RECT 21.110 15.265 21.280 18.735 ;
      RECT 21.900 15.265 22.070 18.735 ;
      RECT 22.690 15.265 22.860 18.735 ;
      RECT 5.200 15.315 5.370 19.125 ;
      RECT 1.445 28.200 1.615 28.550 ;
      RECT 9.940 15.315 10.110 19.125 ;
      RECT 10.730 15.315 10.900 19.125 ;
      RECT 11.520 15.315 11.690 19.125 ;
      RECT 25.950 15.315 26.120 19.125 ;
      RECT 26.590 15.315 26.760 19.125 ;
      RECT 27.230 15.315 27.400 19.125 ;
      RECT 28.120 15.315 28.290 19.125 ;
      RECT 28.760 15.315 28.930 19.125 ;
      RECT 29.400 15.315 29.570 19.125 ;
      RECT 30.290 15.315 30.460 19.125 ;
      RECT 30.930 15.315 31.100 19.125 ;
      RECT 31.570 15.315 31.740 19.125 ;
      RECT 32.460 15.315 32.630 19.125 ;
      RECT 3.125 28.200 3.295 28.550 ;
      RECT 3.915 28.200 4.085 28.550 ;
      RECT 5.595 28.200 5.765 28.550 ;
      RECT 6.385 28.200 6.555 28.550 ;
      RECT 7.175 28.200 7.345 28.550 ;
      RECT 7.965 28.200 8.135 28.550 ;
      RECT 8.755 28.200 8.925 28.550 ;
      RECT 9.545 28.200 9.715 28.550 ;
      RECT 10.335 28.200 10.505 28.550 ;
      RECT 11.125 28.200 11.295 28.550 ;
      RECT 12.805 28.200 12.975 28.550 ;
      RECT 13.595 28.200 13.765 28.550 ;
      RECT 15.275 28.200 15.445 28.550 ;
    LAYER met1 ;
      RECT 84.385 8.740 84.645 18.405 ;
      RECT 85.025 10.580 85.285 18.405 ;
      RECT 85.665 8.740 85.925 18.405 ;
      RECT 86.305 10.580 86.565 18.405 ;
      RECT 86.945 8.740 87.205 18.405 ;
      RECT 74.925 13.800 75.185 18.690 ;
      RECT 75.565 12.420 75.825 18.690 ;
      RECT 76.205 13.800 76.465 18.690 ;
      RECT 76.845 12.420 77.105 18.690 ;
      RECT 77.485 13.800 77.745 18.690 ;
      RECT 78.125 12.420 78.385 18.690 ;
      RECT 18.695 9.200 18.955 18.765 ;
      RECT 19.485 11.500 19.745 18.765 ;
      RECT 20.275 9.200 20.535 18.765 ;
      RECT 21.065 11.500 21.325 18.765 ;
      RECT 21.855 9.200 22.115 18.765 ;
      RECT 22.645 11.500 22.905 18.765 ;
      RECT 23.435 9.200 23.695 18.765 ;
      RECT 24.225 11.500 24.485 18.765 ;
      RECT 25.015 9.200 25.275 18.765 ;
      RECT 79.015 13.800 79.275 18.815 ;
      RECT 79.655 10.580 79.915 18.815 ;
      RECT 80.295 13.800 80.555 18.815 ;
      RECT 80.935 10.580 81.195 18.815 ;
      RECT 81.575 13.800 81.835 18.815 ;
      RECT 82.215 10.580 82.475 18.815 ;
      RECT 82.855 13.800 83.115 18.815 ;
      RECT 83.495 10.580 83.755 18.815 ;
      RECT 5.155 9.200 5.415 19.165 ;
      RECT 5.945 10.120 6.205 19.165 ;
      RECT 6.735 9.200 6.995 19.165 ;
      RECT 7.525 10.120 7.785 19.165 ;
      RECT 8.315 9.200 8.575 19.165 ;
      RECT 9.105 10.120 9.365 19.165 ;
      RECT 9.895 9.200 10.155 19.165 ;
      RECT 10.685 10.120 10.945 19.165 ;
      RECT 11.475 9.200 11.735 19.165 ;
      RECT 25.905 12.420 26.165 19.165 ;
      RECT 26.545 7.360 26.805 19.165 ;
      RECT 27.185 9.200 27.445 19.165 ;
      RECT 28.075 12.420 28.335 19.165 ;
      RECT 28.715 6.900 28.975 19.165 ;
      RECT 29.355 9.200 29.615 19.165 ;
      RECT 30.245 12.420 30.505 19.165 ;
      RECT 30.885 6.440 31.145 19.165 ;
      RECT 31.525 9.200 31.785 19.165 ;
      RECT 32.415 12.420 32.675 19.165 ;
      RECT 33.055 5.980 33.315 19.165 ;
      RECT 33.695 9.200 33.955 19.165 ;
      RECT 34.585 12.420 34.845 19.165 ;
      RECT 35.225 5.520 35.485 19.165 ;
      RECT 35.865 9.200 36.125 19.165 ;
      RECT 36.755 12.420 37.015 19.165 ;
      RECT 37.395 5.060 37.655 19.165 ;
      RECT 38.035 9.200 38.295 19.165 ;
      RECT 38.925 12.420 39.185 19.165 ;
      RECT 39.565 4.600 39.825 19.165 ;
      RECT 40.205 9.200 40.465 19.165 ;
      RECT 41.095 12.420 41.355 19.165 ;
      RECT 41.735 4.140 41.995 19.165 ;
      RECT 42.375 9.200 42.635 19.165 ;
      RECT 48.885 13.800 49.145 19.165 ;
      RECT 49.525 10.120 49.785 19.165 ;
      RECT 50.165 13.800 50.425 19.165 ;
      RECT 50.805 10.120 51.065 19.165 ;
      RECT 51.445 13.800 51.705 19.165 ;
      RECT 57.565 11.500 57.825 19.165 ;
      RECT 58.205 3.680 58.465 19.165 ;
      RECT 58.845 13.800 59.105 19.165 ;
      RECT 59.735 11.500 59.995 19.165 ;
      RECT 60.375 3.220 60.635 19.165 ;
      RECT 61.015 13.800 61.275 19.165 ;
      RECT 61.905 11.500 62.165 19.165 ;
      RECT 62.545 2.760 62.805 19.165 ;
      RECT 63.185 13.800 63.445 19.165 ;
      RECT 64.075 11.500 64.335 19.165 ;
      RECT 64.715 2.300 64.975 19.165 ;
      RECT 65.355 13.800 65.615 19.165 ;
      RECT 66.245 11.500 66.505 19.165 ;
      RECT 66.885 1.840 67.145 19.165 ;
      RECT 67.525 13.800 67.785 19.165 ;
      RECT 68.415 11.500 68.675 19.165 ;
      RECT 69.055 1.380 69.315 19.165 ;
      RECT 69.695 13.800 69.955 19.165 ;
      RECT 70.585 11.500 70.845 19.165 ;
      RECT 71.225 0.920 71.485 19.165 ;
      RECT 71.865 13.800 72.125 19.165 ;
      RECT 72.755 11.500 73.015 19.165 ;
      RECT 73.395 0.460 73.655 19.165 ;
      RECT 74.035 13.800 74.295 19.165 ;
      RECT 89.755 8.280 90.015 19.165 ;
      RECT 91.045 10.580 91.305 19.165 ;
      RECT 92.335 8.280 92.595 19.165 ;
      RECT 93.625 10.580 93.885 19.165 ;
      RECT 94.915 8.280 95.175 19.165 ;
      RECT 96.205 10.580 96.465 19.165 ;
      RECT 97.495 8.280 97.755 19.165 ;
      RECT 98.785 10.580 99.045 19.165 ;
      RECT 100.075 8.280 100.335 19.165 ;
      RECT 101.365 10.580 101.625 19.165 ;
      RECT 102.655 8.280 102.915 19.165 ;
      RECT 103.945 10.580 104.205 19.165 ;
      RECT 105.235 8.280 105.495 19.165 ;
      RECT 106.525 10.580 106.785 19.165 ;
      RECT 107.815 8.280 108.075 19.165 ;
      RECT 109.105 10.580 109.365 19.165 ;
      RECT 110.395 8.280 110.655 19.165 ;
      RECT 111.685 10.580 111.945 19.165 ;
      RECT 112.975 8.280 113.235 19.165 ;
      RECT 114.265 10.580 114.525 19.165 ;
      RECT 115.555 8.280 115.815 19.165 ;
      RECT 116.845 10.580 117.105 19.165 ;
      RECT 118.135 8.280 118.395 19.165 ;
      RECT 119.425 10.580 119.685 19.165 ;
      RECT 120.715 8.280 120.975 19.165 ;
      RECT 122.005 10.580 122.265 19.165 ;
      RECT 123.295 8.280 123.555 19.165 ;
      RECT 124.585 10.580 124.845 19.165 ;
      RECT 125.875 8.280 126.135 19.165 ;
      RECT 127.165 10.580 127.425 19.165 ;
      RECT 128.455 8.280 128.715 19.165 ;
      RECT 129.745 10.580 130.005 19.165 ;
      RECT 131.035 8.280 131.295 19.165 ;
      RECT 46.715 9.660 46.975 21.445 ;
      RECT 47.355 0.000 47.615 21.445 ;
      RECT 47.995 13.800 48.255 21.445 ;
      RECT 54.505 13.800 54.765 21.445 ;
      RECT 55.145 11.960 55.405 21.445 ;
      RECT 45.185 13.800 45.445 23.770 ;
      RECT 45.825 13.340 46.085 23.770 ;
      RECT 14.835 9.200 15.095 25.920 ;
      RECT 15.625 11.960 15.885 25.920 ;
      RECT 1.005 9.200 1.265 27.885 ;
      RECT 1.795 13.340 2.055 27.885 ;
      RECT 2.685 9.660 2.945 27.885 ;
      RECT 3.475 9.200 3.735 27.885 ;
      RECT 4.265 9.660 4.525 27.885 ;
      RECT 12.365 12.880 12.625 27.885 ;
      RECT 13.155 9.200 13.415 27.885 ;
      RECT 13.945 12.880 14.205 27.885 ;
      RECT 52.335 12.880 52.595 27.885 ;
      RECT 52.975 7.820 53.235 27.885 ;
      RECT 53.615 13.800 53.875 27.885 ;
      RECT 56.035 13.800 56.295 27.885 ;
      RECT 56.675 11.040 56.935 27.885 ;
      RECT 0.180 14.410 0.590 29.420 ;
      RECT 27.630 13.340 27.890 31.410 ;
      RECT 46.270 12.880 46.530 31.870 ;
      RECT 48.440 12.420 48.700 32.790 ;
      RECT 43.780 11.960 44.040 33.250 ;
      RECT 74.480 11.500 74.740 33.710 ;
      RECT 36.310 11.040 36.570 34.170 ;
      RECT 40.650 10.120 40.910 34.630 ;
      RECT 25.460 9.660 25.720 35.090 ;
      RECT 88.930 14.410 89.340 20.620 ;
      RECT 44.360 14.410 44.770 29.420 ;
      RECT 89.005 20.620 89.265 35.550 ;
      RECT 77.805 28.230 78.065 31.870 ;
      RECT 85.985 28.230 86.245 30.490 ;
      RECT 79.335 28.230 79.595 32.790 ;
      RECT 79.975 28.230 80.235 32.790 ;
      RECT 80.615 28.230 80.875 32.790 ;
      RECT 81.255 28.230 81.515 32.790 ;
      RECT 81.895 28.230 82.155 32.790 ;
      RECT 82.535 28.230 82.795 32.790 ;
      RECT 83.175 28.230 83.435 32.790 ;
      RECT 86.625 28.230 86.885 30.490 ;
      RECT 66.565 28.230 66.825 33.250 ;
      RECT 68.735 28.230 68.995 33.250 ;
      RECT 70.905 28.230 71.165 33.250 ;
      RECT 73.075 28.230 73.335 33.250 ;
      RECT 84.705 28.230 84.965 30.490 ;
      RECT 90.400 19.430 90.660 33.710 ;
      RECT 91.690 19.430 91.950 33.710 ;
      RECT 92.980 19.430 93.240 33.710 ;
      RECT 94.270 19.430 94.530 33.710 ;
      RECT 95.560 19.430 95.820 33.710 ;
      RECT 96.850 19.430 97.110 33.710 ;
      RECT 98.140 19.430 98.400 33.710 ;
      RECT 99.430 19.430 99.690 33.710 ;
      RECT 100.720 19.430 100.980 33.710 ;
      RECT 102.010 19.430 102.270 33.710 ;
      RECT 103.300 19.430 103.560 33.710 ;
      RECT 104.590 19.430 104.850 33.710 ;
      RECT 105.880 19.430 106.140 33.710 ;
      RECT 107.170 19.430 107.430 33.710 ;
      RECT 108.460 19.430 108.720 33.710 ;
      RECT 109.750 19.430 110.010 33.710 ;
      RECT 111.040 19.430 111.300 33.710 ;
      RECT 112.330 19.430 112.590 33.710 ;
      RECT 113.620 19.430 113.880 33.710 ;
      RECT 114.910 19.430 115.170 33.710 ;
      RECT 116.200 19.430 116.460 33.710 ;
      RECT 117.490 19.430 117.750 33.710 ;
      RECT 118.780 19.430 119.040 33.710 ;
      RECT 120.070 19.430 120.330 33.710 ;
      RECT 121.360 19.430 121.620 33.710 ;
      RECT 122.650 19.430 122.910 33.710 ;
      RECT 123.940 19.430 124.200 33.710 ;
      RECT 125.230 19.430 125.490 33.710 ;
      RECT 126.520 19.430 126.780 33.710 ;
      RECT 127.810 19.430 128.070 33.710 ;
      RECT 129.100 19.430 129.360 33.710 ;
      RECT 130.390 19.430 130.650 33.710 ;
      RECT 85.345 28.230 85.605 30.490 ;
      RECT 75.245 28.230 75.505 31.870 ;
      RECT 67.205 28.230 67.465 34.630 ;
      RECT 69.375 28.230 69.635 34.630 ;
      RECT 71.545 28.230 71.805 34.630 ;
      RECT 73.715 28.230 73.975 34.630 ;
      RECT 75.885 28.230 76.145 31.870 ;
      RECT 76.525 28.230 76.785 31.870 ;
      RECT 77.165 28.230 77.425 31.870 ;
      RECT 0.255 29.420 0.515 30.030 ;
      RECT 44.435 29.420 44.695 36.010 ;
      RECT 57.885 28.230 58.145 33.250 ;
      RECT 60.055 28.230 60.315 33.250 ;
      RECT 62.225 28.230 62.485 33.250 ;
      RECT 64.395 28.230 64.655 33.250 ;
      RECT 45.505 28.230 45.765 30.950 ;
      RECT 47.035 28.230 47.295 30.950 ;
      RECT 12.760 28.230 13.020 31.410 ;
      RECT 1.400 28.230 1.660 30.950 ;
      RECT 17.160 28.230 17.420 33.710 ;
      RECT 56.355 28.230 56.615 33.710 ;
      RECT 52.655 28.230 52.915 31.410 ;
      RECT 3.870 28.230 4.130 32.330 ;
      RECT 13.550 28.230 13.810 32.330 ;
      RECT 47.675 28.230 47.935 32.330 ;
      RECT 53.295 28.230 53.555 32.330 ;
      RECT 15.230 28.230 15.490 32.790 ;
      RECT 26.865 28.230 27.125 31.870 ;
      RECT 26.225 28.230 26.485 34.170 ;
      RECT 28.395 28.230 28.655 34.170 ;
      RECT 30.565 28.230 30.825 34.170 ;
      RECT 32.735 28.230 32.995 34.170 ;
      RECT 34.905 28.230 35.165 34.170 ;
      RECT 54.825 28.230 55.085 32.790 ;
      RECT 37.075 28.230 37.335 34.170 ;
      RECT 39.245 28.230 39.505 34.170 ;
      RECT 41.415 28.230 41.675 34.170 ;
      RECT 19.090 28.230 19.350 34.630 ;
      RECT 19.880 28.230 20.140 34.630 ;
      RECT 20.670 28.230 20.930 34.630 ;
      RECT 21.460 28.230 21.720 34.630 ;
      RECT 22.250 28.230 22.510 34.630 ;
      RECT 23.040 28.230 23.300 34.630 ;
      RECT 23.830 28.230 24.090 34.630 ;
      RECT 24.620 28.230 24.880 34.630 ;
      RECT 29.035 28.230 29.295 31.870 ;
      RECT 58.525 28.230 58.785 34.630 ;
      RECT 60.695 28.230 60.955 34.630 ;
      RECT 62.865 28.230 63.125 34.630 ;
      RECT 65.035 28.230 65.295 34.630 ;
      RECT 31.205 28.230 31.465 31.870 ;
      RECT 33.375 28.230 33.635 31.870 ;
      RECT 35.545 28.230 35.805 31.870 ;
      RECT 37.715 28.230 37.975 31.870 ;
      RECT 5.550 28.230 5.810 35.090 ;
      RECT 6.340 28.230 6.600 35.090 ;
      RECT 7.130 28.230 7.390 35.090 ;
      RECT 7.920 28.230 8.180 35.090 ;
      RECT 8.710 28.230 8.970 35.090 ;
      RECT 9.500 28.230 9.760 35.090 ;
      RECT 10.290 28.230 10.550 35.090 ;
      RECT 11.080 28.230 11.340 35.090 ;
      RECT 39.885 28.230 40.145 31.870 ;
      RECT 49.205 28.230 49.465 35.090 ;
      RECT 49.845 28.230 50.105 35.090 ;
      RECT 50.485 28.230 50.745 35.090 ;
      RECT 51.125 28.230 51.385 35.090 ;
      RECT 42.055 28.230 42.315 31.870 ;
      RECT 3.080 28.230 3.340 30.950 ;
      RECT 0.255 9.200 0.515 14.410 ;
      RECT 44.435 13.800 44.695 14.410 ;
      RECT 16.515 9.200 16.775 15.965 ;
      RECT 17.805 11.040 18.065 15.965 ;
      RECT 89.005 8.280 89.265 14.410 ;
    LAYER met2 ;
      RECT 47.325 0.030 47.645 0.290 ;
      RECT 73.365 0.490 73.685 0.750 ;
      RECT 71.195 0.950 71.515 1.210 ;
      RECT 69.025 1.410 69.345 1.670 ;
      RECT 66.855 1.870 67.175 2.130 ;
      RECT 64.685 2.330 65.005 2.590 ;
      RECT 62.515 2.790 62.835 3.050 ;
      RECT 60.345 3.250 60.665 3.510 ;
      RECT 58.175 3.710 58.495 3.970 ;
      RECT 41.705 4.170 42.025 4.430 ;
      RECT 39.535 4.630 39.855 4.890 ;
      RECT 37.365 5.090 37.685 5.350 ;
      RECT 35.195 5.550 35.515 5.810 ;
      RECT 33.025 6.010 33.345 6.270 ;
      RECT 30.855 6.470 31.175 6.730 ;
      RECT 28.685 6.930 29.005 7.190 ;
      RECT 26.515 7.390 26.835 7.650 ;
      RECT 52.945 7.850 53.265 8.110 ;
      RECT 88.975 8.310 131.325 8.570 ;
      RECT 0.225 9.230 42.665 9.490 ;
      RECT 2.655 9.690 47.005 9.950 ;
      RECT 5.915 10.150 51.095 10.410 ;
      RECT 17.775 11.070 56.965 11.330 ;
      RECT 19.455 11.530 74.770 11.790 ;
      RECT 15.595 11.990 55.435 12.250 ;
      RECT 25.875 12.450 78.415 12.710 ;
      RECT 12.335 12.910 52.625 13.170 ;
      RECT 1.765 13.370 46.115 13.630 ;
      RECT 44.405 13.830 83.145 14.090 ;
      RECT 12.730 31.120 52.945 31.380 ;
      RECT 26.835 31.580 78.095 31.840 ;
      RECT 15.200 32.500 83.465 32.760 ;
      RECT 43.750 32.960 73.365 33.220 ;
      RECT 17.130 33.420 130.680 33.680 ;
      RECT 26.195 33.880 41.705 34.140 ;
      RECT 19.060 34.340 74.005 34.600 ;
      RECT 5.520 34.800 51.415 35.060 ;
  END
END bpswitch_128

END LIBRARY
