VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO topswitch
  CLASS BLOCK ;
  FOREIGN topswitch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 56.440 BY 26.840 ;
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.370 23.790 14.935 24.050 ;
    END
  END ON
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.505 10.840 26.105 11.100 ;
    END
  END TOP
  PIN VCM
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.165 10.380 26.745 10.640 ;
    END
  END VCM
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.225 22.870 19.275 23.130 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 9.845 24.250 10.165 24.510 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 10.670 13.275 10.840 14.025 ;
      RECT 11.310 13.275 11.480 14.025 ;
      RECT 16.540 13.275 16.710 14.025 ;
      RECT 17.180 13.275 17.350 14.025 ;
      RECT 17.820 13.275 17.990 14.025 ;
      RECT 1.050 13.265 1.220 15.035 ;
      RECT 1.840 13.265 2.010 15.035 ;
      RECT 12.200 13.265 12.370 15.035 ;
      RECT 12.840 13.265 13.010 15.035 ;
      RECT 13.480 13.265 13.650 15.035 ;
      RECT 14.370 13.265 14.540 15.035 ;
      RECT 15.010 13.265 15.180 15.035 ;
      RECT 15.650 13.265 15.820 15.035 ;
      RECT 20.240 13.265 20.410 15.035 ;
      RECT 20.880 13.265 21.050 15.035 ;
      RECT 21.520 13.265 21.690 15.035 ;
      RECT 29.310 13.265 29.480 15.035 ;
      RECT 30.600 13.265 30.770 15.035 ;
      RECT 7.070 13.255 7.240 16.045 ;
      RECT 7.860 13.255 8.030 16.045 ;
      RECT 22.410 13.255 22.580 16.045 ;
      RECT 23.050 13.255 23.220 16.045 ;
      RECT 2.730 13.245 2.900 17.055 ;
      RECT 3.370 13.245 3.540 17.055 ;
      RECT 4.010 13.245 4.180 17.055 ;
      RECT 4.900 13.245 5.070 17.055 ;
      RECT 5.540 13.245 5.710 17.055 ;
      RECT 6.180 13.245 6.350 17.055 ;
      RECT 18.710 13.245 18.880 17.055 ;
      RECT 19.350 13.245 19.520 17.055 ;
      RECT 23.940 13.245 24.110 17.055 ;
      RECT 24.580 13.245 24.750 17.055 ;
      RECT 25.220 13.245 25.390 17.055 ;
      RECT 25.860 13.245 26.030 17.055 ;
      RECT 26.500 13.245 26.670 17.055 ;
      RECT 1.445 17.330 1.615 17.680 ;
      RECT 3.050 17.330 3.220 17.680 ;
      RECT 3.690 17.330 3.860 17.680 ;
      RECT 5.220 17.330 5.390 17.680 ;
      RECT 5.860 17.330 6.030 17.680 ;
      RECT 7.465 17.330 7.635 17.680 ;
      RECT 10.990 17.330 11.160 17.680 ;
      RECT 12.520 17.330 12.690 17.680 ;
      RECT 13.160 17.330 13.330 17.680 ;
      RECT 14.690 17.330 14.860 17.680 ;
      RECT 15.330 17.330 15.500 17.680 ;
      RECT 16.860 17.330 17.030 17.680 ;
      RECT 17.500 17.330 17.670 17.680 ;
      RECT 19.030 17.330 19.200 17.680 ;
      RECT 20.560 17.330 20.730 17.680 ;
      RECT 21.200 17.330 21.370 17.680 ;
      RECT 22.730 17.330 22.900 17.680 ;
      RECT 24.260 17.330 24.430 17.680 ;
      RECT 24.900 17.330 25.070 17.680 ;
      RECT 25.540 17.330 25.710 17.680 ;
      RECT 26.180 17.330 26.350 17.680 ;
      RECT 0.180 12.340 8.900 12.750 ;
      RECT 0.180 12.750 0.590 18.140 ;
      RECT 8.490 12.750 8.900 18.140 ;
      RECT 0.180 18.140 8.900 18.550 ;
      RECT 9.800 12.340 27.540 12.750 ;
      RECT 9.800 12.750 10.210 18.140 ;
      RECT 27.130 12.750 27.540 18.140 ;
      RECT 9.800 18.140 27.540 18.550 ;
      RECT 31.490 13.205 31.660 21.095 ;
      RECT 32.780 13.205 32.950 21.095 ;
      RECT 29.955 21.330 30.125 21.680 ;
      RECT 32.135 21.330 32.305 21.680 ;
      RECT 28.440 12.340 33.820 12.750 ;
      RECT 28.440 12.750 28.850 22.140 ;
      RECT 33.410 12.750 33.820 22.140 ;
      RECT 28.440 22.140 33.820 22.550 ;
    LAYER met1 ;
      RECT 10.625 11.730 10.885 13.975 ;
      RECT 11.265 8.050 11.525 13.975 ;
      RECT 16.495 9.430 16.755 13.975 ;
      RECT 17.135 11.730 17.395 13.975 ;
      RECT 17.775 6.670 18.035 13.975 ;
      RECT 1.005 9.890 1.265 15.015 ;
      RECT 1.795 8.050 2.055 15.015 ;
      RECT 12.155 7.130 12.415 15.015 ;
      RECT 12.795 11.730 13.055 15.015 ;
      RECT 13.435 7.130 13.695 15.015 ;
      RECT 14.325 8.510 14.585 15.015 ;
      RECT 14.965 11.730 15.225 15.015 ;
      RECT 15.605 8.510 15.865 15.015 ;
      RECT 20.195 10.350 20.455 15.015 ;
      RECT 20.835 9.430 21.095 15.015 ;
      RECT 21.475 10.350 21.735 15.015 ;
      RECT 29.265 9.890 29.525 15.015 ;
      RECT 30.555 8.970 30.815 15.015 ;
      RECT 7.025 9.890 7.285 16.055 ;
      RECT 7.815 7.590 8.075 16.055 ;
      RECT 22.365 9.430 22.625 16.055 ;
      RECT 23.005 7.590 23.265 16.055 ;
      RECT 2.685 7.130 2.945 17.095 ;
      RECT 3.325 5.750 3.585 17.095 ;
      RECT 3.965 9.890 4.225 17.095 ;
      RECT 4.855 8.510 5.115 17.095 ;
      RECT 5.495 6.210 5.755 17.095 ;
      RECT 6.135 9.890 6.395 17.095 ;
      RECT 18.665 6.670 18.925 17.095 ;
      RECT 19.305 11.270 19.565 17.095 ;
      RECT 23.895 10.350 24.155 17.095 ;
      RECT 24.535 10.810 24.795 17.095 ;
      RECT 25.175 10.350 25.435 17.095 ;
      RECT 25.815 10.810 26.075 17.095 ;
      RECT 26.455 10.350 26.715 17.095 ;
      RECT 31.445 8.970 31.705 21.075 ;
      RECT 32.735 11.270 32.995 21.075 ;
      RECT 0.255 9.890 0.515 12.340 ;
      RECT 0.180 12.340 0.590 18.550 ;
      RECT 0.255 18.550 0.515 23.160 ;
      RECT 18.985 17.360 19.245 23.160 ;
      RECT 20.515 17.360 20.775 23.620 ;
      RECT 24.215 17.360 24.475 23.620 ;
      RECT 24.855 17.360 25.115 23.620 ;
      RECT 25.495 17.360 25.755 23.620 ;
      RECT 26.135 17.360 26.395 23.620 ;
      RECT 27.860 11.270 28.120 23.620 ;
      RECT 29.910 21.360 30.170 23.620 ;
      RECT 1.400 17.360 1.660 24.080 ;
      RECT 5.175 17.360 5.435 24.080 ;
      RECT 10.945 17.360 11.205 24.080 ;
      RECT 14.645 17.360 14.905 24.080 ;
      RECT 9.875 11.730 10.135 12.340 ;
      RECT 9.800 12.340 10.210 18.550 ;
      RECT 9.875 18.550 10.135 24.540 ;
      RECT 28.515 8.970 28.775 12.340 ;
      RECT 28.440 12.340 28.850 22.550 ;
      RECT 28.515 22.550 28.775 25.000 ;
      RECT 3.645 17.360 3.905 25.460 ;
      RECT 11.710 8.510 11.970 25.460 ;
      RECT 13.115 17.360 13.375 25.460 ;
      RECT 16.815 17.360 17.075 25.460 ;
      RECT 17.455 17.360 17.715 25.460 ;
      RECT 3.005 17.360 3.265 25.920 ;
      RECT 6.580 8.050 6.840 25.920 ;
      RECT 12.475 17.360 12.735 25.920 ;
      RECT 19.750 7.590 20.010 26.380 ;
      RECT 32.090 21.360 32.350 26.380 ;
      RECT 5.815 17.360 6.075 26.840 ;
      RECT 7.420 17.360 7.680 26.840 ;
      RECT 13.880 7.130 14.140 26.840 ;
      RECT 15.285 17.360 15.545 26.840 ;
      RECT 21.155 17.360 21.415 26.840 ;
      RECT 22.685 17.360 22.945 26.840 ;
    LAYER met2 ;
      RECT 3.295 5.780 3.615 6.040 ;
      RECT 5.465 6.240 5.785 6.500 ;
      RECT 17.745 6.700 18.955 6.960 ;
      RECT 2.655 7.160 14.170 7.420 ;
      RECT 7.785 7.620 23.295 7.880 ;
      RECT 1.765 8.080 11.555 8.340 ;
      RECT 4.825 8.540 15.895 8.800 ;
      RECT 35.515 8.945 35.885 9.000 ;
      RECT 28.485 9.000 35.885 9.260 ;
      RECT 35.515 9.260 35.885 9.315 ;
      RECT 36.775 9.405 37.145 9.460 ;
      RECT 16.465 9.460 37.145 9.720 ;
      RECT 36.775 9.720 37.145 9.775 ;
      RECT 0.225 9.920 29.555 10.180 ;
      RECT 19.275 11.300 33.025 11.560 ;
      RECT 9.845 11.760 17.425 12.020 ;
      RECT 20.485 23.330 30.200 23.590 ;
      RECT 28.485 24.710 28.805 24.970 ;
      RECT 3.615 25.170 17.745 25.430 ;
      RECT 2.975 25.630 12.765 25.890 ;
      RECT 19.720 26.090 32.380 26.350 ;
      RECT 5.785 26.550 22.975 26.810 ;
    LAYER met3 ;
      RECT 35.400 8.830 36.000 9.430 ;
      RECT 37.260 0.000 56.440 9.290 ;
      RECT 36.660 9.290 56.440 9.890 ;
      RECT 37.260 9.890 56.440 19.180 ;
    LAYER met4 ;
      RECT 37.400 0.140 56.300 8.830 ;
      RECT 35.400 8.830 56.300 9.430 ;
      RECT 37.400 9.430 56.300 19.040 ;
  END
END topswitch

END LIBRARY
