VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_16
  CLASS BLOCK ;
  FOREIGN bpswitch_16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.410 BY 23.710 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.540 12.170 11.240 12.510 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.940 12.170 8.020 12.510 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.555 8.480 11.875 8.740 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.235 0.490 11.555 0.750 ;
    END
  END VIN
  PIN VREFP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.345 9.860 2.665 10.120 ;
    END
  END VREFP
  PIN PLATE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.885 0.950 12.195 1.210 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 17.030 2.300 17.430 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 10.790 2.300 11.190 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 8.270 1.990 12.990 2.400 ;
      RECT 12.580 2.400 12.990 5.890 ;
      RECT 8.270 5.890 12.990 6.300 ;
      RECT 2.300 10.920 19.780 11.210 ;
      RECT 12.795 11.210 12.965 11.885 ;
      RECT 3.135 12.465 3.305 12.795 ;
      RECT 4.055 12.465 4.225 12.795 ;
      RECT 3.595 11.555 3.765 16.515 ;
      RECT 6.355 12.500 6.525 16.515 ;
      RECT 8.195 12.500 8.365 16.515 ;
      RECT 10.035 12.500 10.205 16.515 ;
      RECT 13.715 11.555 13.885 16.515 ;
      RECT 17.395 11.555 17.565 16.515 ;
      RECT 2.300 16.770 19.780 17.060 ;
      RECT 2.300 17.400 23.460 17.690 ;
      RECT 12.795 17.945 12.965 22.905 ;
      RECT 2.300 23.250 23.460 23.540 ;
      RECT 13.255 13.385 13.425 13.715 ;
      RECT 14.175 13.385 14.345 13.715 ;
      RECT 16.935 13.385 17.105 13.715 ;
      RECT 15.555 15.505 15.725 16.770 ;
      RECT 19.235 15.505 19.405 16.770 ;
      RECT 17.855 13.385 18.025 13.715 ;
      RECT 15.095 12.925 15.265 13.255 ;
      RECT 14.635 17.690 14.805 18.955 ;
      RECT 15.555 17.690 15.725 18.955 ;
      RECT 17.395 17.690 17.565 18.955 ;
      RECT 19.235 17.690 19.405 18.955 ;
      RECT 20.155 17.690 20.325 18.955 ;
      RECT 21.995 17.690 22.165 18.955 ;
      RECT 13.255 20.745 13.425 21.075 ;
      RECT 16.935 20.745 17.105 21.075 ;
      RECT 17.855 20.745 18.025 21.075 ;
      RECT 14.175 21.205 14.345 21.535 ;
      RECT 16.015 21.205 16.185 21.535 ;
      RECT 18.775 21.205 18.945 21.535 ;
      RECT 16.475 17.945 16.645 21.960 ;
      RECT 18.315 17.945 18.485 21.960 ;
      RECT 20.615 21.665 20.785 21.995 ;
      RECT 21.535 21.665 21.705 21.995 ;
      RECT 22.455 21.665 22.625 21.995 ;
      RECT 16.015 12.925 16.185 13.255 ;
      RECT 14.635 21.700 14.805 22.905 ;
      RECT 15.555 21.700 15.725 22.905 ;
      RECT 19.235 21.700 19.405 22.905 ;
      RECT 21.075 17.945 21.245 22.905 ;
      RECT 22.915 17.945 23.085 22.905 ;
      RECT 13.715 22.575 13.885 23.250 ;
      RECT 17.395 22.575 17.565 23.250 ;
      RECT 20.155 22.575 20.325 23.250 ;
      RECT 21.995 22.575 22.165 23.250 ;
      RECT 18.775 12.925 18.945 13.255 ;
      RECT 7.275 15.505 7.445 16.770 ;
      RECT 9.115 15.505 9.285 16.770 ;
      RECT 10.955 15.505 11.125 16.770 ;
      RECT 7.735 21.205 7.905 21.535 ;
      RECT 10.495 21.205 10.665 21.535 ;
      RECT 11.415 21.205 11.585 21.535 ;
      RECT 11.875 15.505 12.045 16.770 ;
      RECT 9.575 12.925 9.745 13.255 ;
      RECT 6.815 13.385 6.985 13.715 ;
      RECT 7.735 13.385 7.905 13.715 ;
      RECT 10.495 13.385 10.665 13.715 ;
      RECT 3.135 21.665 3.305 21.995 ;
      RECT 4.055 21.665 4.225 21.995 ;
      RECT 4.975 21.665 5.145 21.995 ;
      RECT 5.895 21.665 6.065 21.995 ;
      RECT 2.675 17.690 2.845 18.955 ;
      RECT 4.515 17.690 4.685 18.955 ;
      RECT 6.355 17.690 6.525 18.955 ;
      RECT 3.595 17.945 3.765 22.905 ;
      RECT 5.435 17.945 5.605 22.905 ;
      RECT 7.275 21.700 7.445 22.905 ;
      RECT 9.115 17.945 9.285 22.905 ;
      RECT 10.955 21.700 11.125 22.905 ;
      RECT 7.275 17.690 7.445 18.955 ;
      RECT 10.955 17.690 11.125 18.955 ;
      RECT 12.335 12.925 12.505 13.255 ;
      RECT 5.895 12.925 6.065 13.255 ;
      RECT 8.655 12.925 8.825 13.255 ;
      RECT 2.675 15.505 2.845 16.770 ;
      RECT 2.675 22.575 2.845 23.250 ;
      RECT 4.515 22.575 4.685 23.250 ;
      RECT 6.355 22.575 6.525 23.250 ;
      RECT 8.195 22.575 8.365 23.250 ;
      RECT 10.035 22.575 10.205 23.250 ;
      RECT 11.875 22.575 12.045 23.250 ;
      RECT 4.515 15.505 4.685 16.770 ;
      RECT 5.435 15.505 5.605 16.770 ;
      RECT 8.655 20.745 8.825 21.075 ;
      RECT 9.575 20.745 9.745 21.075 ;
      RECT 12.335 20.745 12.505 21.075 ;
      RECT 9.460 5.080 9.630 5.430 ;
      RECT 10.100 5.080 10.270 5.430 ;
      RECT 11.630 5.080 11.800 5.430 ;
      RECT 3.170 2.815 3.340 6.285 ;
      RECT 3.960 2.815 4.130 6.285 ;
      RECT 4.750 2.815 4.920 6.285 ;
      RECT 5.540 2.815 5.710 6.285 ;
      RECT 6.330 2.815 6.500 6.285 ;
      RECT 11.310 2.905 11.480 3.655 ;
      RECT 8.270 2.400 8.680 5.890 ;
      RECT 11.950 2.905 12.120 3.655 ;
      RECT 9.140 2.800 9.310 4.900 ;
      RECT 3.565 6.480 3.735 6.830 ;
      RECT 4.355 6.480 4.525 6.830 ;
      RECT 5.145 6.480 5.315 6.830 ;
      RECT 5.935 6.480 6.105 6.830 ;
      RECT 2.300 1.990 7.370 2.400 ;
      RECT 2.300 2.400 2.710 7.290 ;
      RECT 6.960 2.400 7.370 7.290 ;
      RECT 2.300 7.290 7.370 7.700 ;
      RECT 9.780 2.800 9.950 4.900 ;
      RECT 2.675 11.210 2.845 11.885 ;
      RECT 4.515 11.210 4.685 11.885 ;
      RECT 7.275 11.210 7.445 11.885 ;
      RECT 10.955 11.210 11.125 11.885 ;
      RECT 10.420 2.800 10.590 4.900 ;
      RECT 5.435 11.555 5.605 12.760 ;
      RECT 9.115 11.555 9.285 12.760 ;
      RECT 11.875 11.555 12.045 12.760 ;
      RECT 18.315 11.210 18.485 11.885 ;
      RECT 15.555 11.555 15.725 12.760 ;
      RECT 19.235 11.555 19.405 12.760 ;
      RECT 14.635 11.210 14.805 11.885 ;
      RECT 16.475 11.210 16.645 11.885 ;
    LAYER met1 ;
      RECT 11.265 0.460 11.525 3.605 ;
      RECT 11.905 0.920 12.165 3.605 ;
      RECT 9.095 1.380 9.355 4.895 ;
      RECT 9.735 0.920 9.995 4.895 ;
      RECT 10.375 1.380 10.635 4.895 ;
      RECT 3.125 0.000 3.385 6.315 ;
      RECT 3.915 0.920 4.175 6.315 ;
      RECT 4.705 0.000 4.965 6.315 ;
      RECT 5.495 0.920 5.755 6.315 ;
      RECT 6.285 0.000 6.545 6.315 ;
      RECT 8.345 1.380 8.605 1.990 ;
      RECT 8.270 1.990 8.680 6.300 ;
      RECT 8.345 6.300 8.605 8.310 ;
      RECT 11.585 5.110 11.845 8.770 ;
      RECT 9.415 5.110 9.675 9.230 ;
      RECT 10.055 5.110 10.315 9.230 ;
      RECT 3.520 6.510 3.780 9.690 ;
      RECT 4.310 6.510 4.570 9.690 ;
      RECT 5.100 6.510 5.360 9.690 ;
      RECT 5.890 6.510 6.150 9.690 ;
      RECT 2.375 0.000 2.635 1.990 ;
      RECT 2.300 1.990 2.710 7.700 ;
      RECT 2.375 7.700 2.635 10.150 ;
      RECT 0.400 7.950 0.800 10.750 ;
      RECT 0.000 10.750 19.780 10.790 ;
      RECT 2.300 10.790 19.780 11.190 ;
      RECT 0.000 11.190 19.780 11.230 ;
      RECT 4.010 12.470 4.270 12.515 ;
      RECT 3.075 12.515 4.285 12.745 ;
      RECT 4.010 12.745 4.270 12.790 ;
      RECT 8.150 12.470 8.410 12.515 ;
      RECT 5.375 12.515 10.265 12.745 ;
      RECT 8.150 12.745 8.410 12.790 ;
      RECT 15.510 12.470 15.770 12.515 ;
      RECT 11.815 12.515 19.465 12.745 ;
      RECT 15.510 12.745 15.770 12.790 ;
      RECT 3.550 12.930 3.810 12.975 ;
      RECT 3.535 12.975 3.825 13.205 ;
      RECT 3.550 13.205 3.810 13.250 ;
      RECT 8.610 12.930 8.870 12.975 ;
      RECT 5.835 12.975 9.805 13.205 ;
      RECT 8.610 13.205 8.870 13.250 ;
      RECT 15.970 12.930 16.230 12.975 ;
      RECT 12.275 12.975 19.005 13.205 ;
      RECT 15.970 13.205 16.230 13.250 ;
      RECT 7.690 13.390 7.950 13.435 ;
      RECT 6.755 13.435 10.725 13.665 ;
      RECT 7.690 13.665 7.950 13.710 ;
      RECT 16.890 13.390 17.150 13.435 ;
      RECT 13.195 13.435 18.085 13.665 ;
      RECT 16.890 13.665 17.150 13.710 ;
      RECT 0.000 16.750 19.780 17.030 ;
      RECT 2.300 17.030 19.780 17.230 ;
      RECT 2.300 17.230 23.460 17.430 ;
      RECT 0.000 17.430 23.460 17.710 ;
      RECT 12.290 20.750 12.550 20.795 ;
      RECT 8.595 20.795 13.485 21.025 ;
      RECT 12.290 21.025 12.550 21.070 ;
      RECT 17.810 20.750 18.070 20.795 ;
      RECT 16.875 20.795 18.085 21.025 ;
      RECT 17.810 21.025 18.070 21.070 ;
      RECT 5.390 21.210 5.650 21.255 ;
      RECT 3.535 21.255 5.665 21.485 ;
      RECT 5.390 21.485 5.650 21.530 ;
      RECT 11.370 21.210 11.630 21.255 ;
      RECT 7.675 21.255 14.405 21.485 ;
      RECT 11.370 21.485 11.630 21.530 ;
      RECT 18.730 21.210 18.990 21.255 ;
      RECT 15.955 21.255 19.005 21.485 ;
      RECT 18.730 21.485 18.990 21.530 ;
      RECT 22.870 21.210 23.130 21.255 ;
      RECT 21.015 21.255 23.145 21.485 ;
      RECT 22.870 21.485 23.130 21.530 ;
      RECT 4.930 21.670 5.190 21.715 ;
      RECT 3.075 21.715 6.125 21.945 ;
      RECT 4.930 21.945 5.190 21.990 ;
      RECT 10.910 21.670 11.170 21.715 ;
      RECT 7.215 21.715 14.865 21.945 ;
      RECT 10.910 21.945 11.170 21.990 ;
      RECT 18.270 21.670 18.530 21.715 ;
      RECT 15.495 21.715 19.465 21.945 ;
      RECT 18.270 21.945 18.530 21.990 ;
      RECT 21.490 21.670 21.750 21.715 ;
      RECT 20.555 21.715 22.685 21.945 ;
      RECT 21.490 21.945 21.750 21.990 ;
      RECT 0.000 23.230 23.460 23.710 ;
    LAYER met2 ;
      RECT 2.345 0.030 6.575 0.290 ;
      RECT 8.315 1.410 10.665 1.670 ;
      RECT 0.400 8.010 0.800 8.020 ;
      RECT 0.400 8.020 8.635 8.280 ;
      RECT 0.400 8.280 0.800 8.290 ;
      RECT 24.960 8.930 25.360 8.940 ;
      RECT 9.385 8.940 25.360 9.200 ;
      RECT 24.960 9.200 25.360 9.210 ;
      RECT 24.060 9.390 24.460 9.400 ;
      RECT 3.490 9.400 24.460 9.660 ;
      RECT 24.060 9.660 24.460 9.670 ;
      RECT 4.000 12.155 4.280 12.790 ;
      RECT 15.500 11.465 15.780 12.790 ;
      RECT 8.140 12.470 8.420 13.215 ;
      RECT 3.540 11.465 3.820 13.250 ;
      RECT 8.600 12.155 8.880 13.250 ;
      RECT 15.960 12.845 16.240 13.250 ;
      RECT 7.680 12.155 7.960 13.710 ;
      RECT 16.880 11.465 17.160 13.710 ;
      RECT 1.200 17.030 1.800 17.430 ;
      RECT 17.800 18.635 18.080 21.070 ;
      RECT 12.280 20.705 12.560 21.075 ;
      RECT 5.380 18.635 5.660 21.530 ;
      RECT 11.360 19.325 11.640 21.530 ;
      RECT 18.720 20.015 19.000 21.530 ;
      RECT 22.860 17.945 23.140 21.530 ;
      RECT 4.920 17.945 5.200 21.990 ;
      RECT 10.900 20.015 11.180 21.990 ;
      RECT 18.260 17.945 18.540 21.990 ;
      RECT 21.480 17.945 21.760 21.990 ;
      RECT 0.300 10.790 0.900 23.670 ;
    LAYER met3 ;
      RECT 24.910 8.820 25.410 9.320 ;
      RECT 24.010 9.280 24.510 9.780 ;
      RECT 3.480 11.480 12.160 11.820 ;
      RECT 15.265 11.480 16.015 11.820 ;
      RECT 16.820 11.480 25.360 11.820 ;
      RECT 18.200 12.170 24.460 12.510 ;
      RECT 8.080 12.860 16.300 13.200 ;
      RECT 4.860 17.960 15.840 18.300 ;
      RECT 18.200 17.960 21.820 18.300 ;
      RECT 22.625 17.960 23.375 18.300 ;
      RECT 5.320 18.650 18.600 18.990 ;
      RECT 10.840 19.340 11.700 19.680 ;
      RECT 10.840 20.030 19.060 20.370 ;
      RECT 11.760 20.720 12.620 21.060 ;
    LAYER met4 ;
      RECT 24.960 8.870 25.360 11.850 ;
      RECT 24.060 9.330 24.460 12.540 ;
      RECT 15.440 11.450 15.840 18.330 ;
      RECT 22.800 11.450 23.200 18.330 ;
      RECT 18.200 12.140 18.600 19.020 ;
      RECT 10.840 12.140 11.240 19.710 ;
      RECT 11.760 11.450 12.160 21.090 ;
  END
END bpswitch_16

END LIBRARY
