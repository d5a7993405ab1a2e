VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator 0 0 ;
  ORIGIN 0 0 ;
  SIZE 66.990 BY 23.990 ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.030 22.320 38.880 22.580 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.030 23.240 38.880 23.500 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.740 20.020 63.915 20.280 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.685 20.940 66.390 21.200 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.685 21.860 66.390 22.120 ;
    END
  END QB
  PIN RDY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.525 0.950 62.705 1.210 ;
    END
  END RDY
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 18.640 21.665 18.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 31.095 19.560 54.805 19.820 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 31.050 9.350 44.310 9.760 ;
      RECT 31.050 15.150 44.310 15.560 ;
      RECT 43.900 9.760 44.310 15.150 ;
      RECT 46.480 10.205 46.650 10.955 ;
      RECT 47.120 10.205 47.290 10.955 ;
      RECT 47.760 10.205 47.930 10.955 ;
      RECT 50.820 10.205 50.990 10.955 ;
      RECT 51.460 10.205 51.630 10.955 ;
      RECT 52.100 10.205 52.270 10.955 ;
      RECT 52.740 10.205 52.910 10.955 ;
      RECT 55.310 10.205 55.480 10.955 ;
      RECT 55.950 10.205 56.120 10.955 ;
      RECT 56.590 10.205 56.760 10.955 ;
      RECT 57.480 10.205 57.650 10.955 ;
      RECT 58.120 10.205 58.290 10.955 ;
      RECT 58.760 10.205 58.930 10.955 ;
      RECT 59.650 10.205 59.820 10.955 ;
      RECT 60.290 10.205 60.460 10.955 ;
      RECT 60.930 10.205 61.100 10.955 ;
      RECT 61.820 10.205 61.990 10.955 ;
      RECT 62.460 10.205 62.630 10.955 ;
      RECT 40.710 10.275 40.880 12.045 ;
      RECT 41.350 10.275 41.520 12.045 ;
      RECT 41.990 10.275 42.160 12.045 ;
      RECT 42.630 10.275 42.800 12.045 ;
      RECT 43.270 10.275 43.440 12.045 ;
      RECT 48.650 10.275 48.820 12.045 ;
      RECT 49.290 10.275 49.460 12.045 ;
      RECT 49.930 10.275 50.100 12.045 ;
      RECT 63.350 10.275 63.520 12.045 ;
      RECT 63.990 10.275 64.160 12.045 ;
      RECT 46.160 12.340 46.330 12.690 ;
      RECT 46.800 12.340 46.970 12.690 ;
      RECT 47.440 12.340 47.610 12.690 ;
      RECT 48.970 12.340 49.140 12.690 ;
      RECT 49.610 12.340 49.780 12.690 ;
      RECT 51.140 12.340 51.310 12.690 ;
      RECT 51.780 12.340 51.950 12.690 ;
      RECT 52.420 12.340 52.590 12.690 ;
      RECT 55.630 12.340 55.800 12.690 ;
      RECT 56.270 12.340 56.440 12.690 ;
      RECT 57.800 12.340 57.970 12.690 ;
      RECT 58.440 12.340 58.610 12.690 ;
      RECT 59.970 12.340 60.140 12.690 ;
      RECT 60.610 12.340 60.780 12.690 ;
      RECT 62.140 12.340 62.310 12.690 ;
      RECT 63.670 12.340 63.840 12.690 ;
      RECT 44.970 9.350 53.780 9.760 ;
      RECT 44.970 9.760 45.380 13.150 ;
      RECT 53.370 9.760 53.780 13.150 ;
      RECT 44.970 13.150 53.780 13.560 ;
      RECT 54.440 9.350 65.030 9.760 ;
      RECT 54.440 9.760 54.850 13.150 ;
      RECT 64.620 9.760 65.030 13.150 ;
      RECT 54.440 13.150 65.030 13.560 ;
      RECT 32.710 10.255 32.880 14.065 ;
      RECT 33.500 10.255 33.670 14.065 ;
      RECT 34.290 10.255 34.460 14.065 ;
      RECT 35.080 10.255 35.250 14.065 ;
      RECT 35.870 10.255 36.040 14.065 ;
      RECT 36.660 10.255 36.830 14.065 ;
      RECT 37.450 10.255 37.620 14.065 ;
      RECT 38.240 10.255 38.410 14.065 ;
      RECT 39.030 10.255 39.200 14.065 ;
      RECT 39.820 10.255 39.990 14.065 ;
      RECT 33.105 14.340 33.275 14.690 ;
      RECT 33.895 14.340 34.065 14.690 ;
      RECT 34.685 14.340 34.855 14.690 ;
      RECT 35.475 14.340 35.645 14.690 ;
      RECT 36.265 14.340 36.435 14.690 ;
      RECT 37.055 14.340 37.225 14.690 ;
      RECT 37.845 14.340 38.015 14.690 ;
      RECT 38.635 14.340 38.805 14.690 ;
      RECT 39.425 14.340 39.595 14.690 ;
      RECT 41.030 14.340 41.200 14.690 ;
      RECT 41.670 14.340 41.840 14.690 ;
      RECT 42.310 14.340 42.480 14.690 ;
      RECT 42.950 14.340 43.120 14.690 ;
      RECT 45.840 10.205 46.010 10.955 ;
      RECT 31.050 9.760 31.460 15.150 ;
      RECT 12.760 12.340 12.930 12.690 ;
      RECT 14.290 12.340 14.460 12.690 ;
      RECT 14.930 12.340 15.100 12.690 ;
      RECT 16.460 12.340 16.630 12.690 ;
      RECT 17.100 12.340 17.270 12.690 ;
      RECT 18.955 12.340 19.125 12.690 ;
      RECT 22.815 12.340 22.985 12.690 ;
      RECT 24.105 12.340 24.275 12.690 ;
      RECT 26.285 12.340 26.455 12.690 ;
      RECT 28.465 12.340 28.635 12.690 ;
      RECT 2.330 10.285 2.500 11.715 ;
      RECT 2.970 10.285 3.140 11.715 ;
      RECT 7.310 10.285 7.480 11.715 ;
      RECT 7.950 10.285 8.120 11.715 ;
      RECT 8.590 10.285 8.760 11.715 ;
      RECT 9.230 10.285 9.400 11.715 ;
      RECT 27.820 10.285 27.990 11.715 ;
      RECT 29.110 10.285 29.280 11.715 ;
      RECT 3.860 10.275 4.030 12.045 ;
      RECT 4.500 10.275 4.670 12.045 ;
      RECT 5.140 10.275 5.310 12.045 ;
      RECT 5.780 10.275 5.950 12.045 ;
      RECT 6.420 10.275 6.590 12.045 ;
      RECT 16.140 10.275 16.310 12.045 ;
      RECT 16.780 10.275 16.950 12.045 ;
      RECT 17.420 10.275 17.590 12.045 ;
      RECT 0.180 9.350 10.270 9.760 ;
      RECT 0.180 9.760 0.590 13.150 ;
      RECT 9.860 9.760 10.270 13.150 ;
      RECT 0.180 13.150 10.270 13.560 ;
      RECT 10.930 9.350 20.640 9.760 ;
      RECT 10.930 9.760 11.340 13.150 ;
      RECT 20.230 9.760 20.640 13.150 ;
      RECT 10.930 13.150 20.640 13.560 ;
      RECT 21.300 9.350 30.150 9.760 ;
      RECT 21.300 9.760 21.710 13.150 ;
      RECT 29.740 9.760 30.150 13.150 ;
      RECT 21.300 13.150 30.150 13.560 ;
      RECT 18.310 10.275 18.480 12.045 ;
      RECT 19.600 10.275 19.770 12.045 ;
      RECT 31.920 10.255 32.090 14.065 ;
      RECT 22.170 10.275 22.340 12.045 ;
      RECT 23.460 10.275 23.630 12.045 ;
      RECT 24.750 10.275 24.920 12.045 ;
      RECT 25.640 10.285 25.810 11.035 ;
      RECT 26.930 10.285 27.100 11.035 ;
      RECT 11.800 10.245 11.970 11.335 ;
      RECT 12.440 10.245 12.610 11.335 ;
      RECT 13.080 10.245 13.250 11.335 ;
      RECT 13.970 10.245 14.140 11.335 ;
      RECT 14.610 10.245 14.780 11.335 ;
      RECT 32.315 14.340 32.485 14.690 ;
      RECT 15.250 10.245 15.420 11.335 ;
      RECT 1.050 10.285 1.220 11.715 ;
      RECT 1.690 10.285 1.860 11.715 ;
      RECT 1.370 12.340 1.540 12.690 ;
      RECT 2.010 12.340 2.180 12.690 ;
      RECT 2.650 12.340 2.820 12.690 ;
      RECT 4.180 12.340 4.350 12.690 ;
      RECT 4.820 12.340 4.990 12.690 ;
      RECT 5.460 12.340 5.630 12.690 ;
      RECT 6.100 12.340 6.270 12.690 ;
      RECT 7.630 12.340 7.800 12.690 ;
      RECT 8.270 12.340 8.440 12.690 ;
      RECT 8.910 12.340 9.080 12.690 ;
      RECT 12.120 12.340 12.290 12.690 ;
    LAYER met1 ;
      RECT 3.815 5.980 4.075 12.025 ;
      RECT 4.455 4.600 4.715 12.025 ;
      RECT 5.095 5.980 5.355 12.025 ;
      RECT 5.735 4.600 5.995 12.025 ;
      RECT 6.375 5.980 6.635 12.025 ;
      RECT 16.095 0.460 16.355 12.025 ;
      RECT 16.735 0.000 16.995 12.025 ;
      RECT 17.375 5.980 17.635 12.025 ;
      RECT 18.265 5.980 18.525 12.025 ;
      RECT 19.555 0.920 19.815 12.025 ;
      RECT 22.125 8.280 22.385 12.025 ;
      RECT 23.415 5.980 23.675 12.025 ;
      RECT 24.705 7.360 24.965 12.025 ;
      RECT 40.665 5.060 40.925 12.025 ;
      RECT 41.305 2.760 41.565 12.025 ;
      RECT 41.945 5.060 42.205 12.025 ;
      RECT 42.585 2.760 42.845 12.025 ;
      RECT 43.225 5.060 43.485 12.025 ;
      RECT 48.605 6.440 48.865 12.025 ;
      RECT 49.245 5.060 49.505 12.025 ;
      RECT 49.885 5.520 50.145 12.025 ;
      RECT 63.305 5.060 63.565 12.025 ;
      RECT 63.945 2.300 64.205 12.025 ;
      RECT 31.875 2.760 32.135 14.105 ;
      RECT 32.665 2.760 32.925 14.105 ;
      RECT 33.455 8.280 33.715 14.105 ;
      RECT 34.245 2.760 34.505 14.105 ;
      RECT 35.035 7.360 35.295 14.105 ;
      RECT 35.825 2.760 36.085 14.105 ;
      RECT 36.615 7.360 36.875 14.105 ;
      RECT 37.405 2.760 37.665 14.105 ;
      RECT 38.195 8.280 38.455 14.105 ;
      RECT 38.985 2.760 39.245 14.105 ;
      RECT 39.775 2.760 40.035 14.105 ;
      RECT 44.510 8.280 44.770 16.630 ;
      RECT 20.840 7.360 21.100 17.550 ;
      RECT 53.980 6.440 54.240 18.470 ;
      RECT 0.180 9.350 0.590 13.560 ;
      RECT 10.930 9.350 11.340 13.560 ;
      RECT 21.300 9.350 21.710 13.560 ;
      RECT 10.470 5.520 10.730 19.390 ;
      RECT 31.050 9.350 31.460 15.560 ;
      RECT 44.970 9.350 45.380 13.560 ;
      RECT 54.440 9.350 54.850 13.560 ;
      RECT 30.470 2.300 30.730 20.770 ;
      RECT 65.500 4.140 65.760 21.230 ;
      RECT 66.100 3.220 66.360 22.150 ;
      RECT 66.700 0.460 66.960 23.990 ;
      RECT 45.045 13.560 45.305 19.850 ;
      RECT 54.515 13.560 54.775 19.850 ;
      RECT 60.565 12.370 60.825 19.390 ;
      RECT 59.925 12.370 60.185 18.470 ;
      RECT 39.380 14.370 39.640 19.850 ;
      RECT 49.565 12.370 49.825 17.550 ;
      RECT 46.115 12.370 46.375 19.850 ;
      RECT 47.395 12.370 47.655 19.850 ;
      RECT 51.095 12.370 51.355 19.850 ;
      RECT 52.375 12.370 52.635 19.850 ;
      RECT 51.735 12.370 51.995 18.470 ;
      RECT 40.985 14.370 41.245 20.310 ;
      RECT 41.625 14.370 41.885 20.310 ;
      RECT 42.265 14.370 42.525 20.310 ;
      RECT 42.905 14.370 43.165 20.310 ;
      RECT 63.625 12.370 63.885 20.310 ;
      RECT 48.925 12.370 49.185 16.630 ;
      RECT 58.395 12.370 58.655 21.230 ;
      RECT 57.755 12.370 58.015 18.470 ;
      RECT 56.225 12.370 56.485 22.150 ;
      RECT 46.755 12.370 47.015 19.390 ;
      RECT 33.850 14.370 34.110 22.610 ;
      RECT 37.800 14.370 38.060 22.610 ;
      RECT 38.590 14.370 38.850 22.610 ;
      RECT 34.640 14.370 34.900 23.530 ;
      RECT 35.430 14.370 35.690 23.530 ;
      RECT 36.220 14.370 36.480 23.530 ;
      RECT 37.010 14.370 37.270 23.530 ;
      RECT 62.095 12.370 62.355 23.990 ;
      RECT 55.585 12.370 55.845 19.390 ;
      RECT 21.375 13.560 21.635 18.930 ;
      RECT 11.005 13.560 11.265 18.930 ;
      RECT 0.255 13.560 0.515 18.930 ;
      RECT 31.125 15.560 31.385 19.850 ;
      RECT 16.415 12.370 16.675 18.470 ;
      RECT 4.135 12.370 4.395 20.770 ;
      RECT 4.775 12.370 5.035 20.770 ;
      RECT 5.415 12.370 5.675 20.770 ;
      RECT 6.055 12.370 6.315 20.770 ;
      RECT 8.225 12.370 8.485 18.470 ;
      RECT 14.885 12.370 15.145 21.230 ;
      RECT 1.965 12.370 2.225 19.390 ;
      RECT 14.245 12.370 14.505 18.470 ;
      RECT 12.715 12.370 12.975 22.150 ;
      RECT 12.075 12.370 12.335 19.390 ;
      RECT 17.055 12.370 17.315 19.390 ;
      RECT 33.060 14.370 33.320 22.610 ;
      RECT 1.325 12.370 1.585 18.930 ;
      RECT 22.770 12.370 23.030 20.310 ;
      RECT 24.060 12.370 24.320 20.310 ;
      RECT 26.240 12.370 26.500 20.310 ;
      RECT 28.420 12.370 28.680 20.310 ;
      RECT 2.605 12.370 2.865 18.930 ;
      RECT 7.585 12.370 7.845 18.930 ;
      RECT 18.910 12.370 19.170 23.990 ;
      RECT 8.865 12.370 9.125 18.930 ;
      RECT 32.270 14.370 32.530 19.850 ;
      RECT 11.005 5.980 11.265 9.350 ;
      RECT 21.375 5.980 21.635 9.350 ;
      RECT 31.125 5.060 31.385 9.350 ;
      RECT 0.255 5.980 0.515 9.350 ;
      RECT 1.645 4.600 1.905 11.685 ;
      RECT 2.285 6.440 2.545 11.685 ;
      RECT 2.925 6.440 3.185 11.685 ;
      RECT 7.265 4.600 7.525 11.685 ;
      RECT 7.905 4.600 8.165 11.685 ;
      RECT 8.545 5.520 8.805 11.685 ;
      RECT 9.185 5.520 9.445 11.685 ;
      RECT 27.775 5.980 28.035 11.685 ;
      RECT 29.065 2.300 29.325 11.685 ;
      RECT 25.595 7.360 25.855 10.985 ;
      RECT 26.885 8.280 27.145 10.985 ;
      RECT 11.755 4.140 12.015 11.295 ;
      RECT 12.395 1.380 12.655 11.295 ;
      RECT 13.035 5.980 13.295 11.295 ;
      RECT 13.925 3.220 14.185 11.295 ;
      RECT 14.565 1.840 14.825 11.295 ;
      RECT 15.205 5.980 15.465 11.295 ;
      RECT 1.005 4.600 1.265 11.685 ;
      RECT 54.515 5.060 54.775 9.350 ;
      RECT 45.045 5.060 45.305 9.350 ;
      RECT 47.715 6.440 47.975 10.905 ;
      RECT 50.775 5.060 51.035 10.905 ;
      RECT 51.415 5.060 51.675 10.905 ;
      RECT 52.055 5.520 52.315 10.905 ;
      RECT 52.695 5.520 52.955 10.905 ;
      RECT 55.265 4.140 55.525 10.905 ;
      RECT 55.905 5.060 56.165 10.905 ;
      RECT 56.545 4.140 56.805 10.905 ;
      RECT 57.435 3.220 57.695 10.905 ;
      RECT 58.075 5.060 58.335 10.905 ;
      RECT 58.715 3.220 58.975 10.905 ;
      RECT 59.605 0.460 59.865 10.905 ;
      RECT 60.245 5.060 60.505 10.905 ;
      RECT 60.885 0.460 61.145 10.905 ;
      RECT 61.775 5.060 62.035 10.905 ;
      RECT 62.415 0.920 62.675 10.905 ;
      RECT 45.795 5.060 46.055 10.905 ;
      RECT 46.435 5.060 46.695 10.905 ;
      RECT 47.075 6.440 47.335 10.905 ;
    LAYER met2 ;
      RECT 16.705 0.030 17.025 0.290 ;
      RECT 16.065 0.490 66.990 0.750 ;
      RECT 12.365 1.410 12.685 1.670 ;
      RECT 14.535 1.870 14.855 2.130 ;
      RECT 29.035 2.330 64.235 2.590 ;
      RECT 31.845 2.790 42.875 3.050 ;
      RECT 11.725 3.250 66.390 3.510 ;
      RECT 11.725 4.170 66.390 4.430 ;
      RECT 0.975 4.630 8.195 4.890 ;
      RECT 31.095 5.090 63.595 5.350 ;
      RECT 2.255 5.550 54.270 5.810 ;
      RECT 0.225 6.010 28.065 6.270 ;
      RECT 2.255 6.470 54.270 6.730 ;
      RECT 31.095 6.930 63.595 7.190 ;
      RECT 20.810 7.390 44.800 7.650 ;
      RECT 0.225 7.850 28.065 8.110 ;
      RECT 20.810 8.310 44.800 8.570 ;
      RECT 31.095 8.770 63.595 9.030 ;
      RECT 31.095 15.880 54.805 16.140 ;
      RECT 20.810 16.340 49.855 16.600 ;
      RECT 0.225 16.800 21.665 17.060 ;
      RECT 20.810 17.260 49.855 17.520 ;
      RECT 31.095 17.720 54.805 17.980 ;
      RECT 1.935 18.180 60.855 18.440 ;
      RECT 1.935 19.100 60.855 19.360 ;
      RECT 4.105 20.480 30.760 20.740 ;
      RECT 18.880 23.700 66.990 23.960 ;
  END
END comparator

END LIBRARY
