VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bpswitch_8
  CLASS BLOCK ;
  FOREIGN bpswitch_8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.130 BY 24.210 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.620 11.980 9.400 12.320 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.020 11.980 7.100 12.320 ;
    END
  END EN
  PIN BST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.335 8.980 9.655 9.240 ;
    END
  END BST
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.015 0.490 9.335 0.750 ;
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
        RECT 3.885 0.950 9.975 1.210 ;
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
      RECT 9.090 2.835 9.260 3.245 ;
      RECT 9.730 2.835 9.900 3.245 ;
      RECT 7.560 2.800 7.730 5.200 ;
      RECT 8.200 2.800 8.370 5.200 ;
      RECT 7.880 5.380 8.050 5.730 ;
      RECT 9.410 5.380 9.580 5.730 ;
      RECT 6.690 1.990 10.770 2.400 ;
      RECT 6.690 2.400 7.100 6.190 ;
      RECT 10.360 2.400 10.770 6.190 ;
      RECT 6.690 6.190 10.770 6.600 ;
      RECT 3.170 2.895 3.340 6.705 ;
      RECT 3.960 2.895 4.130 6.705 ;
      RECT 4.750 2.895 4.920 6.705 ;
      RECT 3.565 6.980 3.735 7.330 ;
      RECT 4.355 6.980 4.525 7.330 ;
      RECT 2.300 1.990 5.790 2.400 ;
      RECT 2.300 2.400 2.710 7.790 ;
      RECT 5.380 2.400 5.790 7.790 ;
      RECT 2.300 7.790 5.790 8.200 ;
      RECT 2.300 11.420 13.340 11.710 ;
      RECT 2.675 11.710 2.845 12.385 ;
      RECT 6.355 11.710 6.525 12.385 ;
      RECT 10.035 11.710 10.205 12.385 ;
      RECT 11.875 11.710 12.045 12.385 ;
      RECT 4.515 12.055 4.685 13.260 ;
      RECT 8.195 12.055 8.365 13.260 ;
      RECT 9.115 12.055 9.285 13.260 ;
      RECT 12.795 12.055 12.965 13.260 ;
      RECT 3.135 12.965 3.305 13.295 ;
      RECT 4.975 13.425 5.145 13.755 ;
      RECT 7.735 13.425 7.905 13.755 ;
      RECT 9.575 13.425 9.745 13.755 ;
      RECT 12.335 13.425 12.505 13.755 ;
      RECT 5.895 13.885 6.065 14.215 ;
      RECT 6.815 13.885 6.985 14.215 ;
      RECT 10.495 13.885 10.665 14.215 ;
      RECT 11.415 13.885 11.585 14.215 ;
      RECT 3.595 12.055 3.765 17.015 ;
      RECT 5.435 13.000 5.605 17.015 ;
      RECT 7.275 13.000 7.445 17.015 ;
      RECT 10.955 12.055 11.125 17.015 ;
      RECT 2.675 16.005 2.845 17.270 ;
      RECT 4.515 16.005 4.685 17.270 ;
      RECT 6.355 16.005 6.525 17.270 ;
      RECT 8.195 16.005 8.365 17.270 ;
      RECT 9.115 16.005 9.285 17.270 ;
      RECT 12.795 16.005 12.965 17.270 ;
      RECT 2.300 17.270 13.340 17.560 ;
      RECT 2.300 17.900 15.180 18.190 ;
      RECT 2.675 18.190 2.845 19.455 ;
      RECT 4.515 18.190 4.685 19.455 ;
      RECT 5.435 18.190 5.605 19.455 ;
      RECT 9.115 18.190 9.285 19.455 ;
      RECT 10.035 18.190 10.205 19.455 ;
      RECT 11.875 18.190 12.045 19.455 ;
      RECT 12.795 18.190 12.965 19.455 ;
      RECT 14.635 18.190 14.805 19.455 ;
      RECT 6.815 21.245 6.985 21.575 ;
      RECT 7.735 21.245 7.905 21.575 ;
      RECT 5.895 21.705 6.065 22.035 ;
      RECT 8.655 21.705 8.825 22.035 ;
      RECT 10.495 21.705 10.665 22.035 ;
      RECT 10.955 18.445 11.125 22.460 ;
      RECT 3.135 22.165 3.305 22.495 ;
      RECT 4.055 22.165 4.225 22.495 ;
      RECT 11.415 22.165 11.585 22.495 ;
      RECT 13.255 22.165 13.425 22.495 ;
      RECT 14.175 22.165 14.345 22.495 ;
      RECT 3.595 18.445 3.765 23.405 ;
      RECT 5.435 22.200 5.605 23.405 ;
      RECT 7.275 18.445 7.445 23.405 ;
      RECT 9.115 22.200 9.285 23.405 ;
      RECT 10.035 22.200 10.205 23.405 ;
      RECT 13.715 18.445 13.885 23.405 ;
      RECT 2.675 23.075 2.845 23.750 ;
      RECT 4.515 23.075 4.685 23.750 ;
      RECT 6.355 23.075 6.525 23.750 ;
      RECT 8.195 23.075 8.365 23.750 ;
      RECT 11.875 23.075 12.045 23.750 ;
      RECT 12.795 23.075 12.965 23.750 ;
      RECT 14.635 23.075 14.805 23.750 ;
      RECT 2.300 23.750 15.180 24.040 ;
    LAYER met1 ;
      RECT 9.045 0.460 9.305 3.185 ;
      RECT 9.685 0.920 9.945 3.185 ;
      RECT 7.515 1.380 7.775 5.225 ;
      RECT 8.155 0.920 8.415 5.225 ;
      RECT 3.125 0.000 3.385 6.745 ;
      RECT 3.915 0.920 4.175 6.745 ;
      RECT 4.705 0.000 4.965 6.745 ;
      RECT 6.765 1.380 7.025 1.990 ;
      RECT 6.690 1.990 7.100 6.600 ;
      RECT 6.765 6.600 7.025 8.810 ;
      RECT 9.365 5.410 9.625 9.270 ;
      RECT 7.835 5.410 8.095 9.730 ;
      RECT 3.520 7.010 3.780 10.190 ;
      RECT 4.310 7.010 4.570 10.190 ;
      RECT 2.375 0.000 2.635 1.990 ;
      RECT 2.300 1.990 2.710 8.200 ;
      RECT 2.375 8.200 2.635 10.650 ;
      RECT 0.400 8.450 0.800 11.250 ;
      RECT 0.000 11.250 13.340 11.290 ;
      RECT 2.300 11.290 13.340 11.690 ;
      RECT 0.000 11.690 13.340 11.730 ;
      RECT 3.090 12.970 3.350 13.015 ;
      RECT 3.075 13.015 3.365 13.245 ;
      RECT 3.090 13.245 3.350 13.290 ;
      RECT 3.550 12.970 3.810 13.015 ;
      RECT 3.535 13.015 3.825 13.245 ;
      RECT 3.550 13.245 3.810 13.290 ;
      RECT 7.230 12.970 7.490 13.015 ;
      RECT 4.455 13.015 8.425 13.245 ;
      RECT 7.230 13.245 7.490 13.290 ;
      RECT 10.910 12.970 11.170 13.015 ;
      RECT 9.055 13.015 13.025 13.245 ;
      RECT 10.910 13.245 11.170 13.290 ;
      RECT 7.690 13.430 7.950 13.475 ;
      RECT 4.915 13.475 7.965 13.705 ;
      RECT 7.690 13.705 7.950 13.750 ;
      RECT 12.290 13.430 12.550 13.475 ;
      RECT 9.515 13.475 12.565 13.705 ;
      RECT 12.290 13.705 12.550 13.750 ;
      RECT 6.770 13.890 7.030 13.935 ;
      RECT 5.835 13.935 7.045 14.165 ;
      RECT 6.770 14.165 7.030 14.210 ;
      RECT 11.370 13.890 11.630 13.935 ;
      RECT 10.435 13.935 11.645 14.165 ;
      RECT 11.370 14.165 11.630 14.210 ;
      RECT 0.000 17.250 13.340 17.530 ;
      RECT 2.300 17.530 13.340 17.730 ;
      RECT 2.300 17.730 15.180 17.930 ;
      RECT 0.000 17.930 15.180 18.210 ;
      RECT 7.690 21.250 7.950 21.295 ;
      RECT 6.755 21.295 7.965 21.525 ;
      RECT 7.690 21.525 7.950 21.570 ;
      RECT 3.550 21.710 3.810 21.755 ;
      RECT 3.535 21.755 3.825 21.985 ;
      RECT 3.550 21.985 3.810 22.030 ;
      RECT 8.610 21.710 8.870 21.755 ;
      RECT 5.835 21.755 8.885 21.985 ;
      RECT 8.610 21.985 8.870 22.030 ;
      RECT 10.450 21.710 10.710 21.755 ;
      RECT 10.435 21.755 10.725 21.985 ;
      RECT 10.450 21.985 10.710 22.030 ;
      RECT 13.670 21.710 13.930 21.755 ;
      RECT 13.655 21.755 13.945 21.985 ;
      RECT 13.670 21.985 13.930 22.030 ;
      RECT 4.010 22.170 4.270 22.215 ;
      RECT 3.075 22.215 4.285 22.445 ;
      RECT 4.010 22.445 4.270 22.490 ;
      RECT 7.230 22.170 7.490 22.215 ;
      RECT 5.375 22.215 9.345 22.445 ;
      RECT 7.230 22.445 7.490 22.490 ;
      RECT 10.910 22.170 11.170 22.215 ;
      RECT 9.975 22.215 11.185 22.445 ;
      RECT 10.910 22.445 11.170 22.490 ;
      RECT 11.370 22.170 11.630 22.215 ;
      RECT 11.355 22.215 11.645 22.445 ;
      RECT 11.370 22.445 11.630 22.490 ;
      RECT 14.130 22.170 14.390 22.215 ;
      RECT 13.195 22.215 14.405 22.445 ;
      RECT 14.130 22.445 14.390 22.490 ;
      RECT 0.000 23.730 15.180 24.210 ;
    LAYER met2 ;
      RECT 2.345 0.030 4.995 0.290 ;
      RECT 6.735 1.410 7.805 1.670 ;
      RECT 0.400 8.510 0.800 8.520 ;
      RECT 0.400 8.520 7.055 8.780 ;
      RECT 0.400 8.780 0.800 8.790 ;
      RECT 16.680 9.430 17.080 9.440 ;
      RECT 7.805 9.440 17.080 9.700 ;
      RECT 16.680 9.700 17.080 9.710 ;
      RECT 15.780 9.890 16.180 9.900 ;
      RECT 3.490 9.900 16.180 10.160 ;
      RECT 15.780 10.160 16.180 10.170 ;
      RECT 3.080 11.965 3.360 13.290 ;
      RECT 3.540 12.655 3.820 13.290 ;
      RECT 10.900 11.965 11.180 13.290 ;
      RECT 7.220 12.970 7.500 13.715 ;
      RECT 7.680 11.965 7.960 13.750 ;
      RECT 12.280 13.345 12.560 13.750 ;
      RECT 6.760 11.965 7.040 14.210 ;
      RECT 11.360 13.890 11.640 14.405 ;
      RECT 1.200 17.530 1.800 17.930 ;
      RECT 7.680 20.515 7.960 21.570 ;
      RECT 3.540 18.445 3.820 22.030 ;
      RECT 8.600 21.205 8.880 22.030 ;
      RECT 10.440 19.825 10.720 22.030 ;
      RECT 13.660 18.445 13.940 22.030 ;
      RECT 4.000 19.135 4.280 22.490 ;
      RECT 7.220 19.825 7.500 22.490 ;
      RECT 10.900 19.135 11.180 22.490 ;
      RECT 11.360 18.445 11.640 22.490 ;
      RECT 14.120 19.135 14.400 22.490 ;
      RECT 0.300 11.290 0.900 24.170 ;
    LAYER met3 ;
      RECT 16.630 9.320 17.130 9.820 ;
      RECT 15.730 9.780 16.230 10.280 ;
      RECT 9.920 11.980 11.240 12.320 ;
      RECT 3.480 12.670 8.480 13.010 ;
      RECT 10.840 12.670 16.180 13.010 ;
      RECT 7.160 13.360 12.620 13.700 ;
      RECT 11.300 14.050 17.080 14.390 ;
      RECT 3.480 18.460 11.700 18.800 ;
      RECT 13.425 18.460 14.175 18.800 ;
      RECT 3.940 19.150 10.320 19.490 ;
      RECT 10.840 19.150 14.460 19.490 ;
      RECT 7.160 19.840 10.780 20.180 ;
      RECT 7.620 20.530 8.480 20.870 ;
      RECT 8.540 21.220 9.400 21.560 ;
    LAYER met4 ;
      RECT 15.780 9.830 16.180 13.040 ;
      RECT 16.680 9.370 17.080 14.420 ;
      RECT 10.840 12.640 11.240 18.830 ;
      RECT 13.600 14.020 14.000 18.830 ;
      RECT 9.920 11.950 10.320 19.520 ;
      RECT 8.080 12.640 8.480 20.900 ;
      RECT 9.000 11.950 9.400 21.590 ;
  END
END bpswitch_8

END LIBRARY
