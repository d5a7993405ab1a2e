VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO topswitch
  CLASS BLOCK ;
  FOREIGN topswitch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 43.920 BY 27.510 ;
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.940 22.450 13.540 22.790 ;
    END
  END ON
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.625 8.890 17.225 9.150 ;
    END
  END TOP
  PIN VCM
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.395 8.430 16.585 8.690 ;
    END
  END VCM
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 27.070 2.300 27.470 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 21.070 2.300 21.470 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 6.770 11.325 6.940 12.075 ;
      RECT 7.410 11.325 7.580 12.075 ;
      RECT 8.050 11.325 8.220 12.075 ;
      RECT 12.000 11.325 12.170 12.075 ;
      RECT 12.640 11.325 12.810 12.075 ;
      RECT 19.790 11.325 19.960 12.075 ;
      RECT 21.080 11.325 21.250 12.075 ;
      RECT 3.170 11.315 3.340 13.085 ;
      RECT 3.960 11.315 4.130 13.085 ;
      RECT 10.470 11.315 10.640 13.085 ;
      RECT 11.110 11.315 11.280 13.085 ;
      RECT 13.530 11.315 13.700 13.085 ;
      RECT 14.170 11.315 14.340 13.085 ;
      RECT 3.565 13.380 3.735 13.730 ;
      RECT 15.060 11.300 15.230 14.430 ;
      RECT 15.700 11.300 15.870 14.430 ;
      RECT 16.340 11.300 16.510 14.430 ;
      RECT 16.980 11.300 17.150 14.430 ;
      RECT 2.300 10.390 5.000 10.800 ;
      RECT 2.300 10.800 2.710 14.190 ;
      RECT 4.590 10.800 5.000 14.190 ;
      RECT 2.300 14.190 5.000 14.600 ;
      RECT 8.940 11.295 9.110 15.105 ;
      RECT 9.580 11.295 9.750 15.105 ;
      RECT 21.970 11.295 22.140 15.105 ;
      RECT 22.760 11.295 22.930 15.105 ;
      RECT 7.090 15.380 7.260 15.730 ;
      RECT 7.730 15.380 7.900 15.730 ;
      RECT 9.260 15.380 9.430 15.730 ;
      RECT 10.790 15.380 10.960 15.730 ;
      RECT 12.320 15.380 12.490 15.730 ;
      RECT 13.850 15.380 14.020 15.730 ;
      RECT 15.380 15.380 15.550 15.730 ;
      RECT 16.020 15.380 16.190 15.730 ;
      RECT 16.660 15.380 16.830 15.730 ;
      RECT 20.435 15.380 20.605 15.730 ;
      RECT 22.365 15.380 22.535 15.730 ;
      RECT 5.900 10.390 18.020 10.800 ;
      RECT 5.900 10.800 6.310 16.190 ;
      RECT 17.610 10.800 18.020 16.190 ;
      RECT 5.900 16.190 18.020 16.600 ;
      RECT 18.920 10.390 23.800 10.800 ;
      RECT 18.920 10.800 19.330 16.190 ;
      RECT 23.390 10.800 23.800 16.190 ;
      RECT 18.920 16.190 23.800 16.600 ;
      RECT 2.300 21.200 16.100 21.490 ;
      RECT 2.675 21.490 2.845 22.165 ;
      RECT 4.515 21.490 4.685 22.165 ;
      RECT 6.355 21.490 6.525 22.165 ;
      RECT 8.195 21.490 8.365 22.165 ;
      RECT 10.955 21.490 11.125 22.165 ;
      RECT 12.795 21.490 12.965 22.165 ;
      RECT 14.635 21.490 14.805 22.165 ;
      RECT 5.435 21.835 5.605 23.040 ;
      RECT 9.115 21.835 9.285 23.040 ;
      RECT 10.035 21.835 10.205 23.040 ;
      RECT 13.715 21.835 13.885 23.040 ;
      RECT 3.135 22.745 3.305 23.075 ;
      RECT 4.055 22.745 4.225 23.075 ;
      RECT 15.095 22.745 15.265 23.075 ;
      RECT 5.895 23.205 6.065 23.535 ;
      RECT 8.655 23.205 8.825 23.535 ;
      RECT 10.495 23.205 10.665 23.535 ;
      RECT 13.255 23.205 13.425 23.535 ;
      RECT 6.815 23.665 6.985 23.995 ;
      RECT 7.735 23.665 7.905 23.995 ;
      RECT 11.415 23.665 11.585 23.995 ;
      RECT 12.335 23.665 12.505 23.995 ;
      RECT 3.595 21.835 3.765 26.795 ;
      RECT 7.275 21.835 7.445 26.795 ;
      RECT 11.875 21.835 12.045 26.795 ;
      RECT 15.555 21.835 15.725 26.795 ;
      RECT 2.675 25.785 2.845 27.050 ;
      RECT 4.515 25.785 4.685 27.050 ;
      RECT 5.435 25.785 5.605 27.050 ;
      RECT 9.115 25.785 9.285 27.050 ;
      RECT 10.035 25.785 10.205 27.050 ;
      RECT 13.715 25.785 13.885 27.050 ;
      RECT 14.635 25.785 14.805 27.050 ;
      RECT 2.300 27.050 16.100 27.340 ;
    LAYER met1 ;
      RECT 6.725 7.480 6.985 12.025 ;
      RECT 7.365 9.780 7.625 12.025 ;
      RECT 8.005 6.100 8.265 12.025 ;
      RECT 11.955 7.480 12.215 12.025 ;
      RECT 12.595 8.400 12.855 12.025 ;
      RECT 19.745 7.940 20.005 12.025 ;
      RECT 21.035 7.020 21.295 12.025 ;
      RECT 3.125 7.940 3.385 13.065 ;
      RECT 3.915 6.560 4.175 13.065 ;
      RECT 10.425 8.400 10.685 13.065 ;
      RECT 11.065 7.480 11.325 13.065 ;
      RECT 13.485 7.480 13.745 13.065 ;
      RECT 14.125 6.560 14.385 13.065 ;
      RECT 15.015 8.400 15.275 14.450 ;
      RECT 15.655 8.860 15.915 14.450 ;
      RECT 16.295 8.400 16.555 14.450 ;
      RECT 16.935 8.860 17.195 14.450 ;
      RECT 8.895 6.100 9.155 15.145 ;
      RECT 9.535 9.320 9.795 15.145 ;
      RECT 21.925 7.020 22.185 15.145 ;
      RECT 22.715 9.320 22.975 15.145 ;
      RECT 5.975 9.780 6.235 10.390 ;
      RECT 5.900 10.390 6.310 16.600 ;
      RECT 5.975 16.600 6.235 17.210 ;
      RECT 2.375 7.940 2.635 10.390 ;
      RECT 2.300 10.390 2.710 14.600 ;
      RECT 2.375 14.600 2.635 17.670 ;
      RECT 9.215 15.410 9.475 17.670 ;
      RECT 10.745 15.410 11.005 18.130 ;
      RECT 14.570 9.320 14.830 18.130 ;
      RECT 15.335 15.410 15.595 18.130 ;
      RECT 15.975 15.410 16.235 18.130 ;
      RECT 16.615 15.410 16.875 18.130 ;
      RECT 20.390 15.410 20.650 18.130 ;
      RECT 18.995 7.020 19.255 10.390 ;
      RECT 18.920 10.390 19.330 16.600 ;
      RECT 18.995 16.600 19.255 18.590 ;
      RECT 7.685 15.410 7.945 19.050 ;
      RECT 13.040 6.560 13.300 19.510 ;
      RECT 22.320 15.410 22.580 19.510 ;
      RECT 3.520 13.410 3.780 19.970 ;
      RECT 12.275 15.410 12.535 19.970 ;
      RECT 13.805 15.410 14.065 19.970 ;
      RECT 7.045 15.410 7.305 20.430 ;
      RECT 0.400 16.850 0.800 21.030 ;
      RECT 0.000 21.030 16.100 21.070 ;
      RECT 2.300 21.070 16.100 21.470 ;
      RECT 0.000 21.470 16.100 21.510 ;
      RECT 4.010 22.750 4.270 22.795 ;
      RECT 3.075 22.795 4.285 23.025 ;
      RECT 4.010 23.025 4.270 23.070 ;
      RECT 7.230 22.750 7.490 22.795 ;
      RECT 5.375 22.795 9.345 23.025 ;
      RECT 7.230 23.025 7.490 23.070 ;
      RECT 11.830 22.750 12.090 22.795 ;
      RECT 9.975 22.795 13.945 23.025 ;
      RECT 11.830 23.025 12.090 23.070 ;
      RECT 15.050 22.750 15.310 22.795 ;
      RECT 15.035 22.795 15.325 23.025 ;
      RECT 15.050 23.025 15.310 23.070 ;
      RECT 15.510 22.750 15.770 22.795 ;
      RECT 15.495 22.795 15.785 23.025 ;
      RECT 15.510 23.025 15.770 23.070 ;
      RECT 3.550 23.210 3.810 23.255 ;
      RECT 3.535 23.255 3.825 23.485 ;
      RECT 3.550 23.485 3.810 23.530 ;
      RECT 8.610 23.210 8.870 23.255 ;
      RECT 5.835 23.255 8.885 23.485 ;
      RECT 8.610 23.485 8.870 23.530 ;
      RECT 13.210 23.210 13.470 23.255 ;
      RECT 10.435 23.255 13.485 23.485 ;
      RECT 13.210 23.485 13.470 23.530 ;
      RECT 7.690 23.670 7.950 23.715 ;
      RECT 6.755 23.715 7.965 23.945 ;
      RECT 7.690 23.945 7.950 23.990 ;
      RECT 12.290 23.670 12.550 23.715 ;
      RECT 11.355 23.715 12.565 23.945 ;
      RECT 12.290 23.945 12.550 23.990 ;
      RECT 0.000 27.030 16.100 27.070 ;
      RECT 2.300 27.070 16.100 27.470 ;
      RECT 0.000 27.470 16.100 27.510 ;
    LAYER met2 ;
      RECT 7.975 6.130 9.185 6.390 ;
      RECT 3.885 6.590 14.415 6.850 ;
      RECT 26.895 6.995 27.265 7.050 ;
      RECT 18.965 7.050 27.265 7.310 ;
      RECT 26.895 7.310 27.265 7.365 ;
      RECT 28.155 7.455 28.525 7.510 ;
      RECT 6.695 7.510 28.525 7.770 ;
      RECT 28.155 7.770 28.525 7.825 ;
      RECT 2.345 7.970 20.035 8.230 ;
      RECT 9.505 9.350 23.005 9.610 ;
      RECT 5.945 9.810 7.655 10.070 ;
      RECT 0.400 16.910 0.800 16.920 ;
      RECT 0.400 16.920 6.265 17.180 ;
      RECT 0.400 17.180 0.800 17.190 ;
      RECT 10.715 17.840 20.680 18.100 ;
      RECT 18.965 18.300 19.285 18.560 ;
      RECT 18.500 18.750 18.900 18.760 ;
      RECT 7.655 18.760 18.900 19.020 ;
      RECT 18.500 19.020 18.900 19.030 ;
      RECT 13.010 19.220 22.610 19.480 ;
      RECT 16.700 19.670 17.100 19.680 ;
      RECT 3.490 19.680 17.100 19.940 ;
      RECT 16.700 19.940 17.100 19.950 ;
      RECT 17.600 20.130 18.000 20.140 ;
      RECT 7.015 20.140 18.000 20.400 ;
      RECT 17.600 20.400 18.000 20.410 ;
      RECT 4.000 22.435 4.280 23.070 ;
      RECT 15.500 21.745 15.780 23.070 ;
      RECT 7.220 22.750 7.500 23.495 ;
      RECT 15.040 22.750 15.320 23.495 ;
      RECT 3.540 21.745 3.820 23.530 ;
      RECT 8.600 21.745 8.880 23.530 ;
      RECT 13.200 22.435 13.480 23.530 ;
      RECT 12.280 23.125 12.560 23.990 ;
      RECT 7.680 23.670 7.960 24.185 ;
      RECT 11.820 22.750 12.100 24.185 ;
      RECT 1.200 17.380 9.505 17.640 ;
      RECT 1.200 17.640 1.800 27.470 ;
    LAYER met3 ;
      RECT 26.780 6.880 27.380 7.480 ;
      RECT 28.640 0.000 43.920 7.340 ;
      RECT 28.040 7.340 43.920 7.940 ;
      RECT 28.640 7.940 43.920 15.280 ;
      RECT 18.450 18.640 18.950 19.140 ;
      RECT 16.650 19.560 17.150 20.060 ;
      RECT 17.550 20.020 18.050 20.520 ;
      RECT 3.480 21.760 8.940 22.100 ;
      RECT 15.440 21.760 18.000 22.100 ;
      RECT 7.160 23.140 17.100 23.480 ;
      RECT 7.620 23.830 18.900 24.170 ;
    LAYER met4 ;
      RECT 28.780 0.140 43.780 6.880 ;
      RECT 26.780 6.880 43.780 7.480 ;
      RECT 28.780 7.480 43.780 15.140 ;
      RECT 17.600 20.070 18.000 22.130 ;
      RECT 16.700 19.610 17.100 23.510 ;
      RECT 18.500 18.690 18.900 24.200 ;
  END
END topswitch

END LIBRARY
