VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gate_row
  CLASS BLOCK ;
  FOREIGN gate_row 0 0 ;
  ORIGIN 0 0 ;
  SIZE 70.380 BY 6.480 ;
  PIN g0_inv_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.020 0.730 3.420 1.070 ;
    END
  END g0_inv_A
  PIN g0_inv_Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.480 1.420 3.880 1.760 ;
    END
  END g0_inv_Y
  PIN g1_nand2_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.860 0.730 5.260 1.070 ;
    END
  END g1_nand2_A
  PIN g1_nand2_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.780 2.110 6.180 2.450 ;
    END
  END g1_nand2_B
  PIN g1_nand2_Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.320 1.420 5.720 1.760 ;
    END
  END g1_nand2_Y
  PIN g2_nor2_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.620 0.730 8.020 1.070 ;
    END
  END g2_nor2_A
  PIN g2_nor2_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.540 1.420 8.940 1.760 ;
    END
  END g2_nor2_B
  PIN g2_nor2_Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.000 0.730 9.400 1.070 ;
    END
  END g2_nor2_Y
  PIN g3_tgate_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.760 0.730 12.160 1.070 ;
    END
  END g3_tgate_A
  PIN g3_tgate_EN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.380 0.730 10.780 1.070 ;
    END
  END g3_tgate_EN
  PIN g3_tgate_ENB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.300 2.110 11.700 2.450 ;
    END
  END g3_tgate_ENB
  PIN g3_tgate_Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 1.420 11.240 1.760 ;
    END
  END g3_tgate_Y
  PIN g4_dffr_CK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.420 0.730 21.820 1.070 ;
    END
  END g4_dffr_CK
  PIN g4_dffr_D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.520 0.730 14.920 1.070 ;
    END
  END g4_dffr_D
  PIN g4_dffr_Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 30.160 0.730 30.560 1.070 ;
    END
  END g4_dffr_Q
  PIN g4_dffr_RN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.380 0.730 33.780 1.070 ;
    END
  END g4_dffr_RN
  PIN g5_dffs_CK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 44.420 0.730 44.820 1.070 ;
    END
  END g5_dffs_CK
  PIN g5_dffs_D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.600 0.730 37.000 1.070 ;
    END
  END g5_dffs_D
  PIN g5_dffs_Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 53.160 0.730 53.560 1.070 ;
    END
  END g5_dffs_Q
  PIN g5_dffs_SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 56.380 0.730 56.780 1.070 ;
    END
  END g5_dffs_SN
  PIN g6_delay_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.680 0.730 59.080 1.070 ;
    END
  END g6_delay_A
  PIN g6_delay_Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 65.120 0.730 65.520 1.070 ;
    END
  END g6_delay_Y
  PIN g7_inv_x4_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.340 0.730 68.740 1.070 ;
    END
  END g7_inv_x4_A
  PIN g7_inv_x4_Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.800 1.420 69.200 1.760 ;
    END
  END g7_inv_x4_Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.040 2.300 6.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.040 2.300 0.440 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.300 0.170 70.380 0.460 ;
      RECT 36.255 2.635 36.425 2.965 ;
      RECT 2.300 6.020 70.380 6.310 ;
      RECT 40.395 0.460 40.565 1.135 ;
      RECT 42.235 0.460 42.405 1.135 ;
      RECT 44.995 0.460 45.165 1.135 ;
      RECT 52.355 0.460 52.525 1.135 ;
      RECT 55.115 0.460 55.285 1.135 ;
      RECT 56.955 0.460 57.125 1.135 ;
      RECT 66.155 0.460 66.325 1.135 ;
      RECT 67.995 0.460 68.165 1.135 ;
      RECT 69.835 0.460 70.005 1.135 ;
      RECT 59.715 0.460 59.885 1.095 ;
      RECT 40.395 4.755 40.565 6.020 ;
      RECT 43.155 4.755 43.325 6.020 ;
      RECT 44.995 4.755 45.165 6.020 ;
      RECT 52.355 4.755 52.525 6.020 ;
      RECT 53.275 4.755 53.445 6.020 ;
      RECT 55.115 4.755 55.285 6.020 ;
      RECT 56.955 4.755 57.125 6.020 ;
      RECT 59.715 5.005 59.885 6.020 ;
      RECT 64.315 5.005 64.485 6.020 ;
      RECT 66.155 4.755 66.325 6.020 ;
      RECT 67.995 4.755 68.165 6.020 ;
      RECT 69.835 4.755 70.005 6.020 ;
      RECT 64.315 0.460 64.485 1.095 ;
      RECT 45.455 1.715 45.625 2.045 ;
      RECT 48.215 1.715 48.385 2.045 ;
      RECT 49.135 1.715 49.305 2.045 ;
      RECT 51.895 1.715 52.065 2.045 ;
      RECT 60.635 1.715 60.805 2.045 ;
      RECT 63.395 1.715 63.565 2.045 ;
      RECT 66.615 1.715 66.785 2.045 ;
      RECT 67.535 1.715 67.705 2.045 ;
      RECT 68.455 1.715 68.625 2.045 ;
      RECT 69.375 1.715 69.545 2.045 ;
      RECT 36.715 0.805 36.885 2.470 ;
      RECT 48.675 0.805 48.845 2.470 ;
      RECT 42.695 2.175 42.865 2.505 ;
      RECT 44.535 2.175 44.705 2.505 ;
      RECT 54.655 2.175 54.825 2.505 ;
      RECT 58.795 2.175 58.965 2.505 ;
      RECT 64.775 2.175 64.945 2.505 ;
      RECT 53.275 0.805 53.445 2.010 ;
      RECT 37.175 2.635 37.345 2.965 ;
      RECT 47.295 2.635 47.465 2.965 ;
      RECT 50.055 2.635 50.225 2.965 ;
      RECT 53.735 2.635 53.905 2.965 ;
      RECT 56.495 2.635 56.665 2.965 ;
      RECT 41.775 3.095 41.945 3.425 ;
      RECT 43.155 0.805 43.325 3.850 ;
      RECT 46.835 0.805 47.005 3.850 ;
      RECT 39.935 3.555 40.105 3.885 ;
      RECT 57.875 0.765 58.045 5.675 ;
      RECT 61.555 0.765 61.725 5.675 ;
      RECT 62.475 0.765 62.645 5.675 ;
      RECT 36.715 3.130 36.885 5.765 ;
      RECT 37.635 0.805 37.805 5.765 ;
      RECT 38.555 2.210 38.725 5.765 ;
      RECT 39.475 0.805 39.645 5.765 ;
      RECT 41.315 0.805 41.485 5.765 ;
      RECT 44.075 0.805 44.245 5.765 ;
      RECT 45.915 0.805 46.085 5.765 ;
      RECT 47.755 0.805 47.925 5.765 ;
      RECT 48.675 3.590 48.845 5.765 ;
      RECT 49.595 0.805 49.765 5.765 ;
      RECT 50.515 2.210 50.685 5.765 ;
      RECT 51.435 0.805 51.605 5.765 ;
      RECT 54.195 1.750 54.365 5.765 ;
      RECT 56.035 0.805 56.205 5.765 ;
      RECT 65.235 0.805 65.405 5.765 ;
      RECT 67.075 0.805 67.245 5.765 ;
      RECT 68.915 0.805 69.085 5.765 ;
      RECT 38.095 1.715 38.265 2.045 ;
      RECT 6.355 0.460 6.525 1.135 ;
      RECT 2.675 4.755 2.845 6.020 ;
      RECT 4.515 4.755 4.685 6.020 ;
      RECT 6.355 4.755 6.525 6.020 ;
      RECT 7.275 4.755 7.445 6.020 ;
      RECT 18.315 4.755 18.485 6.020 ;
      RECT 20.155 4.755 20.325 6.020 ;
      RECT 21.995 4.755 22.165 6.020 ;
      RECT 29.355 4.755 29.525 6.020 ;
      RECT 30.275 4.755 30.445 6.020 ;
      RECT 33.955 4.755 34.125 6.020 ;
      RECT 8.195 0.460 8.365 1.135 ;
      RECT 18.315 0.460 18.485 1.135 ;
      RECT 21.995 0.460 22.165 1.135 ;
      RECT 29.355 0.460 29.525 1.135 ;
      RECT 31.195 0.460 31.365 1.135 ;
      RECT 33.955 0.460 34.125 1.135 ;
      RECT 2.675 0.460 2.845 1.135 ;
      RECT 22.455 1.715 22.625 2.045 ;
      RECT 25.215 1.715 25.385 2.045 ;
      RECT 26.135 1.715 26.305 2.045 ;
      RECT 12.795 0.805 12.965 3.390 ;
      RECT 34.875 0.805 35.045 3.390 ;
      RECT 18.775 3.095 18.945 3.425 ;
      RECT 33.495 3.095 33.665 3.425 ;
      RECT 14.635 0.805 14.805 2.470 ;
      RECT 20.155 0.805 20.325 3.850 ;
      RECT 23.835 0.805 24.005 3.850 ;
      RECT 25.675 0.805 25.845 2.470 ;
      RECT 28.895 1.715 29.065 2.045 ;
      RECT 17.855 3.555 18.025 3.885 ;
      RECT 35.335 1.715 35.505 2.045 ;
      RECT 4.975 2.175 5.145 2.505 ;
      RECT 7.735 2.175 7.905 2.505 ;
      RECT 8.655 2.175 8.825 2.505 ;
      RECT 3.595 0.805 3.765 5.765 ;
      RECT 5.435 1.750 5.605 5.765 ;
      RECT 9.115 0.805 9.285 5.765 ;
      RECT 10.955 0.805 11.125 5.765 ;
      RECT 11.875 1.750 12.045 5.765 ;
      RECT 13.715 0.805 13.885 5.765 ;
      RECT 14.635 3.130 14.805 5.765 ;
      RECT 15.555 0.805 15.725 5.765 ;
      RECT 16.475 2.210 16.645 5.765 ;
      RECT 17.395 0.805 17.565 5.765 ;
      RECT 19.235 3.590 19.405 5.765 ;
      RECT 21.075 0.805 21.245 5.765 ;
      RECT 22.915 0.805 23.085 5.765 ;
      RECT 24.755 0.805 24.925 5.765 ;
      RECT 25.675 3.590 25.845 5.765 ;
      RECT 26.595 0.805 26.765 5.765 ;
      RECT 27.515 2.210 27.685 5.765 ;
      RECT 28.435 0.805 28.605 5.765 ;
      RECT 32.115 0.805 32.285 5.765 ;
      RECT 33.035 0.805 33.205 5.765 ;
      RECT 35.795 0.805 35.965 5.765 ;
      RECT 10.495 2.175 10.665 2.505 ;
      RECT 11.415 2.175 11.585 2.505 ;
      RECT 19.695 2.175 19.865 2.505 ;
      RECT 21.535 2.175 21.705 2.505 ;
      RECT 31.655 2.175 31.825 2.505 ;
      RECT 7.275 0.805 7.445 2.010 ;
      RECT 10.035 0.805 10.205 2.010 ;
      RECT 30.275 0.805 30.445 2.010 ;
      RECT 4.515 0.805 4.685 2.010 ;
      RECT 3.135 1.715 3.305 2.045 ;
      RECT 14.175 2.635 14.345 2.965 ;
      RECT 15.095 2.635 15.265 2.965 ;
      RECT 24.295 2.635 24.465 2.965 ;
      RECT 27.055 2.635 27.225 2.965 ;
      RECT 30.735 2.635 30.905 2.965 ;
      RECT 5.895 1.715 6.065 2.045 ;
      RECT 13.255 1.715 13.425 2.045 ;
      RECT 16.015 1.715 16.185 2.045 ;
    LAYER met1 ;
      RECT 0.000 0.000 70.380 0.040 ;
      RECT 2.300 0.040 70.380 0.440 ;
      RECT 0.000 0.440 70.380 0.480 ;
      RECT 13.195 1.765 26.365 1.995 ;
      RECT 26.535 1.765 28.665 1.995 ;
      RECT 35.275 1.765 49.365 1.995 ;
      RECT 49.535 1.765 51.665 1.995 ;
      RECT 57.815 1.765 60.865 1.995 ;
      RECT 61.495 1.765 63.625 1.995 ;
      RECT 3.090 1.720 3.350 1.765 ;
      RECT 3.075 1.765 3.365 1.995 ;
      RECT 3.090 1.995 3.350 2.040 ;
      RECT 3.550 1.720 3.810 1.765 ;
      RECT 3.535 1.765 3.825 1.995 ;
      RECT 3.550 1.995 3.810 2.040 ;
      RECT 5.390 1.720 5.650 1.765 ;
      RECT 4.455 1.765 5.665 1.995 ;
      RECT 5.390 1.995 5.650 2.040 ;
      RECT 5.850 1.720 6.110 1.765 ;
      RECT 5.835 1.765 6.125 1.995 ;
      RECT 5.850 1.995 6.110 2.040 ;
      RECT 9.070 1.720 9.330 1.765 ;
      RECT 7.215 1.765 9.345 1.995 ;
      RECT 9.070 1.995 9.330 2.040 ;
      RECT 11.830 1.720 12.090 1.765 ;
      RECT 9.975 1.765 12.105 1.995 ;
      RECT 11.830 1.995 12.090 2.040 ;
      RECT 30.230 1.720 30.490 1.765 ;
      RECT 28.835 1.765 32.345 1.995 ;
      RECT 30.230 1.995 30.490 2.040 ;
      RECT 53.230 1.720 53.490 1.765 ;
      RECT 51.835 1.765 54.425 1.995 ;
      RECT 53.230 1.995 53.490 2.040 ;
      RECT 65.190 1.720 65.450 1.765 ;
      RECT 65.175 1.765 65.465 1.995 ;
      RECT 65.190 1.995 65.450 2.040 ;
      RECT 68.410 1.720 68.670 1.765 ;
      RECT 66.555 1.765 69.605 1.995 ;
      RECT 68.410 1.995 68.670 2.040 ;
      RECT 13.655 2.225 19.925 2.455 ;
      RECT 24.695 2.225 31.885 2.455 ;
      RECT 35.735 2.225 42.925 2.455 ;
      RECT 47.695 2.225 54.885 2.455 ;
      RECT 62.415 2.225 65.005 2.455 ;
      RECT 4.930 2.180 5.190 2.225 ;
      RECT 4.915 2.225 5.205 2.455 ;
      RECT 4.930 2.455 5.190 2.500 ;
      RECT 7.690 2.180 7.950 2.225 ;
      RECT 7.675 2.225 7.965 2.455 ;
      RECT 7.690 2.455 7.950 2.500 ;
      RECT 8.610 2.180 8.870 2.225 ;
      RECT 8.595 2.225 8.885 2.455 ;
      RECT 8.610 2.455 8.870 2.500 ;
      RECT 10.450 2.180 10.710 2.225 ;
      RECT 10.435 2.225 10.725 2.455 ;
      RECT 10.450 2.455 10.710 2.500 ;
      RECT 10.910 2.180 11.170 2.225 ;
      RECT 10.895 2.225 11.185 2.455 ;
      RECT 10.910 2.455 11.170 2.500 ;
      RECT 11.370 2.180 11.630 2.225 ;
      RECT 11.355 2.225 11.645 2.455 ;
      RECT 11.370 2.455 11.630 2.500 ;
      RECT 21.490 2.180 21.750 2.225 ;
      RECT 21.475 2.225 21.765 2.455 ;
      RECT 21.490 2.455 21.750 2.500 ;
      RECT 44.490 2.180 44.750 2.225 ;
      RECT 44.475 2.225 44.765 2.455 ;
      RECT 44.490 2.455 44.750 2.500 ;
      RECT 58.750 2.180 59.010 2.225 ;
      RECT 58.735 2.225 59.025 2.455 ;
      RECT 58.750 2.455 59.010 2.500 ;
      RECT 68.870 2.180 69.130 2.225 ;
      RECT 67.015 2.225 69.145 2.455 ;
      RECT 68.870 2.455 69.130 2.500 ;
      RECT 14.115 2.685 27.285 2.915 ;
      RECT 30.675 2.685 33.265 2.915 ;
      RECT 36.195 2.685 50.285 2.915 ;
      RECT 56.450 2.640 56.710 2.685 ;
      RECT 53.675 2.685 56.725 2.915 ;
      RECT 56.450 2.915 56.710 2.960 ;
      RECT 15.495 3.145 17.625 3.375 ;
      RECT 37.575 3.145 39.705 3.375 ;
      RECT 41.715 3.145 56.265 3.375 ;
      RECT 14.590 3.100 14.850 3.145 ;
      RECT 12.735 3.145 14.865 3.375 ;
      RECT 14.590 3.375 14.850 3.420 ;
      RECT 33.450 3.100 33.710 3.145 ;
      RECT 18.715 3.145 33.725 3.375 ;
      RECT 33.450 3.375 33.710 3.420 ;
      RECT 36.670 3.100 36.930 3.145 ;
      RECT 34.815 3.145 36.945 3.375 ;
      RECT 36.670 3.375 36.930 3.420 ;
      RECT 17.795 3.605 25.905 3.835 ;
      RECT 39.875 3.605 48.905 3.835 ;
      RECT 0.000 6.000 70.380 6.040 ;
      RECT 2.300 6.040 70.380 6.440 ;
      RECT 0.000 6.440 70.380 6.480 ;
    LAYER met2 ;
      RECT 3.080 0.715 3.360 2.040 ;
      RECT 3.540 1.405 3.820 2.040 ;
      RECT 5.380 1.405 5.660 2.040 ;
      RECT 9.060 0.715 9.340 2.040 ;
      RECT 11.820 0.715 12.100 2.040 ;
      RECT 30.220 0.715 30.500 2.040 ;
      RECT 53.220 0.715 53.500 2.040 ;
      RECT 65.180 0.715 65.460 2.040 ;
      RECT 68.400 0.715 68.680 2.040 ;
      RECT 5.840 1.720 6.120 2.465 ;
      RECT 4.920 0.715 5.200 2.500 ;
      RECT 7.680 0.715 7.960 2.500 ;
      RECT 8.600 1.405 8.880 2.500 ;
      RECT 10.440 0.715 10.720 2.500 ;
      RECT 10.900 1.405 11.180 2.500 ;
      RECT 11.360 2.095 11.640 2.500 ;
      RECT 21.480 0.715 21.760 2.500 ;
      RECT 44.480 0.715 44.760 2.500 ;
      RECT 58.740 0.715 59.020 2.500 ;
      RECT 68.860 1.405 69.140 2.500 ;
      RECT 56.440 0.715 56.720 2.960 ;
      RECT 14.580 0.715 14.860 3.420 ;
      RECT 33.440 0.715 33.720 3.420 ;
      RECT 36.660 0.715 36.940 3.420 ;
    LAYER met3 ;
      RECT 2.845 0.730 3.020 1.070 ;
      RECT 3.420 0.730 3.595 1.070 ;
      RECT 4.685 0.730 4.860 1.070 ;
      RECT 5.260 0.730 5.435 1.070 ;
      RECT 7.445 0.730 7.620 1.070 ;
      RECT 8.020 0.730 8.195 1.070 ;
      RECT 8.825 0.730 9.000 1.070 ;
      RECT 9.400 0.730 9.575 1.070 ;
      RECT 10.205 0.730 10.380 1.070 ;
      RECT 10.780 0.730 10.955 1.070 ;
      RECT 11.585 0.730 11.760 1.070 ;
      RECT 12.160 0.730 12.335 1.070 ;
      RECT 14.345 0.730 14.520 1.070 ;
      RECT 14.920 0.730 15.095 1.070 ;
      RECT 21.245 0.730 21.420 1.070 ;
      RECT 21.820 0.730 21.995 1.070 ;
      RECT 29.985 0.730 30.160 1.070 ;
      RECT 30.560 0.730 30.735 1.070 ;
      RECT 33.205 0.730 33.380 1.070 ;
      RECT 33.780 0.730 33.955 1.070 ;
      RECT 36.425 0.730 36.600 1.070 ;
      RECT 37.000 0.730 37.175 1.070 ;
      RECT 44.245 0.730 44.420 1.070 ;
      RECT 44.820 0.730 44.995 1.070 ;
      RECT 52.985 0.730 53.160 1.070 ;
      RECT 53.560 0.730 53.735 1.070 ;
      RECT 56.205 0.730 56.380 1.070 ;
      RECT 56.780 0.730 56.955 1.070 ;
      RECT 58.505 0.730 58.680 1.070 ;
      RECT 59.080 0.730 59.255 1.070 ;
      RECT 64.945 0.730 65.120 1.070 ;
      RECT 65.520 0.730 65.695 1.070 ;
      RECT 68.165 0.730 68.340 1.070 ;
      RECT 68.740 0.730 68.915 1.070 ;
      RECT 3.305 1.420 3.480 1.760 ;
      RECT 3.880 1.420 4.055 1.760 ;
      RECT 5.145 1.420 5.320 1.760 ;
      RECT 5.720 1.420 5.895 1.760 ;
      RECT 8.365 1.420 8.540 1.760 ;
      RECT 8.940 1.420 9.115 1.760 ;
      RECT 10.665 1.420 10.840 1.760 ;
      RECT 11.240 1.420 11.415 1.760 ;
      RECT 68.625 1.420 68.800 1.760 ;
      RECT 69.200 1.420 69.375 1.760 ;
      RECT 5.605 2.110 5.780 2.450 ;
      RECT 6.180 2.110 6.355 2.450 ;
      RECT 11.125 2.110 11.300 2.450 ;
      RECT 11.700 2.110 11.875 2.450 ;
  END
END gate_row

END LIBRARY
