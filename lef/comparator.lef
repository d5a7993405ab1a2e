VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  FOREIGN comparator 0 0 ;
  ORIGIN 0 0 ;
  SIZE 75.580 BY 27.670 ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.580 26.000 61.430 26.260 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.580 26.920 61.430 27.180 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.940 21.860 74.210 22.120 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.285 24.620 23.715 24.880 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.285 25.540 23.715 25.800 ;
    END
  END QB
  PIN RDY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.265 0.950 27.735 1.210 ;
    END
  END RDY
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 20.480 68.125 20.740 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 15.175 21.400 62.220 21.660 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 29.430 11.190 41.700 11.600 ;
      RECT 29.430 14.990 41.700 15.400 ;
      RECT 41.290 11.600 41.700 14.990 ;
      RECT 45.640 12.045 45.810 12.795 ;
      RECT 46.280 12.045 46.450 12.795 ;
      RECT 46.920 12.045 47.090 12.795 ;
      RECT 49.980 12.045 50.150 12.795 ;
      RECT 50.620 12.045 50.790 12.795 ;
      RECT 51.260 12.045 51.430 12.795 ;
      RECT 51.900 12.045 52.070 12.795 ;
      RECT 73.570 12.125 73.740 12.875 ;
      RECT 74.360 12.125 74.530 12.875 ;
      RECT 37.840 12.125 38.010 13.555 ;
      RECT 38.480 12.125 38.650 13.555 ;
      RECT 39.370 12.125 39.540 13.555 ;
      RECT 40.660 12.125 40.830 13.555 ;
      RECT 43.470 12.115 43.640 13.885 ;
      RECT 44.110 12.115 44.280 13.885 ;
      RECT 47.810 12.115 47.980 13.885 ;
      RECT 48.450 12.115 48.620 13.885 ;
      RECT 49.090 12.115 49.260 13.885 ;
      RECT 63.260 12.115 63.430 13.885 ;
      RECT 63.900 12.115 64.070 13.885 ;
      RECT 64.540 12.115 64.710 13.885 ;
      RECT 65.180 12.115 65.350 13.885 ;
      RECT 65.820 12.115 65.990 13.885 ;
      RECT 68.630 12.115 68.800 13.885 ;
      RECT 69.420 12.115 69.590 13.885 ;
      RECT 70.210 12.115 70.380 13.885 ;
      RECT 38.160 14.180 38.330 14.530 ;
      RECT 40.015 14.180 40.185 14.530 ;
      RECT 43.790 14.180 43.960 14.530 ;
      RECT 45.320 14.180 45.490 14.530 ;
      RECT 45.960 14.180 46.130 14.530 ;
      RECT 46.600 14.180 46.770 14.530 ;
      RECT 48.130 14.180 48.300 14.530 ;
      RECT 48.770 14.180 48.940 14.530 ;
      RECT 50.300 14.180 50.470 14.530 ;
      RECT 50.940 14.180 51.110 14.530 ;
      RECT 51.580 14.180 51.750 14.530 ;
      RECT 45.000 12.045 45.170 12.795 ;
      RECT 42.600 11.190 52.940 11.600 ;
      RECT 42.600 11.600 43.010 14.990 ;
      RECT 52.530 11.600 52.940 14.990 ;
      RECT 42.600 14.990 52.940 15.400 ;
      RECT 54.470 12.095 54.640 15.905 ;
      RECT 55.260 12.095 55.430 15.905 ;
      RECT 56.050 12.095 56.220 15.905 ;
      RECT 56.840 12.095 57.010 15.905 ;
      RECT 57.630 12.095 57.800 15.905 ;
      RECT 58.420 12.095 58.590 15.905 ;
      RECT 59.210 12.095 59.380 15.905 ;
      RECT 60.000 12.095 60.170 15.905 ;
      RECT 60.790 12.095 60.960 15.905 ;
      RECT 61.580 12.095 61.750 15.905 ;
      RECT 62.370 12.095 62.540 15.905 ;
      RECT 71.100 12.095 71.270 15.905 ;
      RECT 71.890 12.095 72.060 15.905 ;
      RECT 72.680 12.095 72.850 15.905 ;
      RECT 54.865 16.180 55.035 16.530 ;
      RECT 55.655 16.180 55.825 16.530 ;
      RECT 56.445 16.180 56.615 16.530 ;
      RECT 57.235 16.180 57.405 16.530 ;
      RECT 58.025 16.180 58.195 16.530 ;
      RECT 58.815 16.180 58.985 16.530 ;
      RECT 59.605 16.180 59.775 16.530 ;
      RECT 60.395 16.180 60.565 16.530 ;
      RECT 61.185 16.180 61.355 16.530 ;
      RECT 61.975 16.180 62.145 16.530 ;
      RECT 63.580 16.180 63.750 16.530 ;
      RECT 64.220 16.180 64.390 16.530 ;
      RECT 64.860 16.180 65.030 16.530 ;
      RECT 65.500 16.180 65.670 16.530 ;
      RECT 69.025 16.180 69.195 16.530 ;
      RECT 69.815 16.180 69.985 16.530 ;
      RECT 71.495 16.180 71.665 16.530 ;
      RECT 72.285 16.180 72.455 16.530 ;
      RECT 73.965 16.180 74.135 16.530 ;
      RECT 53.600 11.190 66.860 11.600 ;
      RECT 53.600 11.600 54.010 16.990 ;
      RECT 66.450 11.600 66.860 16.990 ;
      RECT 53.600 16.990 66.860 17.400 ;
      RECT 67.760 11.190 75.400 11.600 ;
      RECT 67.760 11.600 68.170 16.990 ;
      RECT 74.990 11.600 75.400 16.990 ;
      RECT 67.760 16.990 75.400 17.400 ;
      RECT 29.430 11.600 29.840 14.990 ;
      RECT 22.830 13.860 23.000 14.210 ;
      RECT 23.470 13.860 23.640 14.210 ;
      RECT 25.000 13.860 25.170 14.210 ;
      RECT 25.640 13.860 25.810 14.210 ;
      RECT 27.170 13.860 27.340 14.210 ;
      RECT 9.740 12.035 9.910 14.485 ;
      RECT 10.380 12.035 10.550 14.485 ;
      RECT 11.020 12.035 11.190 14.485 ;
      RECT 30.620 14.180 30.790 14.530 ;
      RECT 31.260 14.180 31.430 14.530 ;
      RECT 31.900 14.180 32.070 14.530 ;
      RECT 33.430 14.180 33.600 14.530 ;
      RECT 34.070 14.180 34.240 14.530 ;
      RECT 34.710 14.180 34.880 14.530 ;
      RECT 35.350 14.180 35.520 14.530 ;
      RECT 36.880 14.180 37.050 14.530 ;
      RECT 37.520 14.180 37.690 14.530 ;
      RECT 16.000 12.085 16.170 13.175 ;
      RECT 16.640 12.085 16.810 13.175 ;
      RECT 17.280 12.085 17.450 13.175 ;
      RECT 11.910 12.125 12.080 13.555 ;
      RECT 12.550 12.125 12.720 13.555 ;
      RECT 13.190 12.125 13.360 13.555 ;
      RECT 18.170 12.125 18.340 13.555 ;
      RECT 18.810 12.125 18.980 13.555 ;
      RECT 19.450 12.125 19.620 13.555 ;
      RECT 30.300 12.125 30.470 13.555 ;
      RECT 30.940 12.125 31.110 13.555 ;
      RECT 1.695 14.700 1.865 15.050 ;
      RECT 3.550 14.700 3.720 15.050 ;
      RECT 4.190 14.700 4.360 15.050 ;
      RECT 5.720 14.700 5.890 15.050 ;
      RECT 6.360 14.700 6.530 15.050 ;
      RECT 7.890 14.700 8.060 15.050 ;
      RECT 8.530 14.700 8.700 15.050 ;
      RECT 10.060 14.700 10.230 15.050 ;
      RECT 10.700 14.700 10.870 15.050 ;
      RECT 12.230 14.700 12.400 15.050 ;
      RECT 12.870 14.700 13.040 15.050 ;
      RECT 15.130 11.190 28.530 11.600 ;
      RECT 15.130 11.600 15.540 14.670 ;
      RECT 28.120 11.600 28.530 14.670 ;
      RECT 15.130 14.670 28.530 15.080 ;
      RECT 31.580 12.125 31.750 13.555 ;
      RECT 32.220 12.125 32.390 13.555 ;
      RECT 36.560 12.125 36.730 13.555 ;
      RECT 37.200 12.125 37.370 13.555 ;
      RECT 27.490 12.045 27.660 12.795 ;
      RECT 20.340 12.045 20.510 12.795 ;
      RECT 20.980 12.045 21.150 12.795 ;
      RECT 21.620 12.045 21.790 12.795 ;
      RECT 1.050 12.115 1.220 13.885 ;
      RECT 2.340 12.115 2.510 13.885 ;
      RECT 3.230 12.115 3.400 13.885 ;
      RECT 3.870 12.115 4.040 13.885 ;
      RECT 4.510 12.115 4.680 13.885 ;
      RECT 33.110 12.115 33.280 13.885 ;
      RECT 33.750 12.115 33.920 13.885 ;
      RECT 34.390 12.115 34.560 13.885 ;
      RECT 0.180 11.190 14.230 11.600 ;
      RECT 0.180 11.600 0.590 15.510 ;
      RECT 13.820 11.600 14.230 15.510 ;
      RECT 0.180 15.510 14.230 15.920 ;
      RECT 35.030 12.115 35.200 13.885 ;
      RECT 35.670 12.115 35.840 13.885 ;
      RECT 22.510 12.045 22.680 12.795 ;
      RECT 23.150 12.045 23.320 12.795 ;
      RECT 23.790 12.045 23.960 12.795 ;
      RECT 24.680 12.045 24.850 12.795 ;
      RECT 25.320 12.045 25.490 12.795 ;
      RECT 25.960 12.045 26.130 12.795 ;
      RECT 26.850 12.045 27.020 12.795 ;
      RECT 5.400 12.085 5.570 13.175 ;
      RECT 6.040 12.085 6.210 13.175 ;
      RECT 6.680 12.085 6.850 13.175 ;
      RECT 7.570 12.085 7.740 13.175 ;
      RECT 8.210 12.085 8.380 13.175 ;
      RECT 8.850 12.085 9.020 13.175 ;
      RECT 16.320 13.860 16.490 14.210 ;
      RECT 16.960 13.860 17.130 14.210 ;
      RECT 18.490 13.860 18.660 14.210 ;
      RECT 19.130 13.860 19.300 14.210 ;
      RECT 20.660 13.860 20.830 14.210 ;
      RECT 21.300 13.860 21.470 14.210 ;
    LAYER met1 ;
      RECT 37.155 4.600 37.415 13.525 ;
      RECT 1.005 7.820 1.265 13.865 ;
      RECT 2.295 0.920 2.555 13.865 ;
      RECT 3.185 0.460 3.445 13.865 ;
      RECT 3.825 0.000 4.085 13.865 ;
      RECT 4.465 7.820 4.725 13.865 ;
      RECT 33.065 7.820 33.325 13.865 ;
      RECT 33.705 4.600 33.965 13.865 ;
      RECT 34.345 7.820 34.605 13.865 ;
      RECT 34.985 4.600 35.245 13.865 ;
      RECT 35.625 7.820 35.885 13.865 ;
      RECT 43.425 6.900 43.685 13.865 ;
      RECT 44.065 2.300 44.325 13.865 ;
      RECT 47.765 8.280 48.025 13.865 ;
      RECT 48.405 6.900 48.665 13.865 ;
      RECT 49.045 7.360 49.305 13.865 ;
      RECT 63.215 6.900 63.475 13.865 ;
      RECT 63.855 2.760 64.115 13.865 ;
      RECT 64.495 6.900 64.755 13.865 ;
      RECT 65.135 2.760 65.395 13.865 ;
      RECT 65.775 6.900 66.035 13.865 ;
      RECT 68.585 7.820 68.845 13.865 ;
      RECT 69.375 2.760 69.635 13.865 ;
      RECT 70.165 7.820 70.425 13.865 ;
      RECT 9.695 5.520 9.955 14.485 ;
      RECT 10.335 7.820 10.595 14.485 ;
      RECT 10.975 5.060 11.235 14.485 ;
      RECT 54.425 2.760 54.685 15.945 ;
      RECT 55.215 2.760 55.475 15.945 ;
      RECT 56.005 10.120 56.265 15.945 ;
      RECT 56.795 2.760 57.055 15.945 ;
      RECT 57.585 9.200 57.845 15.945 ;
      RECT 58.375 2.760 58.635 15.945 ;
      RECT 59.165 9.200 59.425 15.945 ;
      RECT 59.955 2.760 60.215 15.945 ;
      RECT 60.745 10.120 61.005 15.945 ;
      RECT 61.535 2.760 61.795 15.945 ;
      RECT 62.325 2.760 62.585 15.945 ;
      RECT 71.055 10.120 71.315 15.945 ;
      RECT 71.845 7.820 72.105 15.945 ;
      RECT 72.635 9.200 72.895 15.945 ;
      RECT 62.770 10.120 63.030 18.470 ;
      RECT 67.180 9.200 67.440 19.390 ;
      RECT 28.850 8.280 29.110 20.310 ;
      RECT 0.180 11.190 0.590 15.920 ;
      RECT 29.430 11.190 29.840 15.400 ;
      RECT 67.760 11.190 68.170 17.400 ;
      RECT 32.620 7.360 32.880 21.230 ;
      RECT 15.130 11.190 15.540 15.080 ;
      RECT 42.600 11.190 43.010 15.400 ;
      RECT 53.600 11.190 54.010 17.400 ;
      RECT 38.880 2.300 39.140 22.610 ;
      RECT 7.080 6.440 7.340 23.070 ;
      RECT 22.020 5.980 22.280 23.530 ;
      RECT 9.250 5.520 9.510 23.990 ;
      RECT 19.850 5.060 20.110 24.450 ;
      RECT 14.550 4.140 14.810 24.910 ;
      RECT 17.680 3.220 17.940 25.830 ;
      RECT 11.420 0.460 11.680 27.670 ;
      RECT 53.675 17.400 53.935 21.690 ;
      RECT 42.675 15.400 42.935 21.690 ;
      RECT 67.835 17.400 68.095 20.770 ;
      RECT 51.535 14.210 51.795 21.690 ;
      RECT 38.115 14.210 38.375 20.770 ;
      RECT 54.820 16.210 55.080 21.690 ;
      RECT 61.930 16.210 62.190 21.690 ;
      RECT 39.970 14.210 40.230 22.150 ;
      RECT 43.745 14.210 44.005 22.150 ;
      RECT 63.535 16.210 63.795 22.150 ;
      RECT 64.175 16.210 64.435 22.150 ;
      RECT 64.815 16.210 65.075 22.150 ;
      RECT 65.455 16.210 65.715 22.150 ;
      RECT 68.980 16.210 69.240 22.150 ;
      RECT 69.770 16.210 70.030 22.150 ;
      RECT 71.450 16.210 71.710 22.150 ;
      RECT 72.240 16.210 72.500 22.150 ;
      RECT 73.920 16.210 74.180 22.150 ;
      RECT 37.475 14.210 37.735 20.310 ;
      RECT 50.895 14.210 51.155 20.310 ;
      RECT 45.915 14.210 46.175 21.230 ;
      RECT 48.085 14.210 48.345 18.470 ;
      RECT 48.725 14.210 48.985 19.390 ;
      RECT 45.275 14.210 45.535 21.690 ;
      RECT 46.555 14.210 46.815 21.690 ;
      RECT 55.610 16.210 55.870 26.290 ;
      RECT 56.400 16.210 56.660 26.290 ;
      RECT 60.350 16.210 60.610 26.290 ;
      RECT 61.140 16.210 61.400 26.290 ;
      RECT 57.190 16.210 57.450 27.210 ;
      RECT 57.980 16.210 58.240 27.210 ;
      RECT 58.770 16.210 59.030 27.210 ;
      RECT 59.560 16.210 59.820 27.210 ;
      RECT 50.255 14.210 50.515 21.690 ;
      RECT 29.505 15.400 29.765 20.770 ;
      RECT 15.205 15.080 15.465 21.690 ;
      RECT 0.255 15.920 0.515 20.770 ;
      RECT 10.655 14.730 10.915 23.530 ;
      RECT 19.085 13.890 19.345 23.530 ;
      RECT 30.575 14.210 30.835 20.770 ;
      RECT 3.505 14.730 3.765 23.990 ;
      RECT 5.675 14.730 5.935 23.990 ;
      RECT 31.855 14.210 32.115 20.770 ;
      RECT 22.785 13.890 23.045 23.990 ;
      RECT 24.955 13.890 25.215 23.990 ;
      RECT 4.145 14.730 4.405 24.450 ;
      RECT 7.845 14.730 8.105 24.450 ;
      RECT 36.835 14.210 37.095 20.770 ;
      RECT 20.615 13.890 20.875 24.450 ;
      RECT 25.595 13.890 25.855 24.450 ;
      RECT 6.315 14.730 6.575 24.910 ;
      RECT 16.275 13.890 16.535 20.310 ;
      RECT 23.425 13.890 23.685 24.910 ;
      RECT 8.485 14.730 8.745 25.830 ;
      RECT 12.185 14.730 12.445 20.310 ;
      RECT 21.255 13.890 21.515 25.830 ;
      RECT 12.825 14.730 13.085 21.230 ;
      RECT 33.385 14.210 33.645 22.610 ;
      RECT 34.025 14.210 34.285 22.610 ;
      RECT 34.665 14.210 34.925 22.610 ;
      RECT 35.305 14.210 35.565 22.610 ;
      RECT 16.915 13.890 17.175 21.230 ;
      RECT 31.215 14.210 31.475 21.230 ;
      RECT 10.015 14.730 10.275 23.070 ;
      RECT 1.650 14.730 1.910 27.670 ;
      RECT 18.445 13.890 18.705 23.070 ;
      RECT 27.125 13.890 27.385 27.670 ;
      RECT 29.505 7.820 29.765 11.190 ;
      RECT 0.255 7.820 0.515 11.190 ;
      RECT 15.205 6.900 15.465 11.190 ;
      RECT 30.895 4.600 31.155 13.525 ;
      RECT 31.535 8.280 31.795 13.525 ;
      RECT 32.175 8.280 32.435 13.525 ;
      RECT 36.515 4.600 36.775 13.525 ;
      RECT 20.295 4.140 20.555 12.745 ;
      RECT 20.935 6.900 21.195 12.745 ;
      RECT 21.575 4.140 21.835 12.745 ;
      RECT 22.465 3.220 22.725 12.745 ;
      RECT 23.105 6.900 23.365 12.745 ;
      RECT 23.745 3.220 24.005 12.745 ;
      RECT 24.635 0.460 24.895 12.745 ;
      RECT 25.275 6.900 25.535 12.745 ;
      RECT 25.915 0.460 26.175 12.745 ;
      RECT 26.805 6.900 27.065 12.745 ;
      RECT 27.445 0.920 27.705 12.745 ;
      RECT 5.355 3.220 5.615 13.135 ;
      RECT 5.995 1.840 6.255 13.135 ;
      RECT 6.635 7.820 6.895 13.135 ;
      RECT 7.525 4.140 7.785 13.135 ;
      RECT 8.165 1.380 8.425 13.135 ;
      RECT 8.805 7.820 9.065 13.135 ;
      RECT 15.955 6.440 16.215 13.135 ;
      RECT 16.595 6.900 16.855 13.135 ;
      RECT 17.235 5.980 17.495 13.135 ;
      RECT 11.865 6.440 12.125 13.525 ;
      RECT 12.505 7.820 12.765 13.525 ;
      RECT 13.145 5.980 13.405 13.525 ;
      RECT 18.125 5.520 18.385 13.525 ;
      RECT 18.765 6.900 19.025 13.525 ;
      RECT 19.405 5.060 19.665 13.525 ;
      RECT 30.255 4.600 30.515 13.525 ;
      RECT 67.835 7.820 68.095 11.190 ;
      RECT 42.675 6.900 42.935 11.190 ;
      RECT 53.675 6.900 53.935 11.190 ;
      RECT 73.525 9.200 73.785 12.825 ;
      RECT 74.315 10.120 74.575 12.825 ;
      RECT 44.955 6.900 45.215 12.745 ;
      RECT 37.795 7.360 38.055 13.525 ;
      RECT 38.435 7.360 38.695 13.525 ;
      RECT 39.325 7.820 39.585 13.525 ;
      RECT 40.615 2.300 40.875 13.525 ;
      RECT 45.595 6.900 45.855 12.745 ;
      RECT 46.235 8.280 46.495 12.745 ;
      RECT 46.875 8.280 47.135 12.745 ;
      RECT 49.935 6.900 50.195 12.745 ;
      RECT 50.575 6.900 50.835 12.745 ;
      RECT 51.215 7.360 51.475 12.745 ;
      RECT 51.855 7.360 52.115 12.745 ;
    LAYER met2 ;
      RECT 3.795 0.030 4.115 0.290 ;
      RECT 3.155 0.490 26.205 0.750 ;
      RECT 8.135 1.410 8.455 1.670 ;
      RECT 5.965 1.870 6.285 2.130 ;
      RECT 38.850 2.330 44.355 2.590 ;
      RECT 54.395 2.790 69.665 3.050 ;
      RECT 5.325 3.250 24.035 3.510 ;
      RECT 5.325 4.170 24.035 4.430 ;
      RECT 30.225 4.630 37.445 4.890 ;
      RECT 9.220 5.090 20.140 5.350 ;
      RECT 9.220 5.550 20.140 5.810 ;
      RECT 7.050 6.010 22.310 6.270 ;
      RECT 7.050 6.470 22.310 6.730 ;
      RECT 15.175 6.930 66.065 7.190 ;
      RECT 28.820 7.390 52.145 7.650 ;
      RECT 0.225 7.850 72.135 8.110 ;
      RECT 28.820 8.310 52.145 8.570 ;
      RECT 15.175 8.770 66.065 9.030 ;
      RECT 55.975 9.230 74.605 9.490 ;
      RECT 0.225 9.690 72.135 9.950 ;
      RECT 55.975 10.150 74.605 10.410 ;
      RECT 15.175 10.610 66.065 10.870 ;
      RECT 15.175 17.720 62.220 17.980 ;
      RECT 48.055 18.180 67.470 18.440 ;
      RECT 0.225 18.640 68.125 18.900 ;
      RECT 48.055 19.100 67.470 19.360 ;
      RECT 15.175 19.560 62.220 19.820 ;
      RECT 12.155 20.020 51.185 20.280 ;
      RECT 12.155 20.940 51.185 21.200 ;
      RECT 33.355 22.320 39.170 22.580 ;
      RECT 7.050 22.780 22.310 23.040 ;
      RECT 7.050 23.240 22.310 23.500 ;
      RECT 3.475 23.700 25.885 23.960 ;
      RECT 3.475 24.160 25.885 24.420 ;
      RECT 1.620 27.380 27.415 27.640 ;
  END
END comparator

END LIBRARY
