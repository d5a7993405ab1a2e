VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bootstrap
  CLASS BLOCK ;
  FOREIGN bootstrap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 45.510 BY 33.250 ;
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.940 28.190 13.540 28.530 ;
    END
  END ON
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.395 10.170 12.885 10.430 ;
    END
  END VIN
  PIN BST
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.715 23.580 17.870 23.840 ;
    END
  END BST
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 32.810 2.300 33.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 26.810 2.300 27.210 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 6.770 13.065 6.940 13.815 ;
      RECT 7.410 13.065 7.580 13.815 ;
      RECT 8.050 13.065 8.220 13.815 ;
      RECT 12.000 13.065 12.170 13.815 ;
      RECT 12.640 13.065 12.810 13.815 ;
      RECT 16.980 13.065 17.150 13.815 ;
      RECT 18.270 13.065 18.440 13.815 ;
      RECT 3.170 13.055 3.340 14.825 ;
      RECT 3.960 13.055 4.130 14.825 ;
      RECT 10.470 13.055 10.640 14.825 ;
      RECT 11.110 13.055 11.280 14.825 ;
      RECT 13.530 13.055 13.700 14.825 ;
      RECT 14.170 13.055 14.340 14.825 ;
      RECT 3.565 15.120 3.735 15.470 ;
      RECT 2.300 12.130 5.000 12.540 ;
      RECT 2.300 12.540 2.710 15.930 ;
      RECT 4.590 12.540 5.000 15.930 ;
      RECT 2.300 15.930 5.000 16.340 ;
      RECT 19.160 13.035 19.330 16.845 ;
      RECT 19.950 13.035 20.120 16.845 ;
      RECT 17.625 17.120 17.795 17.470 ;
      RECT 19.555 17.120 19.725 17.470 ;
      RECT 16.110 12.130 20.990 12.540 ;
      RECT 16.110 12.540 16.520 17.930 ;
      RECT 20.580 12.540 20.990 17.930 ;
      RECT 16.110 17.930 20.990 18.340 ;
      RECT 8.940 12.995 9.110 20.885 ;
      RECT 9.580 12.995 9.750 20.885 ;
      RECT 7.090 21.120 7.260 21.470 ;
      RECT 7.730 21.120 7.900 21.470 ;
      RECT 9.260 21.120 9.430 21.470 ;
      RECT 10.790 21.120 10.960 21.470 ;
      RECT 12.320 21.120 12.490 21.470 ;
      RECT 13.850 21.120 14.020 21.470 ;
      RECT 5.900 12.130 15.210 12.540 ;
      RECT 5.900 12.540 6.310 21.930 ;
      RECT 14.800 12.540 15.210 21.930 ;
      RECT 5.900 21.930 15.210 22.340 ;
      RECT 2.300 26.940 16.100 27.230 ;
      RECT 2.675 27.230 2.845 27.905 ;
      RECT 4.515 27.230 4.685 27.905 ;
      RECT 6.355 27.230 6.525 27.905 ;
      RECT 8.195 27.230 8.365 27.905 ;
      RECT 10.955 27.230 11.125 27.905 ;
      RECT 12.795 27.230 12.965 27.905 ;
      RECT 14.635 27.230 14.805 27.905 ;
      RECT 5.435 27.575 5.605 28.780 ;
      RECT 9.115 27.575 9.285 28.780 ;
      RECT 10.035 27.575 10.205 28.780 ;
      RECT 13.715 27.575 13.885 28.780 ;
      RECT 3.135 28.485 3.305 28.815 ;
      RECT 4.055 28.485 4.225 28.815 ;
      RECT 15.095 28.485 15.265 28.815 ;
      RECT 5.895 28.945 6.065 29.275 ;
      RECT 8.655 28.945 8.825 29.275 ;
      RECT 10.495 28.945 10.665 29.275 ;
      RECT 13.255 28.945 13.425 29.275 ;
      RECT 6.815 29.405 6.985 29.735 ;
      RECT 7.735 29.405 7.905 29.735 ;
      RECT 11.415 29.405 11.585 29.735 ;
      RECT 12.335 29.405 12.505 29.735 ;
      RECT 3.595 27.575 3.765 32.535 ;
      RECT 7.275 27.575 7.445 32.535 ;
      RECT 11.875 27.575 12.045 32.535 ;
      RECT 15.555 27.575 15.725 32.535 ;
      RECT 2.675 31.525 2.845 32.790 ;
      RECT 4.515 31.525 4.685 32.790 ;
      RECT 5.435 31.525 5.605 32.790 ;
      RECT 9.115 31.525 9.285 32.790 ;
      RECT 10.035 31.525 10.205 32.790 ;
      RECT 13.715 31.525 13.885 32.790 ;
      RECT 14.635 31.525 14.805 32.790 ;
      RECT 2.300 32.790 16.100 33.080 ;
    LAYER met1 ;
      RECT 6.725 9.680 6.985 13.765 ;
      RECT 7.365 11.520 7.625 13.765 ;
      RECT 8.005 8.300 8.265 13.765 ;
      RECT 11.955 9.680 12.215 13.765 ;
      RECT 12.595 10.140 12.855 13.765 ;
      RECT 16.935 10.600 17.195 13.765 ;
      RECT 18.225 9.220 18.485 13.765 ;
      RECT 3.125 10.600 3.385 14.805 ;
      RECT 3.915 8.760 4.175 14.805 ;
      RECT 10.425 10.140 10.685 14.805 ;
      RECT 11.065 9.680 11.325 14.805 ;
      RECT 13.485 9.680 13.745 14.805 ;
      RECT 14.125 8.760 14.385 14.805 ;
      RECT 19.115 9.220 19.375 16.885 ;
      RECT 19.905 11.060 20.165 16.885 ;
      RECT 8.895 8.300 9.155 20.865 ;
      RECT 9.535 11.060 9.795 20.865 ;
      RECT 5.975 11.520 6.235 12.130 ;
      RECT 5.900 12.130 6.310 22.340 ;
      RECT 5.975 22.340 6.235 22.950 ;
      RECT 2.375 10.600 2.635 12.130 ;
      RECT 2.300 12.130 2.710 16.340 ;
      RECT 2.375 16.340 2.635 23.410 ;
      RECT 9.215 21.150 9.475 23.410 ;
      RECT 10.745 21.150 11.005 23.870 ;
      RECT 15.530 11.060 15.790 23.870 ;
      RECT 17.580 17.150 17.840 23.870 ;
      RECT 16.185 9.220 16.445 12.130 ;
      RECT 16.110 12.130 16.520 18.340 ;
      RECT 16.185 18.340 16.445 24.330 ;
      RECT 7.685 21.150 7.945 24.790 ;
      RECT 11.510 8.760 11.770 25.250 ;
      RECT 19.510 17.150 19.770 25.250 ;
      RECT 3.520 15.150 3.780 25.710 ;
      RECT 12.275 21.150 12.535 25.710 ;
      RECT 13.805 21.150 14.065 25.710 ;
      RECT 7.045 21.150 7.305 26.170 ;
      RECT 0.400 22.590 0.800 26.770 ;
      RECT 0.000 26.770 16.100 26.810 ;
      RECT 2.300 26.810 16.100 27.210 ;
      RECT 0.000 27.210 16.100 27.250 ;
      RECT 4.010 28.490 4.270 28.535 ;
      RECT 3.075 28.535 4.285 28.765 ;
      RECT 4.010 28.765 4.270 28.810 ;
      RECT 7.230 28.490 7.490 28.535 ;
      RECT 5.375 28.535 9.345 28.765 ;
      RECT 7.230 28.765 7.490 28.810 ;
      RECT 11.830 28.490 12.090 28.535 ;
      RECT 9.975 28.535 13.945 28.765 ;
      RECT 11.830 28.765 12.090 28.810 ;
      RECT 15.050 28.490 15.310 28.535 ;
      RECT 15.035 28.535 15.325 28.765 ;
      RECT 15.050 28.765 15.310 28.810 ;
      RECT 15.510 28.490 15.770 28.535 ;
      RECT 15.495 28.535 15.785 28.765 ;
      RECT 15.510 28.765 15.770 28.810 ;
      RECT 3.550 28.950 3.810 28.995 ;
      RECT 3.535 28.995 3.825 29.225 ;
      RECT 3.550 29.225 3.810 29.270 ;
      RECT 8.610 28.950 8.870 28.995 ;
      RECT 5.835 28.995 8.885 29.225 ;
      RECT 8.610 29.225 8.870 29.270 ;
      RECT 13.210 28.950 13.470 28.995 ;
      RECT 10.435 28.995 13.485 29.225 ;
      RECT 13.210 29.225 13.470 29.270 ;
      RECT 7.690 29.410 7.950 29.455 ;
      RECT 6.755 29.455 7.965 29.685 ;
      RECT 7.690 29.685 7.950 29.730 ;
      RECT 12.290 29.410 12.550 29.455 ;
      RECT 11.355 29.455 12.565 29.685 ;
      RECT 12.290 29.685 12.550 29.730 ;
      RECT 0.000 32.770 16.100 32.810 ;
      RECT 2.300 32.810 16.100 33.210 ;
      RECT 0.000 33.210 16.100 33.250 ;
    LAYER met2 ;
      RECT 7.975 8.330 9.185 8.590 ;
      RECT 3.885 8.790 14.415 9.050 ;
      RECT 24.085 9.195 24.455 9.250 ;
      RECT 16.155 9.250 24.455 9.510 ;
      RECT 24.085 9.510 24.455 9.565 ;
      RECT 25.345 9.655 25.715 9.710 ;
      RECT 6.695 9.710 25.715 9.970 ;
      RECT 25.345 9.970 25.715 10.025 ;
      RECT 2.345 10.630 17.225 10.890 ;
      RECT 9.505 11.090 20.195 11.350 ;
      RECT 5.945 11.550 7.655 11.810 ;
      RECT 0.400 22.650 0.800 22.660 ;
      RECT 0.400 22.660 6.265 22.920 ;
      RECT 0.400 22.920 0.800 22.930 ;
      RECT 16.155 24.040 16.475 24.300 ;
      RECT 18.500 24.490 18.900 24.500 ;
      RECT 7.655 24.500 18.900 24.760 ;
      RECT 18.500 24.760 18.900 24.770 ;
      RECT 11.480 24.960 19.800 25.220 ;
      RECT 16.700 25.410 17.100 25.420 ;
      RECT 3.490 25.420 17.100 25.680 ;
      RECT 16.700 25.680 17.100 25.690 ;
      RECT 17.600 25.870 18.000 25.880 ;
      RECT 7.015 25.880 18.000 26.140 ;
      RECT 17.600 26.140 18.000 26.150 ;
      RECT 4.000 28.175 4.280 28.810 ;
      RECT 15.500 27.485 15.780 28.810 ;
      RECT 7.220 28.490 7.500 29.235 ;
      RECT 15.040 28.490 15.320 29.235 ;
      RECT 3.540 27.485 3.820 29.270 ;
      RECT 8.600 27.485 8.880 29.270 ;
      RECT 13.200 28.175 13.480 29.270 ;
      RECT 12.280 28.865 12.560 29.730 ;
      RECT 7.680 29.410 7.960 29.925 ;
      RECT 11.820 28.490 12.100 29.925 ;
      RECT 1.200 23.120 9.505 23.380 ;
      RECT 1.200 23.380 1.800 33.210 ;
    LAYER met3 ;
      RECT 23.970 9.080 24.570 9.680 ;
      RECT 25.830 0.000 45.510 9.540 ;
      RECT 25.230 9.540 45.510 10.140 ;
      RECT 25.830 10.140 45.510 19.680 ;
      RECT 18.450 24.380 18.950 24.880 ;
      RECT 16.650 25.300 17.150 25.800 ;
      RECT 17.550 25.760 18.050 26.260 ;
      RECT 3.480 27.500 8.940 27.840 ;
      RECT 15.440 27.500 18.000 27.840 ;
      RECT 7.160 28.880 17.100 29.220 ;
      RECT 7.620 29.570 18.900 29.910 ;
    LAYER met4 ;
      RECT 25.970 0.140 45.370 9.080 ;
      RECT 23.970 9.080 45.370 9.680 ;
      RECT 25.970 9.680 45.370 19.540 ;
      RECT 17.600 25.810 18.000 27.870 ;
      RECT 16.700 25.350 17.100 29.250 ;
      RECT 18.500 24.430 18.900 29.940 ;
  END
END bootstrap

END LIBRARY
