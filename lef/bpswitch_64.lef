VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_64
  CLASS BLOCK ;
  FOREIGN bpswitch_64 0 0 ;
  ORIGIN 0 0 ;
  SIZE 39.210 BY 24.210 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.380 13.360 14.920 13.700 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.940 11.980 11.700 12.320 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.935 8.980 17.255 9.240 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.615 0.490 16.935 0.750 ;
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
        RECT 3.885 0.950 17.575 1.210 ;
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
      RECT 2.300 11.420 37.260 11.710 ;
      RECT 6.355 12.055 6.525 13.260 ;
      RECT 10.035 12.055 10.205 13.260 ;
      RECT 13.715 12.055 13.885 13.260 ;
      RECT 16.475 12.055 16.645 13.260 ;
      RECT 20.155 12.055 20.325 13.260 ;
      RECT 23.835 12.055 24.005 13.260 ;
      RECT 27.515 12.055 27.685 13.260 ;
      RECT 31.195 12.055 31.365 13.260 ;
      RECT 3.135 12.965 3.305 13.295 ;
      RECT 4.055 12.965 4.225 13.295 ;
      RECT 4.975 12.965 5.145 13.295 ;
      RECT 32.575 12.965 32.745 13.295 ;
      RECT 33.495 12.965 33.665 13.295 ;
      RECT 34.415 12.965 34.585 13.295 ;
      RECT 35.335 12.965 35.505 13.295 ;
      RECT 36.255 12.965 36.425 13.295 ;
      RECT 19.695 13.425 19.865 13.755 ;
      RECT 3.595 12.055 3.765 17.015 ;
      RECT 5.435 12.055 5.605 17.015 ;
      RECT 7.275 13.000 7.445 17.015 ;
      RECT 9.115 13.000 9.285 17.015 ;
      RECT 10.955 13.000 11.125 17.015 ;
      RECT 12.795 13.000 12.965 17.015 ;
      RECT 14.635 13.000 14.805 17.015 ;
      RECT 18.315 12.055 18.485 17.015 ;
      RECT 21.995 12.055 22.165 17.015 ;
      RECT 25.675 12.055 25.845 17.015 ;
      RECT 29.355 12.055 29.525 17.015 ;
      RECT 33.035 12.055 33.205 17.015 ;
      RECT 34.875 12.055 35.045 17.015 ;
      RECT 36.715 12.055 36.885 17.015 ;
      RECT 2.300 17.270 37.260 17.560 ;
      RECT 2.300 17.900 32.660 18.190 ;
      RECT 2.300 23.750 32.660 24.040 ;
      RECT 31.195 16.005 31.365 17.270 ;
      RECT 32.115 16.005 32.285 17.270 ;
      RECT 33.955 16.005 34.125 17.270 ;
      RECT 35.795 16.005 35.965 17.270 ;
      RECT 20.155 16.005 20.325 17.270 ;
      RECT 23.835 16.005 24.005 17.270 ;
      RECT 20.155 18.190 20.325 19.455 ;
      RECT 21.995 18.190 22.165 19.455 ;
      RECT 23.835 18.190 24.005 19.455 ;
      RECT 25.675 18.190 25.845 19.455 ;
      RECT 26.595 18.190 26.765 19.455 ;
      RECT 28.435 18.190 28.605 19.455 ;
      RECT 30.275 18.190 30.445 19.455 ;
      RECT 32.115 18.190 32.285 19.455 ;
      RECT 21.995 23.075 22.165 23.750 ;
      RECT 25.675 23.075 25.845 23.750 ;
      RECT 26.595 23.075 26.765 23.750 ;
      RECT 28.435 23.075 28.605 23.750 ;
      RECT 30.275 23.075 30.445 23.750 ;
      RECT 32.115 23.075 32.285 23.750 ;
      RECT 27.515 16.005 27.685 17.270 ;
      RECT 30.735 13.425 30.905 13.755 ;
      RECT 21.535 13.885 21.705 14.215 ;
      RECT 22.455 13.885 22.625 14.215 ;
      RECT 25.215 13.885 25.385 14.215 ;
      RECT 26.135 13.885 26.305 14.215 ;
      RECT 28.895 13.885 29.065 14.215 ;
      RECT 29.815 13.885 29.985 14.215 ;
      RECT 20.615 13.425 20.785 13.755 ;
      RECT 23.375 13.425 23.545 13.755 ;
      RECT 24.295 13.425 24.465 13.755 ;
      RECT 27.055 13.425 27.225 13.755 ;
      RECT 21.535 21.245 21.705 21.575 ;
      RECT 22.455 21.245 22.625 21.575 ;
      RECT 25.215 21.245 25.385 21.575 ;
      RECT 20.615 21.705 20.785 22.035 ;
      RECT 23.375 21.705 23.545 22.035 ;
      RECT 24.295 21.705 24.465 22.035 ;
      RECT 21.075 18.445 21.245 22.460 ;
      RECT 22.915 18.445 23.085 22.460 ;
      RECT 24.755 18.445 24.925 22.460 ;
      RECT 27.055 22.165 27.225 22.495 ;
      RECT 27.975 22.165 28.145 22.495 ;
      RECT 28.895 22.165 29.065 22.495 ;
      RECT 29.815 22.165 29.985 22.495 ;
      RECT 30.735 22.165 30.905 22.495 ;
      RECT 31.655 22.165 31.825 22.495 ;
      RECT 20.155 22.200 20.325 23.405 ;
      RECT 23.835 22.200 24.005 23.405 ;
      RECT 27.515 18.445 27.685 23.405 ;
      RECT 29.355 18.445 29.525 23.405 ;
      RECT 31.195 18.445 31.365 23.405 ;
      RECT 27.975 13.425 28.145 13.755 ;
      RECT 13.715 16.005 13.885 17.270 ;
      RECT 15.555 16.005 15.725 17.270 ;
      RECT 2.675 23.075 2.845 23.750 ;
      RECT 4.515 23.075 4.685 23.750 ;
      RECT 6.355 23.075 6.525 23.750 ;
      RECT 9.115 23.075 9.285 23.750 ;
      RECT 10.955 23.075 11.125 23.750 ;
      RECT 12.795 23.075 12.965 23.750 ;
      RECT 14.635 23.075 14.805 23.750 ;
      RECT 16.475 23.075 16.645 23.750 ;
      RECT 18.315 23.075 18.485 23.750 ;
      RECT 16.475 16.005 16.645 17.270 ;
      RECT 2.675 18.190 2.845 19.455 ;
      RECT 4.515 18.190 4.685 19.455 ;
      RECT 6.355 18.190 6.525 19.455 ;
      RECT 8.195 18.190 8.365 19.455 ;
      RECT 11.875 18.190 12.045 19.455 ;
      RECT 15.555 18.190 15.725 19.455 ;
      RECT 19.235 18.190 19.405 19.455 ;
      RECT 2.675 16.005 2.845 17.270 ;
      RECT 4.515 16.005 4.685 17.270 ;
      RECT 6.355 16.005 6.525 17.270 ;
      RECT 8.195 16.005 8.365 17.270 ;
      RECT 10.035 16.005 10.205 17.270 ;
      RECT 11.875 16.005 12.045 17.270 ;
      RECT 17.855 13.885 18.025 14.215 ;
      RECT 8.655 21.705 8.825 22.035 ;
      RECT 11.415 21.705 11.585 22.035 ;
      RECT 12.335 21.705 12.505 22.035 ;
      RECT 15.095 21.705 15.265 22.035 ;
      RECT 16.015 21.705 16.185 22.035 ;
      RECT 18.775 21.705 18.945 22.035 ;
      RECT 18.775 13.885 18.945 14.215 ;
      RECT 9.575 13.425 9.745 13.755 ;
      RECT 10.495 13.425 10.665 13.755 ;
      RECT 13.255 13.425 13.425 13.755 ;
      RECT 14.175 13.425 14.345 13.755 ;
      RECT 16.935 13.425 17.105 13.755 ;
      RECT 3.135 22.165 3.305 22.495 ;
      RECT 4.055 22.165 4.225 22.495 ;
      RECT 4.975 22.165 5.145 22.495 ;
      RECT 5.895 22.165 6.065 22.495 ;
      RECT 6.815 22.165 6.985 22.495 ;
      RECT 6.815 13.425 6.985 13.755 ;
      RECT 7.735 13.885 7.905 14.215 ;
      RECT 8.655 13.885 8.825 14.215 ;
      RECT 11.415 13.885 11.585 14.215 ;
      RECT 9.575 21.245 9.745 21.575 ;
      RECT 10.495 21.245 10.665 21.575 ;
      RECT 3.595 18.445 3.765 23.405 ;
      RECT 5.435 18.445 5.605 23.405 ;
      RECT 7.275 18.445 7.445 23.405 ;
      RECT 8.195 22.200 8.365 23.405 ;
      RECT 10.035 18.445 10.205 23.405 ;
      RECT 11.875 22.200 12.045 23.405 ;
      RECT 13.715 18.445 13.885 23.405 ;
      RECT 15.555 22.200 15.725 23.405 ;
      RECT 17.395 18.445 17.565 23.405 ;
      RECT 19.235 22.200 19.405 23.405 ;
      RECT 13.255 21.245 13.425 21.575 ;
      RECT 14.175 21.245 14.345 21.575 ;
      RECT 16.935 21.245 17.105 21.575 ;
      RECT 17.855 21.245 18.025 21.575 ;
      RECT 12.335 13.885 12.505 14.215 ;
      RECT 15.095 13.885 15.265 14.215 ;
      RECT 17.395 11.710 17.565 12.385 ;
      RECT 19.235 11.710 19.405 12.385 ;
      RECT 2.675 11.710 2.845 12.385 ;
      RECT 4.515 11.710 4.685 12.385 ;
      RECT 8.195 11.710 8.365 12.385 ;
      RECT 11.875 11.710 12.045 12.385 ;
      RECT 15.555 11.710 15.725 12.385 ;
      RECT 7.910 2.895 8.080 6.705 ;
      RECT 8.700 2.895 8.870 6.705 ;
      RECT 9.490 2.895 9.660 6.705 ;
      RECT 10.280 2.895 10.450 6.705 ;
      RECT 11.070 2.895 11.240 6.705 ;
      RECT 13.880 2.895 14.050 6.705 ;
      RECT 14.520 2.895 14.690 6.705 ;
      RECT 15.160 2.895 15.330 6.705 ;
      RECT 15.800 2.895 15.970 6.705 ;
      RECT 3.565 6.980 3.735 7.330 ;
      RECT 4.355 6.980 4.525 7.330 ;
      RECT 5.145 6.980 5.315 7.330 ;
      RECT 5.935 6.980 6.105 7.330 ;
      RECT 6.725 6.980 6.895 7.330 ;
      RECT 7.515 6.980 7.685 7.330 ;
      RECT 8.305 6.980 8.475 7.330 ;
      RECT 9.095 6.980 9.265 7.330 ;
      RECT 9.885 6.980 10.055 7.330 ;
      RECT 10.675 6.980 10.845 7.330 ;
      RECT 14.200 6.980 14.370 7.330 ;
      RECT 14.840 6.980 15.010 7.330 ;
      RECT 15.480 6.980 15.650 7.330 ;
      RECT 17.010 6.980 17.180 7.330 ;
      RECT 2.300 1.990 12.110 2.400 ;
      RECT 2.300 2.400 2.710 7.790 ;
      RECT 11.700 2.400 12.110 7.790 ;
      RECT 2.300 7.790 12.110 8.200 ;
      RECT 13.010 1.990 18.370 2.400 ;
      RECT 13.010 2.400 13.420 7.790 ;
      RECT 17.960 2.400 18.370 7.790 ;
      RECT 13.010 7.790 18.370 8.200 ;
      RECT 16.690 2.815 16.860 6.625 ;
      RECT 17.330 2.815 17.500 6.625 ;
      RECT 3.170 2.895 3.340 6.705 ;
      RECT 3.960 2.895 4.130 6.705 ;
      RECT 4.750 2.895 4.920 6.705 ;
      RECT 5.540 2.895 5.710 6.705 ;
      RECT 6.330 2.895 6.500 6.705 ;
      RECT 7.120 2.895 7.290 6.705 ;
      RECT 24.755 11.710 24.925 12.385 ;
      RECT 26.595 11.710 26.765 12.385 ;
      RECT 28.435 11.710 28.605 12.385 ;
      RECT 30.275 11.710 30.445 12.385 ;
      RECT 32.115 11.710 32.285 12.385 ;
      RECT 33.955 11.710 34.125 12.385 ;
      RECT 35.795 11.710 35.965 12.385 ;
      RECT 21.075 11.710 21.245 12.385 ;
      RECT 22.915 11.710 23.085 12.385 ;
    LAYER met1 ;
      RECT 0.000 11.250 37.260 11.290 ;
      RECT 2.300 11.290 37.260 11.690 ;
      RECT 0.000 11.690 37.260 11.730 ;
      RECT 16.415 13.015 31.425 13.245 ;
      RECT 16.875 13.475 30.965 13.705 ;
      RECT 17.795 13.935 30.045 14.165 ;
      RECT 0.000 17.250 37.260 17.530 ;
      RECT 2.300 17.530 37.260 17.730 ;
      RECT 2.300 17.730 32.660 17.930 ;
      RECT 0.000 17.930 32.660 18.210 ;
      RECT 8.595 21.755 19.005 21.985 ;
      RECT 8.135 22.215 19.465 22.445 ;
      RECT 0.000 23.730 32.660 24.210 ;
      RECT 32.975 13.475 36.945 13.705 ;
      RECT 34.830 13.705 35.090 13.750 ;
      RECT 25.170 13.890 25.430 13.935 ;
      RECT 23.790 13.245 24.050 13.290 ;
      RECT 25.170 14.165 25.430 14.210 ;
      RECT 34.370 12.970 34.630 13.015 ;
      RECT 32.515 13.015 36.485 13.245 ;
      RECT 34.370 13.245 34.630 13.290 ;
      RECT 24.250 13.430 24.510 13.475 ;
      RECT 22.410 21.250 22.670 21.295 ;
      RECT 21.475 21.295 25.445 21.525 ;
      RECT 22.410 21.525 22.670 21.570 ;
      RECT 23.790 12.970 24.050 13.015 ;
      RECT 23.330 21.710 23.590 21.755 ;
      RECT 20.555 21.755 24.525 21.985 ;
      RECT 23.330 21.985 23.590 22.030 ;
      RECT 29.310 21.710 29.570 21.755 ;
      RECT 27.455 21.755 31.425 21.985 ;
      RECT 29.310 21.985 29.570 22.030 ;
      RECT 24.250 13.705 24.510 13.750 ;
      RECT 22.870 22.170 23.130 22.215 ;
      RECT 20.095 22.215 24.985 22.445 ;
      RECT 22.870 22.445 23.130 22.490 ;
      RECT 29.770 22.170 30.030 22.215 ;
      RECT 26.995 22.215 31.885 22.445 ;
      RECT 29.770 22.445 30.030 22.490 ;
      RECT 34.830 13.430 35.090 13.475 ;
      RECT 3.075 13.015 5.205 13.245 ;
      RECT 4.010 13.245 4.270 13.290 ;
      RECT 10.910 12.970 11.170 13.015 ;
      RECT 5.390 21.710 5.650 21.755 ;
      RECT 3.535 21.755 7.505 21.985 ;
      RECT 5.390 21.985 5.650 22.030 ;
      RECT 15.050 21.710 15.310 21.755 ;
      RECT 6.295 13.015 14.865 13.245 ;
      RECT 15.050 21.985 15.310 22.030 ;
      RECT 10.910 13.245 11.170 13.290 ;
      RECT 11.370 13.890 11.630 13.935 ;
      RECT 7.675 13.935 15.325 14.165 ;
      RECT 11.370 14.165 11.630 14.210 ;
      RECT 5.390 13.430 5.650 13.475 ;
      RECT 3.535 13.475 5.665 13.705 ;
      RECT 4.930 22.170 5.190 22.215 ;
      RECT 3.075 22.215 7.045 22.445 ;
      RECT 4.930 22.445 5.190 22.490 ;
      RECT 13.670 22.170 13.930 22.215 ;
      RECT 5.390 13.705 5.650 13.750 ;
      RECT 13.670 22.445 13.930 22.490 ;
      RECT 10.450 13.430 10.710 13.475 ;
      RECT 6.755 13.475 14.405 13.705 ;
      RECT 10.450 13.705 10.710 13.750 ;
      RECT 4.010 12.970 4.270 13.015 ;
      RECT 14.130 21.250 14.390 21.295 ;
      RECT 9.515 21.295 18.085 21.525 ;
      RECT 14.130 21.525 14.390 21.570 ;
      RECT 8.260 7.010 8.520 10.190 ;
      RECT 9.050 7.010 9.310 10.190 ;
      RECT 9.840 7.010 10.100 10.190 ;
      RECT 10.630 7.010 10.890 10.190 ;
      RECT 2.375 0.000 2.635 1.990 ;
      RECT 2.300 1.990 2.710 8.200 ;
      RECT 2.375 8.200 2.635 10.650 ;
      RECT 0.400 8.450 0.800 11.250 ;
      RECT 16.645 0.460 16.905 6.665 ;
      RECT 17.285 0.920 17.545 6.665 ;
      RECT 3.125 0.000 3.385 6.745 ;
      RECT 3.915 0.920 4.175 6.745 ;
      RECT 4.705 0.000 4.965 6.745 ;
      RECT 5.495 0.920 5.755 6.745 ;
      RECT 6.285 0.000 6.545 6.745 ;
      RECT 7.075 0.920 7.335 6.745 ;
      RECT 7.865 0.000 8.125 6.745 ;
      RECT 8.655 0.920 8.915 6.745 ;
      RECT 9.445 0.000 9.705 6.745 ;
      RECT 10.235 0.920 10.495 6.745 ;
      RECT 11.025 0.000 11.285 6.745 ;
      RECT 13.835 1.380 14.095 6.745 ;
      RECT 14.475 0.920 14.735 6.745 ;
      RECT 15.115 1.380 15.375 6.745 ;
      RECT 15.755 0.920 16.015 6.745 ;
      RECT 13.085 1.380 13.345 1.990 ;
      RECT 13.010 1.990 13.420 8.200 ;
      RECT 13.085 8.200 13.345 8.810 ;
      RECT 16.965 7.010 17.225 9.270 ;
      RECT 14.155 7.010 14.415 9.730 ;
      RECT 14.795 7.010 15.055 9.730 ;
      RECT 15.435 7.010 15.695 9.730 ;
      RECT 3.520 7.010 3.780 10.190 ;
      RECT 4.310 7.010 4.570 10.190 ;
      RECT 5.100 7.010 5.360 10.190 ;
      RECT 5.890 7.010 6.150 10.190 ;
      RECT 6.680 7.010 6.940 10.190 ;
      RECT 7.470 7.010 7.730 10.190 ;
    LAYER met2 ;
      RECT 2.345 0.030 11.315 0.290 ;
      RECT 13.055 1.410 15.405 1.670 ;
      RECT 0.400 8.510 0.800 8.520 ;
      RECT 0.400 8.520 13.375 8.780 ;
      RECT 0.400 8.780 0.800 8.790 ;
      RECT 38.760 9.430 39.160 9.440 ;
      RECT 14.125 9.440 39.160 9.700 ;
      RECT 38.760 9.700 39.160 9.710 ;
      RECT 37.860 9.890 38.260 9.900 ;
      RECT 3.490 9.900 38.260 10.160 ;
      RECT 37.860 10.160 38.260 10.170 ;
      RECT 4.000 11.965 4.280 13.290 ;
      RECT 23.780 11.965 24.060 13.290 ;
      RECT 34.360 11.965 34.640 13.290 ;
      RECT 5.380 12.655 5.660 13.750 ;
      RECT 10.440 13.345 10.720 13.750 ;
      RECT 34.820 13.345 35.100 13.750 ;
      RECT 11.360 11.965 11.640 14.210 ;
      RECT 25.160 12.655 25.440 14.210 ;
      RECT 10.900 12.970 11.180 14.405 ;
      RECT 24.240 13.430 24.520 14.405 ;
      RECT 1.200 17.530 1.800 17.930 ;
      RECT 14.120 19.825 14.400 21.570 ;
      RECT 22.400 19.135 22.680 21.570 ;
      RECT 5.380 19.135 5.660 22.030 ;
      RECT 15.040 21.205 15.320 22.030 ;
      RECT 23.320 20.515 23.600 22.030 ;
      RECT 29.300 18.445 29.580 22.030 ;
      RECT 4.920 18.445 5.200 22.490 ;
      RECT 13.660 20.515 13.940 22.490 ;
      RECT 22.860 19.825 23.140 22.490 ;
      RECT 29.760 19.825 30.040 22.490 ;
      RECT 0.300 11.290 0.900 24.170 ;
    LAYER met3 ;
      RECT 38.710 9.320 39.210 9.820 ;
      RECT 37.810 9.780 38.310 10.280 ;
      RECT 23.720 11.980 34.700 12.320 ;
      RECT 5.320 12.670 14.000 13.010 ;
      RECT 25.100 12.670 39.160 13.010 ;
      RECT 34.760 13.360 38.260 13.700 ;
      RECT 10.840 14.050 24.580 14.390 ;
      RECT 4.860 18.460 24.120 18.800 ;
      RECT 29.065 18.460 29.815 18.800 ;
      RECT 5.320 19.150 35.160 19.490 ;
      RECT 13.600 19.840 14.460 20.180 ;
      RECT 22.800 19.840 30.100 20.180 ;
      RECT 13.600 20.530 23.660 20.870 ;
      RECT 14.520 21.220 15.380 21.560 ;
    LAYER met4 ;
      RECT 38.760 9.370 39.160 13.040 ;
      RECT 37.860 9.830 38.260 13.730 ;
      RECT 23.720 11.950 24.120 18.830 ;
      RECT 29.240 12.640 29.640 18.830 ;
      RECT 34.760 13.330 35.160 19.520 ;
      RECT 13.600 12.640 14.000 20.210 ;
      RECT 14.520 13.330 14.920 21.590 ;
  END
END bpswitch_64

END LIBRARY
