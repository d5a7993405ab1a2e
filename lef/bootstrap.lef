VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootstrap
  CLASS BLOCK ;
  FOREIGN bootstrap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 53.490 BY 26.630 ;
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 23.580 14.935 23.840 ;
    END
  END ON
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.165 10.170 21.765 10.430 ;
    END
  END VIN
  PIN BST
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.485 23.120 26.750 23.380 ;
    END
  END BST
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 22.660 19.275 22.920 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 9.845 24.040 10.165 24.300 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 10.670 13.065 10.840 13.815 ;
      RECT 11.310 13.065 11.480 13.815 ;
      RECT 16.540 13.065 16.710 13.815 ;
      RECT 17.180 13.065 17.350 13.815 ;
      RECT 17.820 13.065 17.990 13.815 ;
      RECT 1.050 13.055 1.220 14.825 ;
      RECT 1.840 13.055 2.010 14.825 ;
      RECT 12.200 13.055 12.370 14.825 ;
      RECT 12.840 13.055 13.010 14.825 ;
      RECT 13.480 13.055 13.650 14.825 ;
      RECT 14.370 13.055 14.540 14.825 ;
      RECT 15.010 13.055 15.180 14.825 ;
      RECT 15.650 13.055 15.820 14.825 ;
      RECT 20.240 13.055 20.410 14.825 ;
      RECT 20.880 13.055 21.050 14.825 ;
      RECT 21.520 13.055 21.690 14.825 ;
      RECT 25.860 13.055 26.030 14.825 ;
      RECT 27.150 13.055 27.320 14.825 ;
      RECT 7.070 13.045 7.240 15.835 ;
      RECT 7.860 13.045 8.030 15.835 ;
      RECT 22.410 13.045 22.580 15.835 ;
      RECT 23.050 13.045 23.220 15.835 ;
      RECT 2.730 13.035 2.900 16.845 ;
      RECT 3.370 13.035 3.540 16.845 ;
      RECT 4.010 13.035 4.180 16.845 ;
      RECT 4.900 13.035 5.070 16.845 ;
      RECT 5.540 13.035 5.710 16.845 ;
      RECT 6.180 13.035 6.350 16.845 ;
      RECT 1.445 17.120 1.615 17.470 ;
      RECT 3.050 17.120 3.220 17.470 ;
      RECT 3.690 17.120 3.860 17.470 ;
      RECT 5.220 17.120 5.390 17.470 ;
      RECT 5.860 17.120 6.030 17.470 ;
      RECT 7.465 17.120 7.635 17.470 ;
      RECT 0.180 12.130 8.900 12.540 ;
      RECT 0.180 12.540 0.590 17.930 ;
      RECT 8.490 12.540 8.900 17.930 ;
      RECT 0.180 17.930 8.900 18.340 ;
      RECT 18.710 12.995 18.880 20.885 ;
      RECT 19.350 12.995 19.520 20.885 ;
      RECT 28.040 12.995 28.210 20.885 ;
      RECT 29.330 12.995 29.500 20.885 ;
      RECT 10.990 21.120 11.160 21.470 ;
      RECT 12.520 21.120 12.690 21.470 ;
      RECT 13.160 21.120 13.330 21.470 ;
      RECT 14.690 21.120 14.860 21.470 ;
      RECT 15.330 21.120 15.500 21.470 ;
      RECT 16.860 21.120 17.030 21.470 ;
      RECT 17.500 21.120 17.670 21.470 ;
      RECT 19.030 21.120 19.200 21.470 ;
      RECT 20.560 21.120 20.730 21.470 ;
      RECT 21.200 21.120 21.370 21.470 ;
      RECT 22.730 21.120 22.900 21.470 ;
      RECT 26.505 21.120 26.675 21.470 ;
      RECT 28.685 21.120 28.855 21.470 ;
      RECT 9.800 12.130 24.090 12.540 ;
      RECT 9.800 12.540 10.210 21.930 ;
      RECT 23.680 12.540 24.090 21.930 ;
      RECT 9.800 21.930 24.090 22.340 ;
      RECT 24.990 12.130 30.370 12.540 ;
      RECT 24.990 12.540 25.400 21.930 ;
      RECT 29.960 12.540 30.370 21.930 ;
      RECT 24.990 21.930 30.370 22.340 ;
    LAYER met1 ;
      RECT 10.625 11.520 10.885 13.765 ;
      RECT 11.265 8.300 11.525 13.765 ;
      RECT 16.495 9.680 16.755 13.765 ;
      RECT 17.135 11.520 17.395 13.765 ;
      RECT 17.775 6.920 18.035 13.765 ;
      RECT 1.005 10.600 1.265 14.805 ;
      RECT 1.795 8.300 2.055 14.805 ;
      RECT 12.155 7.380 12.415 14.805 ;
      RECT 12.795 11.520 13.055 14.805 ;
      RECT 13.435 7.380 13.695 14.805 ;
      RECT 14.325 8.760 14.585 14.805 ;
      RECT 14.965 11.520 15.225 14.805 ;
      RECT 15.605 8.760 15.865 14.805 ;
      RECT 20.195 10.140 20.455 14.805 ;
      RECT 20.835 9.680 21.095 14.805 ;
      RECT 21.475 10.140 21.735 14.805 ;
      RECT 25.815 10.600 26.075 14.805 ;
      RECT 27.105 9.220 27.365 14.805 ;
      RECT 7.025 10.600 7.285 15.845 ;
      RECT 7.815 7.840 8.075 15.845 ;
      RECT 22.365 9.680 22.625 15.845 ;
      RECT 23.005 7.840 23.265 15.845 ;
      RECT 2.685 7.380 2.945 16.885 ;
      RECT 3.325 6.000 3.585 16.885 ;
      RECT 3.965 10.600 4.225 16.885 ;
      RECT 4.855 8.760 5.115 16.885 ;
      RECT 5.495 6.460 5.755 16.885 ;
      RECT 6.135 10.600 6.395 16.885 ;
      RECT 18.665 6.920 18.925 20.865 ;
      RECT 19.305 11.060 19.565 20.865 ;
      RECT 27.995 9.220 28.255 20.865 ;
      RECT 29.285 11.060 29.545 20.865 ;
      RECT 0.255 10.600 0.515 12.130 ;
      RECT 0.180 12.130 0.590 18.340 ;
      RECT 0.255 18.340 0.515 22.950 ;
      RECT 18.985 21.150 19.245 22.950 ;
      RECT 20.515 21.150 20.775 23.410 ;
      RECT 24.410 11.060 24.670 23.410 ;
      RECT 26.460 21.150 26.720 23.410 ;
      RECT 1.400 17.150 1.660 23.870 ;
      RECT 5.175 17.150 5.435 23.870 ;
      RECT 10.945 21.150 11.205 23.870 ;
      RECT 14.645 21.150 14.905 23.870 ;
      RECT 9.875 11.520 10.135 12.130 ;
      RECT 9.800 12.130 10.210 22.340 ;
      RECT 9.875 22.340 10.135 24.330 ;
      RECT 25.065 9.220 25.325 12.130 ;
      RECT 24.990 12.130 25.400 22.340 ;
      RECT 25.065 22.340 25.325 24.790 ;
      RECT 3.645 17.150 3.905 25.250 ;
      RECT 11.710 8.760 11.970 25.250 ;
      RECT 13.115 21.150 13.375 25.250 ;
      RECT 16.815 21.150 17.075 25.250 ;
      RECT 17.455 21.150 17.715 25.250 ;
      RECT 3.005 17.150 3.265 25.710 ;
      RECT 6.580 8.300 6.840 25.710 ;
      RECT 12.475 21.150 12.735 25.710 ;
      RECT 18.220 7.840 18.480 26.170 ;
      RECT 28.640 21.150 28.900 26.170 ;
      RECT 5.815 17.150 6.075 26.630 ;
      RECT 7.420 17.150 7.680 26.630 ;
      RECT 13.880 7.380 14.140 26.630 ;
      RECT 15.285 21.150 15.545 26.630 ;
      RECT 21.155 21.150 21.415 26.630 ;
      RECT 22.685 21.150 22.945 26.630 ;
    LAYER met2 ;
      RECT 3.295 6.030 3.615 6.290 ;
      RECT 5.465 6.490 5.785 6.750 ;
      RECT 17.745 6.950 18.955 7.210 ;
      RECT 2.655 7.410 14.170 7.670 ;
      RECT 7.785 7.870 23.295 8.130 ;
      RECT 1.765 8.330 11.555 8.590 ;
      RECT 4.825 8.790 15.895 9.050 ;
      RECT 32.065 9.195 32.435 9.250 ;
      RECT 25.035 9.250 32.435 9.510 ;
      RECT 32.065 9.510 32.435 9.565 ;
      RECT 33.325 9.655 33.695 9.710 ;
      RECT 16.465 9.710 33.695 9.970 ;
      RECT 33.325 9.970 33.695 10.025 ;
      RECT 0.225 10.630 26.105 10.890 ;
      RECT 19.275 11.090 29.575 11.350 ;
      RECT 9.845 11.550 17.425 11.810 ;
      RECT 25.035 24.500 25.355 24.760 ;
      RECT 3.615 24.960 17.745 25.220 ;
      RECT 2.975 25.420 12.765 25.680 ;
      RECT 18.190 25.880 28.930 26.140 ;
      RECT 5.785 26.340 22.975 26.600 ;
    LAYER met3 ;
      RECT 31.950 9.080 32.550 9.680 ;
      RECT 33.810 0.000 53.490 9.540 ;
      RECT 33.210 9.540 53.490 10.140 ;
      RECT 33.810 10.140 53.490 19.680 ;
    LAYER met4 ;
      RECT 33.950 0.140 53.350 9.080 ;
      RECT 31.950 9.080 53.350 9.680 ;
      RECT 33.950 9.680 53.350 19.540 ;
  END
END bootstrap

END LIBRARY
