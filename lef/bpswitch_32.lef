VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_32
  CLASS BLOCK ;
  FOREIGN bpswitch_32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 56.860 BY 21.690 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 16.340 24.825 16.600 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.840 17.720 29.165 17.980 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.115 15.880 42.435 16.140 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.795 3.250 42.115 3.510 ;
    END
  END VIN
  PIN VREFP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 44.495 20.940 44.815 21.200 ;
    END
  END VREFP
  PIN PLATE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.265 5.090 54.595 5.350 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 15.420 0.545 15.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 21.905 21.400 22.225 21.660 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 28.280 13.880 28.450 14.230 ;
      RECT 21.860 8.890 43.550 9.300 ;
      RECT 21.860 14.690 43.550 15.100 ;
      RECT 43.140 9.300 43.550 14.690 ;
      RECT 37.530 9.710 37.700 11.820 ;
      RECT 38.170 9.710 38.340 11.820 ;
      RECT 38.810 9.710 38.980 11.820 ;
      RECT 28.600 9.735 28.770 12.865 ;
      RECT 29.240 9.735 29.410 12.865 ;
      RECT 31.660 9.735 31.830 12.865 ;
      RECT 32.300 9.735 32.470 12.865 ;
      RECT 39.700 9.735 39.870 12.865 ;
      RECT 40.340 9.735 40.510 12.865 ;
      RECT 40.980 9.735 41.150 12.865 ;
      RECT 41.870 9.735 42.040 12.865 ;
      RECT 42.510 9.735 42.680 12.865 ;
      RECT 33.190 9.795 33.360 13.605 ;
      RECT 33.830 9.795 34.000 13.605 ;
      RECT 34.470 9.795 34.640 13.605 ;
      RECT 35.360 9.795 35.530 13.605 ;
      RECT 36.000 9.795 36.170 13.605 ;
      RECT 36.640 9.795 36.810 13.605 ;
      RECT 45.320 9.795 45.490 13.605 ;
      RECT 46.610 9.795 46.780 13.605 ;
      RECT 47.900 9.795 48.070 13.605 ;
      RECT 49.190 9.795 49.360 13.605 ;
      RECT 50.480 9.795 50.650 13.605 ;
      RECT 51.770 9.795 51.940 13.605 ;
      RECT 53.060 9.795 53.230 13.605 ;
      RECT 54.350 9.795 54.520 13.605 ;
      RECT 55.640 9.795 55.810 13.605 ;
      RECT 30.130 9.785 30.300 11.215 ;
      RECT 28.920 13.880 29.090 14.230 ;
      RECT 30.450 13.880 30.620 14.230 ;
      RECT 31.980 13.880 32.150 14.230 ;
      RECT 33.510 13.880 33.680 14.230 ;
      RECT 34.150 13.880 34.320 14.230 ;
      RECT 35.680 13.880 35.850 14.230 ;
      RECT 36.320 13.880 36.490 14.230 ;
      RECT 37.850 13.880 38.020 14.230 ;
      RECT 38.490 13.880 38.660 14.230 ;
      RECT 40.020 13.880 40.190 14.230 ;
      RECT 40.660 13.880 40.830 14.230 ;
      RECT 42.190 13.880 42.360 14.230 ;
      RECT 45.965 13.880 46.135 14.230 ;
      RECT 47.255 13.880 47.425 14.230 ;
      RECT 48.545 13.880 48.715 14.230 ;
      RECT 49.835 13.880 50.005 14.230 ;
      RECT 51.125 13.880 51.295 14.230 ;
      RECT 52.415 13.880 52.585 14.230 ;
      RECT 53.705 13.880 53.875 14.230 ;
      RECT 54.995 13.880 55.165 14.230 ;
      RECT 30.770 9.785 30.940 11.215 ;
      RECT 44.450 8.890 56.680 9.300 ;
      RECT 44.450 9.300 44.860 14.690 ;
      RECT 56.270 9.300 56.680 14.690 ;
      RECT 44.450 14.690 56.680 15.100 ;
      RECT 21.860 9.300 22.270 14.690 ;
      RECT 8.460 9.735 8.630 12.865 ;
      RECT 9.250 9.735 9.420 12.865 ;
      RECT 27.960 9.735 28.130 12.865 ;
      RECT 11.820 9.745 11.990 10.495 ;
      RECT 13.110 9.745 13.280 10.495 ;
      RECT 22.730 9.710 22.900 11.820 ;
      RECT 23.370 9.710 23.540 11.820 ;
      RECT 24.260 9.785 24.430 11.215 ;
      RECT 24.900 9.785 25.070 11.215 ;
      RECT 1.445 13.880 1.615 14.230 ;
      RECT 3.125 13.880 3.295 14.230 ;
      RECT 3.915 13.880 4.085 14.230 ;
      RECT 5.595 13.880 5.765 14.230 ;
      RECT 6.385 13.880 6.555 14.230 ;
      RECT 8.065 13.880 8.235 14.230 ;
      RECT 8.855 13.880 9.025 14.230 ;
      RECT 10.535 13.880 10.705 14.230 ;
      RECT 12.465 13.880 12.635 14.230 ;
      RECT 14.395 13.880 14.565 14.230 ;
      RECT 15.185 13.880 15.355 14.230 ;
      RECT 16.790 13.880 16.960 14.230 ;
      RECT 17.430 13.880 17.600 14.230 ;
      RECT 18.960 13.880 19.130 14.230 ;
      RECT 19.600 13.880 19.770 14.230 ;
      RECT 23.050 13.880 23.220 14.230 ;
      RECT 24.580 13.880 24.750 14.230 ;
      RECT 25.220 13.880 25.390 14.230 ;
      RECT 26.750 13.880 26.920 14.230 ;
      RECT 25.540 9.785 25.710 11.215 ;
      RECT 10.140 9.810 10.310 12.260 ;
      RECT 10.930 9.810 11.100 12.260 ;
      RECT 14.000 9.745 14.170 13.215 ;
      RECT 14.790 9.745 14.960 13.215 ;
      RECT 15.580 9.745 15.750 13.215 ;
      RECT 5.200 9.795 5.370 13.605 ;
      RECT 5.990 9.795 6.160 13.605 ;
      RECT 6.780 9.795 6.950 13.605 ;
      RECT 16.470 9.795 16.640 13.605 ;
      RECT 17.110 9.795 17.280 13.605 ;
      RECT 17.750 9.795 17.920 13.605 ;
      RECT 18.640 9.795 18.810 13.605 ;
      RECT 19.280 9.795 19.450 13.605 ;
      RECT 19.920 9.795 20.090 13.605 ;
      RECT 26.430 9.795 26.600 13.605 ;
      RECT 27.070 9.795 27.240 13.605 ;
      RECT 1.050 9.735 1.220 12.865 ;
      RECT 1.840 9.735 2.010 12.865 ;
      RECT 2.730 9.735 2.900 12.865 ;
      RECT 3.520 9.735 3.690 12.865 ;
      RECT 0.180 8.890 20.960 9.300 ;
      RECT 0.180 9.300 0.590 14.690 ;
      RECT 20.550 9.300 20.960 14.690 ;
      RECT 0.180 14.690 20.960 15.100 ;
      RECT 4.310 9.735 4.480 12.865 ;
      RECT 7.670 9.735 7.840 12.865 ;
    LAYER met1 ;
      RECT 24.215 4.140 24.475 11.185 ;
      RECT 24.855 0.000 25.115 11.185 ;
      RECT 25.495 8.280 25.755 11.185 ;
      RECT 30.085 8.280 30.345 11.185 ;
      RECT 30.725 6.440 30.985 11.185 ;
      RECT 22.685 8.280 22.945 11.810 ;
      RECT 23.325 7.820 23.585 11.810 ;
      RECT 37.485 8.280 37.745 11.810 ;
      RECT 38.125 6.900 38.385 11.810 ;
      RECT 38.765 8.280 39.025 11.810 ;
      RECT 10.095 3.680 10.355 12.260 ;
      RECT 10.885 6.440 11.145 12.260 ;
      RECT 1.005 3.680 1.265 12.885 ;
      RECT 1.795 7.820 2.055 12.885 ;
      RECT 2.685 4.140 2.945 12.885 ;
      RECT 3.475 3.680 3.735 12.885 ;
      RECT 4.265 4.140 4.525 12.885 ;
      RECT 7.625 7.360 7.885 12.885 ;
      RECT 8.415 3.680 8.675 12.885 ;
      RECT 9.205 7.360 9.465 12.885 ;
      RECT 27.915 7.360 28.175 12.885 ;
      RECT 28.555 2.300 28.815 12.885 ;
      RECT 29.195 8.280 29.455 12.885 ;
      RECT 31.615 8.280 31.875 12.885 ;
      RECT 32.255 5.520 32.515 12.885 ;
      RECT 39.655 8.280 39.915 12.885 ;
      RECT 40.295 5.060 40.555 12.885 ;
      RECT 40.935 8.280 41.195 12.885 ;
      RECT 41.825 3.220 42.085 12.885 ;
      RECT 42.465 5.060 42.725 12.885 ;
      RECT 13.955 3.680 14.215 13.245 ;
      RECT 14.745 5.980 15.005 13.245 ;
      RECT 15.535 3.680 15.795 13.245 ;
      RECT 5.155 3.680 5.415 13.645 ;
      RECT 5.945 4.600 6.205 13.645 ;
      RECT 6.735 3.680 6.995 13.645 ;
      RECT 16.425 6.900 16.685 13.645 ;
      RECT 17.065 1.840 17.325 13.645 ;
      RECT 17.705 3.680 17.965 13.645 ;
      RECT 18.595 6.900 18.855 13.645 ;
      RECT 19.235 1.380 19.495 13.645 ;
      RECT 19.875 3.680 20.135 13.645 ;
      RECT 26.385 8.280 26.645 13.645 ;
      RECT 27.025 4.600 27.285 13.645 ;
      RECT 33.145 5.980 33.405 13.645 ;
      RECT 33.785 0.920 34.045 13.645 ;
      RECT 34.425 8.280 34.685 13.645 ;
      RECT 35.315 5.980 35.575 13.645 ;
      RECT 35.955 0.460 36.215 13.645 ;
      RECT 36.595 8.280 36.855 13.645 ;
      RECT 45.275 2.760 45.535 13.645 ;
      RECT 46.565 5.060 46.825 13.645 ;
      RECT 47.855 2.760 48.115 13.645 ;
      RECT 49.145 5.060 49.405 13.645 ;
      RECT 50.435 2.760 50.695 13.645 ;
      RECT 51.725 5.060 51.985 13.645 ;
      RECT 53.015 2.760 53.275 13.645 ;
      RECT 54.305 5.060 54.565 13.645 ;
      RECT 55.595 2.760 55.855 13.645 ;
      RECT 0.180 8.890 0.590 15.100 ;
      RECT 15.980 7.820 16.240 17.090 ;
      RECT 23.770 7.360 24.030 17.550 ;
      RECT 25.940 6.900 26.200 18.470 ;
      RECT 21.280 6.440 21.540 18.930 ;
      RECT 32.700 5.980 32.960 19.390 ;
      RECT 18.150 5.520 18.410 19.850 ;
      RECT 27.470 4.600 27.730 20.310 ;
      RECT 13.510 4.140 13.770 20.770 ;
      RECT 44.450 8.890 44.860 15.100 ;
      RECT 21.860 8.890 22.270 15.100 ;
      RECT 44.525 15.100 44.785 21.230 ;
      RECT 40.615 13.910 40.875 18.470 ;
      RECT 42.145 13.910 42.405 16.170 ;
      RECT 33.465 13.910 33.725 18.930 ;
      RECT 35.635 13.910 35.895 18.930 ;
      RECT 31.935 13.910 32.195 19.390 ;
      RECT 37.805 13.910 38.065 17.550 ;
      RECT 45.920 13.910 46.180 19.390 ;
      RECT 47.210 13.910 47.470 19.390 ;
      RECT 48.500 13.910 48.760 19.390 ;
      RECT 49.790 13.910 50.050 19.390 ;
      RECT 51.080 13.910 51.340 19.390 ;
      RECT 52.370 13.910 52.630 19.390 ;
      RECT 53.660 13.910 53.920 19.390 ;
      RECT 54.950 13.910 55.210 19.390 ;
      RECT 38.445 13.910 38.705 17.550 ;
      RECT 28.875 13.910 29.135 18.010 ;
      RECT 34.105 13.910 34.365 20.310 ;
      RECT 36.275 13.910 36.535 20.310 ;
      RECT 28.235 13.910 28.495 17.090 ;
      RECT 30.405 13.910 30.665 18.470 ;
      RECT 39.975 13.910 40.235 18.470 ;
      RECT 21.935 15.100 22.195 21.690 ;
      RECT 0.255 15.100 0.515 15.710 ;
      RECT 17.385 13.910 17.645 17.550 ;
      RECT 19.555 13.910 19.815 17.550 ;
      RECT 23.005 13.910 23.265 16.630 ;
      RECT 24.535 13.910 24.795 16.630 ;
      RECT 8.020 13.910 8.280 17.090 ;
      RECT 16.745 13.910 17.005 19.850 ;
      RECT 3.870 13.910 4.130 18.010 ;
      RECT 18.915 13.910 19.175 19.850 ;
      RECT 14.350 13.910 14.610 20.310 ;
      RECT 15.140 13.910 15.400 20.310 ;
      RECT 12.420 13.910 12.680 19.390 ;
      RECT 8.810 13.910 9.070 18.010 ;
      RECT 25.175 13.910 25.435 18.010 ;
      RECT 5.550 13.910 5.810 20.770 ;
      RECT 6.340 13.910 6.600 20.770 ;
      RECT 1.400 13.910 1.660 16.630 ;
      RECT 26.705 13.910 26.965 20.770 ;
      RECT 10.490 13.910 10.750 18.470 ;
      RECT 3.080 13.910 3.340 16.630 ;
      RECT 0.255 3.680 0.515 8.890 ;
      RECT 21.935 8.280 22.195 8.890 ;
      RECT 11.775 3.680 12.035 10.445 ;
      RECT 13.065 5.520 13.325 10.445 ;
      RECT 44.525 2.760 44.785 8.890 ;
    LAYER met2 ;
      RECT 24.825 0.030 25.145 0.290 ;
      RECT 35.925 0.490 36.245 0.750 ;
      RECT 33.755 0.950 34.075 1.210 ;
      RECT 19.205 1.410 19.525 1.670 ;
      RECT 17.035 1.870 17.355 2.130 ;
      RECT 28.525 2.330 28.845 2.590 ;
      RECT 44.495 2.790 55.885 3.050 ;
      RECT 0.225 3.710 20.165 3.970 ;
      RECT 2.655 4.170 24.505 4.430 ;
      RECT 5.915 4.630 27.760 4.890 ;
      RECT 13.035 5.550 32.545 5.810 ;
      RECT 14.715 6.010 35.605 6.270 ;
      RECT 10.855 6.470 31.015 6.730 ;
      RECT 16.395 6.930 38.415 7.190 ;
      RECT 7.595 7.390 28.205 7.650 ;
      RECT 1.765 7.850 23.615 8.110 ;
      RECT 21.905 8.310 41.225 8.570 ;
      RECT 7.990 16.800 28.525 17.060 ;
      RECT 17.355 17.260 38.735 17.520 ;
      RECT 10.460 18.180 40.905 18.440 ;
      RECT 21.250 18.640 35.925 18.900 ;
      RECT 12.390 19.100 55.240 19.360 ;
      RECT 16.715 19.560 19.205 19.820 ;
      RECT 14.320 20.020 36.565 20.280 ;
      RECT 5.520 20.480 26.995 20.740 ;
  END
END bpswitch_32

END LIBRARY
