VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_32
  CLASS BLOCK ;
  FOREIGN bpswitch_32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 28.170 BY 24.210 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.540 12.670 13.080 13.010 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.940 12.670 8.020 13.010 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.135 8.980 13.455 9.240 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.815 0.490 13.135 0.750 ;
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
        RECT 3.885 0.950 13.775 1.210 ;
    END
  END PLATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 17.530 2.300 17.930 ;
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
      RECT 9.850 1.990 14.570 2.400 ;
      RECT 14.160 2.400 14.570 7.390 ;
      RECT 9.850 7.390 14.570 7.800 ;
      RECT 2.300 11.420 21.620 11.710 ;
      RECT 5.435 12.055 5.605 13.260 ;
      RECT 9.115 12.055 9.285 13.260 ;
      RECT 11.875 12.055 12.045 13.260 ;
      RECT 15.555 12.055 15.725 13.260 ;
      RECT 19.235 12.055 19.405 13.260 ;
      RECT 3.135 12.965 3.305 13.295 ;
      RECT 4.055 12.965 4.225 13.295 ;
      RECT 14.175 13.885 14.345 14.215 ;
      RECT 3.595 12.055 3.765 17.015 ;
      RECT 6.355 13.000 6.525 17.015 ;
      RECT 8.195 13.000 8.365 17.015 ;
      RECT 10.035 13.000 10.205 17.015 ;
      RECT 13.715 12.055 13.885 17.015 ;
      RECT 17.395 12.055 17.565 17.015 ;
      RECT 21.075 12.055 21.245 17.015 ;
      RECT 2.300 17.270 21.620 17.560 ;
      RECT 2.300 17.900 26.220 18.190 ;
      RECT 14.175 21.245 14.345 21.575 ;
      RECT 2.300 23.750 26.220 24.040 ;
      RECT 16.935 13.885 17.105 14.215 ;
      RECT 17.855 13.885 18.025 14.215 ;
      RECT 20.615 13.885 20.785 14.215 ;
      RECT 15.555 16.005 15.725 17.270 ;
      RECT 19.235 16.005 19.405 17.270 ;
      RECT 16.015 13.425 16.185 13.755 ;
      RECT 18.775 13.425 18.945 13.755 ;
      RECT 16.475 18.190 16.645 19.455 ;
      RECT 17.395 18.190 17.565 19.455 ;
      RECT 19.235 18.190 19.405 19.455 ;
      RECT 21.075 18.190 21.245 19.455 ;
      RECT 21.995 18.190 22.165 19.455 ;
      RECT 23.835 18.190 24.005 19.455 ;
      RECT 25.675 18.190 25.845 19.455 ;
      RECT 19.695 13.425 19.865 13.755 ;
      RECT 15.095 21.245 15.265 21.575 ;
      RECT 18.775 21.245 18.945 21.575 ;
      RECT 19.695 21.245 19.865 21.575 ;
      RECT 16.015 21.705 16.185 22.035 ;
      RECT 17.855 21.705 18.025 22.035 ;
      RECT 20.615 21.705 20.785 22.035 ;
      RECT 18.315 18.445 18.485 22.460 ;
      RECT 20.155 18.445 20.325 22.460 ;
      RECT 22.455 22.165 22.625 22.495 ;
      RECT 23.375 22.165 23.545 22.495 ;
      RECT 24.295 22.165 24.465 22.495 ;
      RECT 25.215 22.165 25.385 22.495 ;
      RECT 14.635 18.445 14.805 23.405 ;
      RECT 16.475 22.200 16.645 23.405 ;
      RECT 17.395 22.200 17.565 23.405 ;
      RECT 21.075 22.200 21.245 23.405 ;
      RECT 22.915 18.445 23.085 23.405 ;
      RECT 24.755 18.445 24.925 23.405 ;
      RECT 15.555 23.075 15.725 23.750 ;
      RECT 19.235 23.075 19.405 23.750 ;
      RECT 21.995 23.075 22.165 23.750 ;
      RECT 23.835 23.075 24.005 23.750 ;
      RECT 25.675 23.075 25.845 23.750 ;
      RECT 15.095 13.425 15.265 13.755 ;
      RECT 10.955 16.005 11.125 17.270 ;
      RECT 11.875 16.005 12.045 17.270 ;
      RECT 9.575 21.705 9.745 22.035 ;
      RECT 12.335 21.705 12.505 22.035 ;
      RECT 13.255 21.705 13.425 22.035 ;
      RECT 12.335 13.425 12.505 13.755 ;
      RECT 6.815 13.885 6.985 14.215 ;
      RECT 7.735 13.885 7.905 14.215 ;
      RECT 10.495 13.885 10.665 14.215 ;
      RECT 2.675 18.190 2.845 19.455 ;
      RECT 3.135 22.165 3.305 22.495 ;
      RECT 4.055 22.165 4.225 22.495 ;
      RECT 4.975 22.165 5.145 22.495 ;
      RECT 5.895 22.165 6.065 22.495 ;
      RECT 6.815 22.165 6.985 22.495 ;
      RECT 7.735 22.165 7.905 22.495 ;
      RECT 4.515 18.190 4.685 19.455 ;
      RECT 6.355 18.190 6.525 19.455 ;
      RECT 8.195 18.190 8.365 19.455 ;
      RECT 9.115 18.190 9.285 19.455 ;
      RECT 3.595 18.445 3.765 23.405 ;
      RECT 5.435 18.445 5.605 23.405 ;
      RECT 7.275 18.445 7.445 23.405 ;
      RECT 9.115 22.200 9.285 23.405 ;
      RECT 10.955 18.445 11.125 23.405 ;
      RECT 12.795 22.200 12.965 23.405 ;
      RECT 12.795 18.190 12.965 19.455 ;
      RECT 13.255 13.885 13.425 14.215 ;
      RECT 5.895 13.425 6.065 13.755 ;
      RECT 8.655 13.425 8.825 13.755 ;
      RECT 9.575 13.425 9.745 13.755 ;
      RECT 2.675 16.005 2.845 17.270 ;
      RECT 2.675 23.075 2.845 23.750 ;
      RECT 4.515 23.075 4.685 23.750 ;
      RECT 6.355 23.075 6.525 23.750 ;
      RECT 8.195 23.075 8.365 23.750 ;
      RECT 10.035 23.075 10.205 23.750 ;
      RECT 11.875 23.075 12.045 23.750 ;
      RECT 13.715 23.075 13.885 23.750 ;
      RECT 4.515 16.005 4.685 17.270 ;
      RECT 5.435 16.005 5.605 17.270 ;
      RECT 10.495 21.245 10.665 21.575 ;
      RECT 11.415 21.245 11.585 21.575 ;
      RECT 7.275 16.005 7.445 17.270 ;
      RECT 9.115 16.005 9.285 17.270 ;
      RECT 13.210 6.580 13.380 6.930 ;
      RECT 3.565 6.980 3.735 7.330 ;
      RECT 4.355 6.980 4.525 7.330 ;
      RECT 5.145 6.980 5.315 7.330 ;
      RECT 5.935 6.980 6.105 7.330 ;
      RECT 6.725 6.980 6.895 7.330 ;
      RECT 7.515 6.980 7.685 7.330 ;
      RECT 12.890 2.875 13.060 4.645 ;
      RECT 9.850 2.400 10.260 7.390 ;
      RECT 13.530 2.875 13.700 4.645 ;
      RECT 10.720 2.865 10.890 6.335 ;
      RECT 2.300 1.990 8.950 2.400 ;
      RECT 2.300 2.400 2.710 7.790 ;
      RECT 8.540 2.400 8.950 7.790 ;
      RECT 2.300 7.790 8.950 8.200 ;
      RECT 11.360 2.865 11.530 6.335 ;
      RECT 2.675 11.710 2.845 12.385 ;
      RECT 4.515 11.710 4.685 12.385 ;
      RECT 7.275 11.710 7.445 12.385 ;
      RECT 10.955 11.710 11.125 12.385 ;
      RECT 12.795 11.710 12.965 12.385 ;
      RECT 12.000 2.865 12.170 6.335 ;
      RECT 3.170 2.895 3.340 6.705 ;
      RECT 3.960 2.895 4.130 6.705 ;
      RECT 4.750 2.895 4.920 6.705 ;
      RECT 5.540 2.895 5.710 6.705 ;
      RECT 6.330 2.895 6.500 6.705 ;
      RECT 7.120 2.895 7.290 6.705 ;
      RECT 7.910 2.895 8.080 6.705 ;
      RECT 11.040 6.580 11.210 6.930 ;
      RECT 11.680 6.580 11.850 6.930 ;
      RECT 20.155 11.710 20.325 12.385 ;
      RECT 14.635 11.710 14.805 12.385 ;
      RECT 16.475 11.710 16.645 12.385 ;
      RECT 18.315 11.710 18.485 12.385 ;
    LAYER met1 ;
      RECT 12.845 0.460 13.105 4.625 ;
      RECT 13.485 0.920 13.745 4.625 ;
      RECT 10.675 1.380 10.935 6.365 ;
      RECT 11.315 0.920 11.575 6.365 ;
      RECT 11.955 1.380 12.215 6.365 ;
      RECT 3.125 0.000 3.385 6.745 ;
      RECT 3.915 0.920 4.175 6.745 ;
      RECT 4.705 0.000 4.965 6.745 ;
      RECT 5.495 0.920 5.755 6.745 ;
      RECT 6.285 0.000 6.545 6.745 ;
      RECT 7.075 0.920 7.335 6.745 ;
      RECT 7.865 0.000 8.125 6.745 ;
      RECT 9.925 1.380 10.185 1.990 ;
      RECT 9.850 1.990 10.260 7.800 ;
      RECT 9.925 7.800 10.185 8.810 ;
      RECT 13.165 6.610 13.425 9.270 ;
      RECT 10.995 6.610 11.255 9.730 ;
      RECT 11.635 6.610 11.895 9.730 ;
      RECT 3.520 7.010 3.780 10.190 ;
      RECT 4.310 7.010 4.570 10.190 ;
      RECT 5.100 7.010 5.360 10.190 ;
      RECT 5.890 7.010 6.150 10.190 ;
      RECT 6.680 7.010 6.940 10.190 ;
      RECT 7.470 7.010 7.730 10.190 ;
      RECT 2.375 0.000 2.635 1.990 ;
      RECT 2.300 1.990 2.710 8.200 ;
      RECT 2.375 8.200 2.635 10.650 ;
      RECT 0.400 8.450 0.800 11.250 ;
      RECT 0.000 11.250 21.620 11.290 ;
      RECT 2.300 11.290 21.620 11.690 ;
      RECT 0.000 11.690 21.620 11.730 ;
      RECT 4.010 12.970 4.270 13.015 ;
      RECT 3.075 13.015 4.285 13.245 ;
      RECT 4.010 13.245 4.270 13.290 ;
      RECT 8.150 12.970 8.410 13.015 ;
      RECT 5.375 13.015 10.265 13.245 ;
      RECT 8.150 13.245 8.410 13.290 ;
      RECT 17.350 12.970 17.610 13.015 ;
      RECT 11.815 13.015 21.305 13.245 ;
      RECT 17.350 13.245 17.610 13.290 ;
      RECT 3.550 13.430 3.810 13.475 ;
      RECT 3.535 13.475 3.825 13.705 ;
      RECT 3.550 13.705 3.810 13.750 ;
      RECT 8.610 13.430 8.870 13.475 ;
      RECT 5.835 13.475 9.805 13.705 ;
      RECT 8.610 13.705 8.870 13.750 ;
      RECT 15.970 13.430 16.230 13.475 ;
      RECT 12.275 13.475 19.925 13.705 ;
      RECT 15.970 13.705 16.230 13.750 ;
      RECT 7.690 13.890 7.950 13.935 ;
      RECT 6.755 13.935 10.725 14.165 ;
      RECT 7.690 14.165 7.950 14.210 ;
      RECT 16.890 13.890 17.150 13.935 ;
      RECT 13.195 13.935 20.845 14.165 ;
      RECT 16.890 14.165 17.150 14.210 ;
      RECT 0.000 17.250 21.620 17.530 ;
      RECT 2.300 17.530 21.620 17.730 ;
      RECT 2.300 17.730 26.220 17.930 ;
      RECT 0.000 17.930 26.220 18.210 ;
      RECT 14.130 21.250 14.390 21.295 ;
      RECT 10.435 21.295 15.325 21.525 ;
      RECT 14.130 21.525 14.390 21.570 ;
      RECT 19.650 21.250 19.910 21.295 ;
      RECT 18.715 21.295 19.925 21.525 ;
      RECT 19.650 21.525 19.910 21.570 ;
      RECT 5.390 21.710 5.650 21.755 ;
      RECT 3.535 21.755 7.505 21.985 ;
      RECT 5.390 21.985 5.650 22.030 ;
      RECT 13.210 21.710 13.470 21.755 ;
      RECT 9.515 21.755 16.245 21.985 ;
      RECT 13.210 21.985 13.470 22.030 ;
      RECT 20.570 21.710 20.830 21.755 ;
      RECT 17.795 21.755 20.845 21.985 ;
      RECT 20.570 21.985 20.830 22.030 ;
      RECT 24.710 21.710 24.970 21.755 ;
      RECT 22.855 21.755 24.985 21.985 ;
      RECT 24.710 21.985 24.970 22.030 ;
      RECT 5.850 22.170 6.110 22.215 ;
      RECT 3.075 22.215 7.965 22.445 ;
      RECT 5.850 22.445 6.110 22.490 ;
      RECT 12.750 22.170 13.010 22.215 ;
      RECT 9.055 22.215 16.705 22.445 ;
      RECT 12.750 22.445 13.010 22.490 ;
      RECT 20.110 22.170 20.370 22.215 ;
      RECT 17.335 22.215 21.305 22.445 ;
      RECT 20.110 22.445 20.370 22.490 ;
      RECT 24.250 22.170 24.510 22.215 ;
      RECT 22.395 22.215 25.445 22.445 ;
      RECT 24.250 22.445 24.510 22.490 ;
      RECT 0.000 23.730 26.220 24.210 ;
    LAYER met2 ;
      RECT 2.345 0.030 8.155 0.290 ;
      RECT 9.895 1.410 12.245 1.670 ;
      RECT 0.400 8.510 0.800 8.520 ;
      RECT 0.400 8.520 10.215 8.780 ;
      RECT 0.400 8.780 0.800 8.790 ;
      RECT 27.720 9.430 28.120 9.440 ;
      RECT 10.965 9.440 28.120 9.700 ;
      RECT 27.720 9.700 28.120 9.710 ;
      RECT 26.820 9.890 27.220 9.900 ;
      RECT 3.490 9.900 27.220 10.160 ;
      RECT 26.820 10.160 27.220 10.170 ;
      RECT 4.000 12.655 4.280 13.290 ;
      RECT 17.340 12.655 17.620 13.290 ;
      RECT 8.140 12.970 8.420 13.715 ;
      RECT 3.540 11.965 3.820 13.750 ;
      RECT 8.600 12.655 8.880 13.750 ;
      RECT 15.960 13.345 16.240 13.750 ;
      RECT 7.680 12.655 7.960 14.210 ;
      RECT 16.880 11.965 17.160 14.210 ;
      RECT 1.200 17.530 1.800 17.930 ;
      RECT 19.640 18.445 19.920 21.570 ;
      RECT 14.120 21.205 14.400 21.575 ;
      RECT 5.380 18.445 5.660 22.030 ;
      RECT 13.200 19.825 13.480 22.030 ;
      RECT 20.560 20.515 20.840 22.030 ;
      RECT 24.700 18.445 24.980 22.030 ;
      RECT 5.840 19.135 6.120 22.490 ;
      RECT 12.740 20.515 13.020 22.490 ;
      RECT 20.100 19.135 20.380 22.490 ;
      RECT 24.240 19.135 24.520 22.490 ;
      RECT 0.300 11.290 0.900 24.170 ;
    LAYER met3 ;
      RECT 27.670 9.320 28.170 9.820 ;
      RECT 26.770 9.780 27.270 10.280 ;
      RECT 3.480 11.980 14.000 12.320 ;
      RECT 16.820 11.980 28.120 12.320 ;
      RECT 17.105 12.670 17.855 13.010 ;
      RECT 20.040 12.670 27.220 13.010 ;
      RECT 8.080 13.360 16.300 13.700 ;
      RECT 5.320 18.460 20.440 18.800 ;
      RECT 24.465 18.460 25.215 18.800 ;
      RECT 5.780 19.150 17.680 19.490 ;
      RECT 20.040 19.150 24.580 19.490 ;
      RECT 12.680 19.840 13.540 20.180 ;
      RECT 12.680 20.530 20.900 20.870 ;
      RECT 13.600 21.220 14.460 21.560 ;
    LAYER met4 ;
      RECT 27.720 9.370 28.120 12.350 ;
      RECT 26.820 9.830 27.220 13.040 ;
      RECT 20.040 12.640 20.440 18.830 ;
      RECT 24.640 11.950 25.040 18.830 ;
      RECT 17.280 12.640 17.680 19.520 ;
      RECT 12.680 12.640 13.080 20.210 ;
      RECT 13.600 11.950 14.000 21.590 ;
  END
END bpswitch_32

END LIBRARY
