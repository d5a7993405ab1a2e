VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_128
  CLASS BLOCK ;
  FOREIGN bpswitch_128 0 0 ;
  ORIGIN 0 0 ;
  SIZE 39.210 BY 30.690 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.060 11.980 14.920 12.320 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.860 11.980 13.540 12.320 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.955 8.980 23.915 9.240 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.635 0.490 24.235 0.750 ;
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
        RECT 3.885 0.950 23.595 1.210 ;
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
      RECT 17.750 1.990 25.030 2.400 ;
      RECT 17.750 7.630 25.030 8.040 ;
      RECT 2.300 11.420 34.500 11.710 ;
      RECT 19.695 13.885 19.865 14.215 ;
      RECT 3.595 12.055 3.765 17.015 ;
      RECT 5.435 12.055 5.605 17.015 ;
      RECT 8.195 13.000 8.365 17.015 ;
      RECT 10.035 13.000 10.205 17.015 ;
      RECT 11.875 13.000 12.045 17.015 ;
      RECT 13.715 13.000 13.885 17.015 ;
      RECT 15.555 13.000 15.725 17.015 ;
      RECT 17.395 13.000 17.565 17.015 ;
      RECT 19.235 13.000 19.405 17.015 ;
      RECT 22.915 12.055 23.085 17.015 ;
      RECT 26.595 12.055 26.765 17.015 ;
      RECT 30.275 12.055 30.445 17.015 ;
      RECT 33.955 12.055 34.125 17.015 ;
      RECT 2.675 16.005 2.845 17.270 ;
      RECT 4.515 16.005 4.685 17.270 ;
      RECT 6.355 16.005 6.525 17.270 ;
      RECT 7.275 16.005 7.445 17.270 ;
      RECT 9.115 16.005 9.285 17.270 ;
      RECT 10.955 16.005 11.125 17.270 ;
      RECT 12.795 16.005 12.965 17.270 ;
      RECT 14.635 16.005 14.805 17.270 ;
      RECT 16.475 16.005 16.645 17.270 ;
      RECT 18.315 16.005 18.485 17.270 ;
      RECT 20.155 16.005 20.325 17.270 ;
      RECT 21.075 16.005 21.245 17.270 ;
      RECT 24.755 16.005 24.925 17.270 ;
      RECT 28.435 16.005 28.605 17.270 ;
      RECT 32.115 16.005 32.285 17.270 ;
      RECT 2.300 17.270 34.500 17.560 ;
      RECT 2.300 17.900 30.820 18.190 ;
      RECT 19.695 22.165 19.865 22.495 ;
      RECT 2.300 23.750 30.820 24.040 ;
      RECT 2.300 24.380 37.260 24.670 ;
      RECT 19.695 26.845 19.865 27.175 ;
      RECT 2.300 30.230 37.260 30.520 ;
      RECT 28.435 18.190 28.605 19.455 ;
      RECT 30.275 18.190 30.445 19.455 ;
      RECT 20.155 18.190 20.325 19.455 ;
      RECT 20.155 23.075 20.325 23.750 ;
      RECT 21.995 23.075 22.165 23.750 ;
      RECT 22.915 23.075 23.085 23.750 ;
      RECT 24.755 23.075 24.925 23.750 ;
      RECT 26.595 23.075 26.765 23.750 ;
      RECT 28.435 23.075 28.605 23.750 ;
      RECT 30.275 23.075 30.445 23.750 ;
      RECT 21.995 18.190 22.165 19.455 ;
      RECT 22.915 18.190 23.085 19.455 ;
      RECT 20.155 24.670 20.325 25.345 ;
      RECT 23.835 24.670 24.005 25.345 ;
      RECT 26.595 24.670 26.765 25.345 ;
      RECT 28.435 24.670 28.605 25.345 ;
      RECT 30.275 24.670 30.445 25.345 ;
      RECT 32.115 24.670 32.285 25.345 ;
      RECT 33.955 24.670 34.125 25.345 ;
      RECT 35.795 24.670 35.965 25.345 ;
      RECT 24.755 18.190 24.925 19.455 ;
      RECT 20.155 28.965 20.325 30.230 ;
      RECT 21.995 28.965 22.165 30.230 ;
      RECT 23.835 28.965 24.005 30.230 ;
      RECT 25.675 28.965 25.845 30.230 ;
      RECT 26.595 28.965 26.765 30.230 ;
      RECT 28.435 28.965 28.605 30.230 ;
      RECT 30.275 28.965 30.445 30.230 ;
      RECT 32.115 28.965 32.285 30.230 ;
      RECT 33.955 28.965 34.125 30.230 ;
      RECT 35.795 28.965 35.965 30.230 ;
      RECT 26.595 18.190 26.765 19.455 ;
      RECT 25.215 22.165 25.385 22.495 ;
      RECT 26.135 22.165 26.305 22.495 ;
      RECT 27.055 22.165 27.225 22.495 ;
      RECT 27.975 22.165 28.145 22.495 ;
      RECT 28.895 22.165 29.065 22.495 ;
      RECT 29.815 22.165 29.985 22.495 ;
      RECT 21.075 18.445 21.245 23.405 ;
      RECT 23.835 18.445 24.005 23.405 ;
      RECT 25.675 18.445 25.845 23.405 ;
      RECT 27.515 18.445 27.685 23.405 ;
      RECT 29.355 18.445 29.525 23.405 ;
      RECT 20.615 22.165 20.785 22.495 ;
      RECT 21.535 22.165 21.705 22.495 ;
      RECT 21.995 25.015 22.165 26.220 ;
      RECT 25.675 25.015 25.845 26.220 ;
      RECT 27.055 25.925 27.225 26.255 ;
      RECT 27.975 25.925 28.145 26.255 ;
      RECT 28.895 25.925 29.065 26.255 ;
      RECT 29.815 25.925 29.985 26.255 ;
      RECT 30.735 25.925 30.905 26.255 ;
      RECT 32.575 25.925 32.745 26.255 ;
      RECT 33.495 25.925 33.665 26.255 ;
      RECT 34.415 25.925 34.585 26.255 ;
      RECT 35.335 25.925 35.505 26.255 ;
      RECT 36.255 25.925 36.425 26.255 ;
      RECT 21.535 26.385 21.705 26.715 ;
      RECT 22.455 26.385 22.625 26.715 ;
      RECT 25.215 26.385 25.385 26.715 ;
      RECT 23.375 22.165 23.545 22.495 ;
      RECT 20.615 26.845 20.785 27.175 ;
      RECT 23.375 26.845 23.545 27.175 ;
      RECT 24.295 26.845 24.465 27.175 ;
      RECT 21.075 25.960 21.245 29.975 ;
      RECT 22.915 25.960 23.085 29.975 ;
      RECT 24.755 25.960 24.925 29.975 ;
      RECT 27.515 25.015 27.685 29.975 ;
      RECT 29.355 25.015 29.525 29.975 ;
      RECT 31.195 25.015 31.365 29.975 ;
      RECT 33.035 25.015 33.205 29.975 ;
      RECT 34.875 25.015 35.045 29.975 ;
      RECT 36.715 25.015 36.885 29.975 ;
      RECT 24.295 22.165 24.465 22.495 ;
      RECT 10.035 18.190 10.205 19.455 ;
      RECT 2.675 28.965 2.845 30.230 ;
      RECT 6.355 28.965 6.525 30.230 ;
      RECT 10.035 28.965 10.205 30.230 ;
      RECT 13.715 28.965 13.885 30.230 ;
      RECT 17.395 28.965 17.565 30.230 ;
      RECT 18.315 28.965 18.485 30.230 ;
      RECT 13.715 18.190 13.885 19.455 ;
      RECT 14.635 18.190 14.805 19.455 ;
      RECT 16.475 18.190 16.645 19.455 ;
      RECT 18.315 18.190 18.485 19.455 ;
      RECT 2.675 18.190 2.845 19.455 ;
      RECT 3.595 23.075 3.765 23.750 ;
      RECT 5.435 23.075 5.605 23.750 ;
      RECT 3.595 24.670 3.765 25.345 ;
      RECT 5.435 24.670 5.605 25.345 ;
      RECT 7.275 24.670 7.445 25.345 ;
      RECT 9.115 24.670 9.285 25.345 ;
      RECT 10.955 24.670 11.125 25.345 ;
      RECT 12.795 24.670 12.965 25.345 ;
      RECT 14.635 24.670 14.805 25.345 ;
      RECT 16.475 24.670 16.645 25.345 ;
      RECT 7.275 23.075 7.445 23.750 ;
      RECT 9.115 23.075 9.285 23.750 ;
      RECT 10.955 23.075 11.125 23.750 ;
      RECT 12.795 23.075 12.965 23.750 ;
      RECT 14.635 23.075 14.805 23.750 ;
      RECT 16.475 23.075 16.645 23.750 ;
      RECT 18.315 23.075 18.485 23.750 ;
      RECT 6.355 18.190 6.525 19.455 ;
      RECT 10.035 25.015 10.205 26.220 ;
      RECT 13.715 25.015 13.885 26.220 ;
      RECT 17.395 25.015 17.565 26.220 ;
      RECT 18.315 25.015 18.485 26.220 ;
      RECT 4.975 21.245 5.145 21.575 ;
      RECT 7.735 21.245 7.905 21.575 ;
      RECT 8.655 21.245 8.825 21.575 ;
      RECT 11.415 21.245 11.585 21.575 ;
      RECT 12.335 21.245 12.505 21.575 ;
      RECT 3.135 21.705 3.305 22.035 ;
      RECT 5.895 21.705 6.065 22.035 ;
      RECT 6.815 21.705 6.985 22.035 ;
      RECT 9.575 21.705 9.745 22.035 ;
      RECT 10.495 21.705 10.665 22.035 ;
      RECT 2.675 22.200 2.845 23.405 ;
      RECT 4.515 18.445 4.685 23.405 ;
      RECT 3.135 26.385 3.305 26.715 ;
      RECT 5.895 26.385 6.065 26.715 ;
      RECT 6.815 26.385 6.985 26.715 ;
      RECT 9.575 26.385 9.745 26.715 ;
      RECT 10.495 26.385 10.665 26.715 ;
      RECT 13.255 26.385 13.425 26.715 ;
      RECT 14.175 26.385 14.345 26.715 ;
      RECT 16.935 26.385 17.105 26.715 ;
      RECT 18.775 26.385 18.945 26.715 ;
      RECT 6.355 22.200 6.525 23.405 ;
      RECT 8.195 18.445 8.365 23.405 ;
      RECT 10.035 22.200 10.205 23.405 ;
      RECT 4.055 26.845 4.225 27.175 ;
      RECT 4.975 26.845 5.145 27.175 ;
      RECT 7.735 26.845 7.905 27.175 ;
      RECT 8.655 26.845 8.825 27.175 ;
      RECT 11.415 26.845 11.585 27.175 ;
      RECT 12.335 26.845 12.505 27.175 ;
      RECT 15.095 26.845 15.265 27.175 ;
      RECT 16.015 26.845 16.185 27.175 ;
      RECT 11.875 18.445 12.045 23.405 ;
      RECT 13.715 22.200 13.885 23.405 ;
      RECT 15.555 18.445 15.725 23.405 ;
      RECT 17.395 18.445 17.565 23.405 ;
      RECT 4.515 25.015 4.685 29.975 ;
      RECT 8.195 25.015 8.365 29.975 ;
      RECT 11.875 25.015 12.045 29.975 ;
      RECT 15.555 25.015 15.725 29.975 ;
      RECT 19.235 25.960 19.405 29.975 ;
      RECT 19.235 18.445 19.405 23.405 ;
      RECT 13.255 21.705 13.425 22.035 ;
      RECT 15.095 22.165 15.265 22.495 ;
      RECT 16.015 22.165 16.185 22.495 ;
      RECT 16.935 22.165 17.105 22.495 ;
      RECT 17.855 22.165 18.025 22.495 ;
      RECT 18.775 22.165 18.945 22.495 ;
      RECT 4.055 21.245 4.225 21.575 ;
      RECT 2.675 25.015 2.845 26.220 ;
      RECT 6.355 25.015 6.525 26.220 ;
      RECT 16.475 11.710 16.645 12.385 ;
      RECT 17.750 2.400 18.160 7.630 ;
      RECT 2.675 11.710 2.845 12.385 ;
      RECT 4.515 11.710 4.685 12.385 ;
      RECT 6.355 11.710 6.525 12.385 ;
      RECT 9.115 11.710 9.285 12.385 ;
      RECT 12.795 11.710 12.965 12.385 ;
      RECT 3.170 2.895 3.340 6.705 ;
      RECT 3.960 2.895 4.130 6.705 ;
      RECT 4.750 2.895 4.920 6.705 ;
      RECT 5.540 2.895 5.710 6.705 ;
      RECT 6.330 2.895 6.500 6.705 ;
      RECT 7.120 2.895 7.290 6.705 ;
      RECT 7.910 2.895 8.080 6.705 ;
      RECT 8.700 2.895 8.870 6.705 ;
      RECT 9.490 2.895 9.660 6.705 ;
      RECT 10.280 2.895 10.450 6.705 ;
      RECT 11.070 2.895 11.240 6.705 ;
      RECT 11.860 2.895 12.030 6.705 ;
      RECT 12.650 2.895 12.820 6.705 ;
      RECT 13.440 2.895 13.610 6.705 ;
      RECT 14.230 2.895 14.400 6.705 ;
      RECT 15.020 2.895 15.190 6.705 ;
      RECT 15.810 2.895 15.980 6.705 ;
      RECT 18.940 6.820 19.110 7.170 ;
      RECT 19.580 6.820 19.750 7.170 ;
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
      RECT 11.465 6.980 11.635 7.330 ;
      RECT 12.255 6.980 12.425 7.330 ;
      RECT 13.045 6.980 13.215 7.330 ;
      RECT 13.835 6.980 14.005 7.330 ;
      RECT 14.625 6.980 14.795 7.330 ;
      RECT 15.415 6.980 15.585 7.330 ;
      RECT 18.620 2.815 18.790 6.625 ;
      RECT 2.300 1.990 16.850 2.400 ;
      RECT 2.300 2.400 2.710 7.790 ;
      RECT 16.440 2.400 16.850 7.790 ;
      RECT 2.300 7.790 16.850 8.200 ;
      RECT 19.260 2.815 19.430 6.625 ;
      RECT 7.275 12.055 7.445 13.260 ;
      RECT 10.955 12.055 11.125 13.260 ;
      RECT 14.635 12.055 14.805 13.260 ;
      RECT 18.315 12.055 18.485 13.260 ;
      RECT 3.135 12.965 3.305 13.295 ;
      RECT 4.055 12.965 4.225 13.295 ;
      RECT 4.975 12.965 5.145 13.295 ;
      RECT 5.895 12.965 6.065 13.295 ;
      RECT 7.735 13.425 7.905 13.755 ;
      RECT 10.495 13.425 10.665 13.755 ;
      RECT 11.415 13.425 11.585 13.755 ;
      RECT 14.175 13.425 14.345 13.755 ;
      RECT 15.095 13.425 15.265 13.755 ;
      RECT 17.855 13.425 18.025 13.755 ;
      RECT 18.775 13.425 18.945 13.755 ;
      RECT 8.655 13.885 8.825 14.215 ;
      RECT 9.575 13.885 9.745 14.215 ;
      RECT 12.335 13.885 12.505 14.215 ;
      RECT 13.255 13.885 13.425 14.215 ;
      RECT 16.015 13.885 16.185 14.215 ;
      RECT 16.935 13.885 17.105 14.215 ;
      RECT 27.515 11.710 27.685 12.385 ;
      RECT 29.355 11.710 29.525 12.385 ;
      RECT 31.195 11.710 31.365 12.385 ;
      RECT 33.035 11.710 33.205 12.385 ;
      RECT 24.620 2.400 25.030 7.630 ;
      RECT 20.155 11.710 20.325 12.385 ;
      RECT 21.995 11.710 22.165 12.385 ;
      RECT 23.835 11.710 24.005 12.385 ;
      RECT 25.675 11.710 25.845 12.385 ;
      RECT 29.815 13.885 29.985 14.215 ;
      RECT 30.735 13.885 30.905 14.215 ;
      RECT 33.495 13.885 33.665 14.215 ;
      RECT 23.990 2.815 24.160 6.625 ;
      RECT 19.900 2.815 20.070 6.625 ;
      RECT 20.540 2.815 20.710 6.625 ;
      RECT 21.180 2.815 21.350 6.625 ;
      RECT 21.820 2.815 21.990 6.625 ;
      RECT 22.710 2.815 22.880 6.625 ;
      RECT 20.220 6.820 20.390 7.170 ;
      RECT 20.860 6.820 21.030 7.170 ;
      RECT 21.500 6.820 21.670 7.170 ;
      RECT 21.535 13.425 21.705 13.755 ;
      RECT 24.295 13.425 24.465 13.755 ;
      RECT 25.215 13.425 25.385 13.755 ;
      RECT 27.975 13.425 28.145 13.755 ;
      RECT 28.895 13.425 29.065 13.755 ;
      RECT 31.655 13.425 31.825 13.755 ;
      RECT 32.575 13.425 32.745 13.755 ;
      RECT 23.030 6.820 23.200 7.170 ;
      RECT 21.075 12.055 21.245 13.260 ;
      RECT 24.755 12.055 24.925 13.260 ;
      RECT 28.435 12.055 28.605 13.260 ;
      RECT 32.115 12.055 32.285 13.260 ;
      RECT 23.670 6.820 23.840 7.170 ;
      RECT 23.350 2.815 23.520 6.625 ;
      RECT 22.455 13.885 22.625 14.215 ;
      RECT 23.375 13.885 23.545 14.215 ;
      RECT 26.135 13.885 26.305 14.215 ;
      RECT 27.055 13.885 27.225 14.215 ;
    LAYER met1 ;
      RECT 18.575 1.380 18.835 6.665 ;
      RECT 0.000 11.250 34.500 11.290 ;
      RECT 2.300 11.290 34.500 11.690 ;
      RECT 0.000 11.690 34.500 11.730 ;
      RECT 7.215 13.015 19.465 13.245 ;
      RECT 7.675 13.475 19.005 13.705 ;
      RECT 8.595 13.935 19.925 14.165 ;
      RECT 0.000 17.250 34.500 17.530 ;
      RECT 2.300 17.530 34.500 17.730 ;
      RECT 2.300 17.730 30.820 17.930 ;
      RECT 0.000 17.930 30.820 18.210 ;
      RECT 15.495 21.755 21.305 21.985 ;
      RECT 15.035 22.215 21.765 22.445 ;
      RECT 0.000 23.730 30.820 24.210 ;
      RECT 0.000 24.210 37.260 24.690 ;
      RECT 18.255 25.975 25.905 26.205 ;
      RECT 0.000 30.210 37.260 30.690 ;
      RECT 18.730 22.170 18.990 22.215 ;
      RECT 19.190 21.710 19.450 21.755 ;
      RECT 18.730 22.445 18.990 22.490 ;
      RECT 27.010 22.170 27.270 22.215 ;
      RECT 23.315 22.215 30.045 22.445 ;
      RECT 27.010 22.445 27.270 22.490 ;
      RECT 19.190 21.985 19.450 22.030 ;
      RECT 27.470 21.710 27.730 21.755 ;
      RECT 21.950 25.930 22.210 25.975 ;
      RECT 23.775 21.755 29.585 21.985 ;
      RECT 21.950 26.205 22.210 26.250 ;
      RECT 28.850 25.930 29.110 25.975 ;
      RECT 26.995 25.975 30.965 26.205 ;
      RECT 28.850 26.205 29.110 26.250 ;
      RECT 34.370 25.930 34.630 25.975 ;
      RECT 32.515 25.975 36.485 26.205 ;
      RECT 34.370 26.205 34.630 26.250 ;
      RECT 22.410 26.390 22.670 26.435 ;
      RECT 18.715 26.435 25.445 26.665 ;
      RECT 22.410 26.665 22.670 26.710 ;
      RECT 29.310 26.390 29.570 26.435 ;
      RECT 27.455 26.435 31.425 26.665 ;
      RECT 29.310 26.665 29.570 26.710 ;
      RECT 34.830 26.390 35.090 26.435 ;
      RECT 32.975 26.435 36.945 26.665 ;
      RECT 34.830 26.665 35.090 26.710 ;
      RECT 23.330 26.850 23.590 26.895 ;
      RECT 19.635 26.895 24.525 27.125 ;
      RECT 23.330 27.125 23.590 27.170 ;
      RECT 27.470 21.985 27.730 22.030 ;
      RECT 3.075 26.435 17.165 26.665 ;
      RECT 10.450 26.665 10.710 26.710 ;
      RECT 9.990 25.930 10.250 25.975 ;
      RECT 2.615 25.975 17.625 26.205 ;
      RECT 9.990 26.205 10.250 26.250 ;
      RECT 8.150 22.445 8.410 22.490 ;
      RECT 8.610 21.250 8.870 21.295 ;
      RECT 3.995 21.295 12.565 21.525 ;
      RECT 8.610 21.525 8.870 21.570 ;
      RECT 9.530 21.710 9.790 21.755 ;
      RECT 3.075 21.755 13.485 21.985 ;
      RECT 11.370 26.850 11.630 26.895 ;
      RECT 3.995 26.895 16.245 27.125 ;
      RECT 11.370 27.125 11.630 27.170 ;
      RECT 9.530 21.985 9.790 22.030 ;
      RECT 8.150 22.170 8.410 22.215 ;
      RECT 2.615 22.215 13.945 22.445 ;
      RECT 10.450 26.390 10.710 26.435 ;
      RECT 12.605 0.000 12.865 6.745 ;
      RECT 13.395 0.920 13.655 6.745 ;
      RECT 14.185 0.000 14.445 6.745 ;
      RECT 14.975 0.920 15.235 6.745 ;
      RECT 15.765 0.000 16.025 6.745 ;
      RECT 17.825 1.380 18.085 1.990 ;
      RECT 17.750 1.990 18.160 8.040 ;
      RECT 17.825 8.040 18.085 8.810 ;
      RECT 3.520 7.010 3.780 10.190 ;
      RECT 4.310 7.010 4.570 10.190 ;
      RECT 5.100 7.010 5.360 10.190 ;
      RECT 5.890 7.010 6.150 10.190 ;
      RECT 6.680 7.010 6.940 10.190 ;
      RECT 7.470 7.010 7.730 10.190 ;
      RECT 8.260 7.010 8.520 10.190 ;
      RECT 9.050 7.010 9.310 10.190 ;
      RECT 9.840 7.010 10.100 10.190 ;
      RECT 10.630 7.010 10.890 10.190 ;
      RECT 11.420 7.010 11.680 10.190 ;
      RECT 12.210 7.010 12.470 10.190 ;
      RECT 13.000 7.010 13.260 10.190 ;
      RECT 13.790 7.010 14.050 10.190 ;
      RECT 14.580 7.010 14.840 10.190 ;
      RECT 15.370 7.010 15.630 10.190 ;
      RECT 2.375 0.000 2.635 1.990 ;
      RECT 2.300 1.990 2.710 8.200 ;
      RECT 2.375 8.200 2.635 10.650 ;
      RECT 0.400 8.450 0.800 11.250 ;
      RECT 3.125 0.000 3.385 6.745 ;
      RECT 3.915 0.920 4.175 6.745 ;
      RECT 4.705 0.000 4.965 6.745 ;
      RECT 4.930 12.970 5.190 13.015 ;
      RECT 3.075 13.015 6.125 13.245 ;
      RECT 4.930 13.245 5.190 13.290 ;
      RECT 13.670 12.970 13.930 13.015 ;
      RECT 5.495 0.920 5.755 6.745 ;
      RECT 13.670 13.245 13.930 13.290 ;
      RECT 5.390 13.430 5.650 13.475 ;
      RECT 3.535 13.475 5.665 13.705 ;
      RECT 5.390 13.705 5.650 13.750 ;
      RECT 14.130 13.430 14.390 13.475 ;
      RECT 6.285 0.000 6.545 6.745 ;
      RECT 14.130 13.705 14.390 13.750 ;
      RECT 13.210 13.890 13.470 13.935 ;
      RECT 7.075 0.920 7.335 6.745 ;
      RECT 13.210 14.165 13.470 14.210 ;
      RECT 7.865 0.000 8.125 6.745 ;
      RECT 8.655 0.920 8.915 6.745 ;
      RECT 9.445 0.000 9.705 6.745 ;
      RECT 10.235 0.920 10.495 6.745 ;
      RECT 11.025 0.000 11.285 6.745 ;
      RECT 11.815 0.920 12.075 6.745 ;
      RECT 21.775 0.920 22.035 6.665 ;
      RECT 22.665 0.460 22.925 6.665 ;
      RECT 23.305 0.920 23.565 6.665 ;
      RECT 23.945 0.460 24.205 6.665 ;
      RECT 19.215 0.920 19.475 6.665 ;
      RECT 27.930 13.430 28.190 13.475 ;
      RECT 21.475 13.475 32.805 13.705 ;
      RECT 27.930 13.705 28.190 13.750 ;
      RECT 19.855 1.380 20.115 6.665 ;
      RECT 20.495 0.920 20.755 6.665 ;
      RECT 21.135 1.380 21.395 6.665 ;
      RECT 27.010 13.890 27.270 13.935 ;
      RECT 22.395 13.935 33.725 14.165 ;
      RECT 27.010 14.165 27.270 14.210 ;
      RECT 22.985 6.850 23.245 9.270 ;
      RECT 23.625 6.850 23.885 9.270 ;
      RECT 18.895 6.850 19.155 9.730 ;
      RECT 19.535 6.850 19.795 9.730 ;
      RECT 20.175 6.850 20.435 9.730 ;
      RECT 20.815 6.850 21.075 9.730 ;
      RECT 28.390 12.970 28.650 13.015 ;
      RECT 21.015 13.015 34.185 13.245 ;
      RECT 28.390 13.245 28.650 13.290 ;
      RECT 21.455 6.850 21.715 9.730 ;
    LAYER met2 ;
      RECT 2.345 0.030 16.055 0.290 ;
      RECT 17.795 1.410 21.425 1.670 ;
      RECT 0.400 8.510 0.800 8.520 ;
      RECT 0.400 8.520 18.115 8.780 ;
      RECT 0.400 8.780 0.800 8.790 ;
      RECT 38.760 9.430 39.160 9.440 ;
      RECT 18.865 9.440 39.160 9.700 ;
      RECT 38.760 9.700 39.160 9.710 ;
      RECT 37.860 9.890 38.260 9.900 ;
      RECT 3.490 9.900 38.260 10.160 ;
      RECT 37.860 10.160 38.260 10.170 ;
      RECT 4.920 11.965 5.200 13.290 ;
      RECT 13.660 12.655 13.940 13.290 ;
      RECT 28.380 11.965 28.660 13.290 ;
      RECT 5.380 12.655 5.660 13.750 ;
      RECT 14.120 11.965 14.400 13.750 ;
      RECT 27.920 12.655 28.200 13.750 ;
      RECT 13.200 11.965 13.480 14.210 ;
      RECT 27.000 13.345 27.280 14.210 ;
      RECT 8.600 19.135 8.880 21.570 ;
      RECT 9.520 19.825 9.800 22.030 ;
      RECT 19.180 19.825 19.460 22.030 ;
      RECT 27.460 19.825 27.740 22.030 ;
      RECT 8.140 18.445 8.420 22.490 ;
      RECT 18.720 18.445 19.000 22.490 ;
      RECT 27.000 18.445 27.280 22.490 ;
      RECT 0.300 11.290 0.900 24.410 ;
      RECT 9.980 24.925 10.260 26.250 ;
      RECT 21.940 25.615 22.220 26.250 ;
      RECT 28.840 25.615 29.120 26.250 ;
      RECT 34.360 25.615 34.640 26.250 ;
      RECT 10.440 25.615 10.720 26.710 ;
      RECT 22.400 24.925 22.680 26.710 ;
      RECT 29.300 24.925 29.580 26.710 ;
      RECT 34.820 24.925 35.100 26.710 ;
      RECT 11.360 26.305 11.640 27.170 ;
      RECT 23.320 24.925 23.600 27.170 ;
      RECT 1.200 17.530 1.800 30.650 ;
    LAYER met3 ;
      RECT 38.710 9.320 39.210 9.820 ;
      RECT 37.810 9.780 38.310 10.280 ;
      RECT 26.480 11.980 28.720 12.320 ;
      RECT 5.320 12.670 11.240 13.010 ;
      RECT 13.600 12.670 28.260 13.010 ;
      RECT 26.940 13.360 39.160 13.700 ;
      RECT 27.400 14.050 38.260 14.390 ;
      RECT 8.080 18.460 27.340 18.800 ;
      RECT 8.540 19.150 29.640 19.490 ;
      RECT 9.460 19.840 14.000 20.180 ;
      RECT 19.120 19.840 27.800 20.180 ;
      RECT 9.920 24.940 22.740 25.280 ;
      RECT 23.260 24.940 27.800 25.280 ;
      RECT 29.240 24.940 35.160 25.280 ;
      RECT 10.380 25.630 14.920 25.970 ;
      RECT 21.880 25.630 34.700 25.970 ;
      RECT 10.840 26.320 11.700 26.660 ;
    LAYER met4 ;
      RECT 38.760 9.370 39.160 13.730 ;
      RECT 37.860 9.830 38.260 14.420 ;
      RECT 26.480 11.950 26.880 18.830 ;
      RECT 13.600 12.640 14.000 20.210 ;
      RECT 27.400 14.020 27.800 25.310 ;
      RECT 29.240 13.330 29.640 25.310 ;
      RECT 14.520 11.950 14.920 26.000 ;
      RECT 10.840 12.640 11.240 26.690 ;
  END
END bpswitch_128

END LIBRARY
