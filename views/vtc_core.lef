# vtc_core, written by pulden; edit the generator, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vtc_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 105.685 BY 87.165 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 43.840 57.445 87.230 57.745 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 45.565 53.365 46.405 67.205 ;
        RECT 45.560 67.205 79.480 68.045 ;
        RECT 78.635 53.365 79.475 67.205 ;
        RECT 45.560 52.525 79.480 53.365 ;
    END
  END VSS
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.165 58.045 71.765 58.345 ;
    END
  END VIN
  PIN SW_SMP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.420 65.225 72.020 65.525 ;
    END
  END SW_SMP
  PIN SW_BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.610 65.225 70.210 65.525 ;
    END
  END SW_BOT
  PIN SW_LS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 67.800 65.225 68.400 65.525 ;
    END
  END SW_LS
  PIN SW_DIO
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 65.990 65.225 66.590 65.525 ;
    END
  END SW_DIO
  PIN SW_RAMP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.230 65.225 73.830 65.525 ;
    END
  END SW_RAMP
  PIN SW_RAMPB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.660 65.225 82.260 65.525 ;
    END
  END SW_RAMPB
  PIN SW_CIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 75.040 65.225 75.640 65.525 ;
    END
  END SW_CIN
  PIN SW_CINB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 83.470 65.225 84.070 65.525 ;
    END
  END SW_CINB
  PIN SW_PRE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.850 65.225 77.450 65.525 ;
    END
  END SW_PRE
  PIN ENB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 85.280 65.225 85.880 65.525 ;
    END
  END ENB
  PIN PB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.825 69.625 40.485 69.925 ;
    END
  END PB
  PIN SREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.635 70.825 40.485 71.125 ;
    END
  END SREF
  PIN CMP_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 75.450 58.045 84.170 58.345 ;
    END
  END CMP_P
  PIN CMP_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.840 58.645 83.030 58.945 ;
    END
  END CMP_N
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.090 56.245 81.850 56.545 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 65.590 55.045 70.310 55.345 ;
    END
  END BOT
  PIN GATE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.840 58.045 68.500 58.345 ;
    END
  END GATE
  PIN DRAIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.590 55.645 83.660 55.945 ;
    END
  END DRAIN
  PIN PRE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.750 55.045 78.830 55.345 ;
    END
  END PRE
  OBS
    LAYER Metal1 ;
      RECT 45.505 16.675 45.965 16.975 ;
      RECT 89.015 16.695 89.475 16.995 ;
      RECT 85.575 16.645 87.485 17.445 ;
      RECT 65.905 58.300 66.165 60.245 ;
      RECT 65.890 58.090 66.180 58.300 ;
      RECT 66.415 55.900 66.675 60.245 ;
      RECT 66.400 55.690 66.690 55.900 ;
      RECT 67.715 55.300 67.975 60.245 ;
      RECT 67.700 55.090 67.990 55.300 ;
      RECT 68.225 58.300 68.485 60.245 ;
      RECT 68.210 58.090 68.500 58.300 ;
      RECT 69.525 57.100 69.785 60.245 ;
      RECT 69.510 56.890 69.800 57.100 ;
      RECT 70.035 55.300 70.295 60.245 ;
      RECT 70.020 55.090 70.310 55.300 ;
      RECT 71.335 58.300 71.595 60.245 ;
      RECT 71.320 58.090 71.610 58.300 ;
      RECT 71.845 56.500 72.105 60.245 ;
      RECT 71.830 56.290 72.120 56.500 ;
      RECT 74.955 55.900 75.215 60.245 ;
      RECT 74.940 55.690 75.230 55.900 ;
      RECT 75.465 58.300 75.725 60.245 ;
      RECT 75.450 58.090 75.740 58.300 ;
      RECT 76.765 55.300 77.025 60.245 ;
      RECT 76.750 55.090 77.040 55.300 ;
      RECT 77.275 58.300 77.535 60.245 ;
      RECT 77.260 58.090 77.550 58.300 ;
      RECT 83.385 55.900 83.645 60.245 ;
      RECT 83.370 55.690 83.660 55.900 ;
      RECT 83.895 58.300 84.155 60.245 ;
      RECT 83.880 58.090 84.170 58.300 ;
      RECT 73.195 60.245 73.355 60.745 ;
      RECT 73.145 56.500 73.405 60.245 ;
      RECT 73.130 56.290 73.420 56.500 ;
      RECT 73.705 60.245 73.865 60.745 ;
      RECT 73.655 55.900 73.915 60.245 ;
      RECT 73.640 55.690 73.930 55.900 ;
      RECT 81.625 60.245 81.785 60.745 ;
      RECT 81.575 56.500 81.835 60.245 ;
      RECT 81.560 56.290 81.850 56.500 ;
      RECT 82.135 60.245 82.295 60.745 ;
      RECT 82.085 55.900 82.345 60.245 ;
      RECT 82.070 55.690 82.360 55.900 ;
      RECT 85.245 60.245 85.405 60.945 ;
      RECT 85.195 57.700 85.455 60.245 ;
      RECT 85.180 57.490 85.470 57.700 ;
      RECT 85.755 60.245 85.915 60.945 ;
      RECT 85.705 54.700 85.965 60.245 ;
      RECT 85.690 54.490 85.980 54.700 ;
      RECT 86.665 59.995 87.505 63.995 ;
      RECT 86.955 57.700 87.215 59.995 ;
      RECT 86.940 57.490 87.230 57.700 ;
      RECT 47.555 60.245 47.715 64.045 ;
      RECT 47.505 57.100 47.765 60.245 ;
      RECT 47.490 56.890 47.780 57.100 ;
      RECT 49.935 60.245 50.095 64.045 ;
      RECT 49.885 58.900 50.145 60.245 ;
      RECT 49.870 58.690 50.160 58.900 ;
      RECT 51.235 60.245 51.395 64.045 ;
      RECT 51.185 57.100 51.445 60.245 ;
      RECT 51.170 56.890 51.460 57.100 ;
      RECT 53.615 60.245 53.775 64.045 ;
      RECT 53.565 58.900 53.825 60.245 ;
      RECT 53.550 58.690 53.840 58.900 ;
      RECT 54.915 60.245 55.075 64.045 ;
      RECT 54.865 57.100 55.125 60.245 ;
      RECT 54.850 56.890 55.140 57.100 ;
      RECT 57.295 60.245 57.455 64.045 ;
      RECT 57.245 58.900 57.505 60.245 ;
      RECT 57.230 58.690 57.520 58.900 ;
      RECT 58.595 60.245 58.755 64.045 ;
      RECT 58.545 57.100 58.805 60.245 ;
      RECT 58.530 56.890 58.820 57.100 ;
      RECT 60.975 60.245 61.135 64.045 ;
      RECT 60.925 58.900 61.185 60.245 ;
      RECT 60.910 58.690 61.200 58.900 ;
      RECT 62.275 60.245 62.435 64.045 ;
      RECT 62.225 57.100 62.485 60.245 ;
      RECT 62.210 56.890 62.500 57.100 ;
      RECT 64.655 60.245 64.815 64.045 ;
      RECT 64.605 55.900 64.865 60.245 ;
      RECT 64.590 55.690 64.880 55.900 ;
      RECT 48.680 65.270 48.970 65.480 ;
      RECT 48.695 64.295 48.955 65.270 ;
      RECT 52.360 65.270 52.650 65.480 ;
      RECT 52.375 64.295 52.635 65.270 ;
      RECT 56.040 65.270 56.330 65.480 ;
      RECT 56.055 64.295 56.315 65.270 ;
      RECT 59.720 65.270 60.010 65.480 ;
      RECT 59.735 64.295 59.995 65.270 ;
      RECT 66.145 65.270 66.435 65.480 ;
      RECT 66.160 60.495 66.420 65.270 ;
      RECT 67.955 65.270 68.245 65.480 ;
      RECT 67.970 60.495 68.230 65.270 ;
      RECT 69.765 65.270 70.055 65.480 ;
      RECT 69.780 60.495 70.040 65.270 ;
      RECT 71.575 65.270 71.865 65.480 ;
      RECT 71.590 60.495 71.850 65.270 ;
      RECT 73.385 65.270 73.675 65.480 ;
      RECT 73.400 60.995 73.660 65.270 ;
      RECT 75.195 65.270 75.485 65.480 ;
      RECT 75.210 60.495 75.470 65.270 ;
      RECT 77.005 65.270 77.295 65.480 ;
      RECT 77.020 60.495 77.280 65.270 ;
      RECT 81.815 65.270 82.105 65.480 ;
      RECT 81.830 60.995 82.090 65.270 ;
      RECT 83.625 65.270 83.915 65.480 ;
      RECT 83.640 60.495 83.900 65.270 ;
      RECT 85.435 65.270 85.725 65.480 ;
      RECT 85.450 61.195 85.710 65.270 ;
      RECT 63.400 65.870 63.690 66.080 ;
      RECT 63.415 64.295 63.675 65.870 ;
      RECT 5.325 67.555 5.785 67.855 ;
      RECT 6.675 67.555 7.135 67.855 ;
      RECT 10.065 67.555 10.525 67.855 ;
      RECT 13.455 67.555 13.915 67.855 ;
      RECT 16.845 67.555 17.305 67.855 ;
      RECT 20.235 67.555 20.695 67.855 ;
      RECT 23.625 67.555 24.085 67.855 ;
      RECT 27.015 67.555 27.475 67.855 ;
      RECT 30.405 67.555 30.865 67.855 ;
      RECT 33.795 67.555 34.255 67.855 ;
      RECT 8.715 67.575 9.175 67.875 ;
      RECT 12.105 67.575 12.565 67.875 ;
      RECT 15.495 67.575 15.955 67.875 ;
      RECT 18.885 67.575 19.345 67.875 ;
      RECT 22.275 67.575 22.735 67.875 ;
      RECT 25.665 67.575 26.125 67.875 ;
      RECT 29.055 67.575 29.515 67.875 ;
      RECT 32.445 67.575 32.905 67.875 ;
      RECT 10.840 69.880 11.100 72.575 ;
      RECT 10.825 69.670 11.115 69.880 ;
      RECT 16.720 69.880 16.980 72.575 ;
      RECT 16.705 69.670 16.995 69.880 ;
      RECT 22.600 69.880 22.860 72.575 ;
      RECT 22.585 69.670 22.875 69.880 ;
      RECT 28.480 69.880 28.740 72.575 ;
      RECT 28.465 69.670 28.755 69.880 ;
      RECT 2.820 73.125 2.980 82.825 ;
      RECT 2.770 71.680 3.030 73.125 ;
      RECT 2.755 71.470 3.045 71.680 ;
      RECT 8.700 73.125 8.860 82.825 ;
      RECT 8.650 71.080 8.910 73.125 ;
      RECT 8.635 70.870 8.925 71.080 ;
      RECT 14.580 73.125 14.740 82.825 ;
      RECT 14.530 69.280 14.790 73.125 ;
      RECT 14.515 69.070 14.805 69.280 ;
      RECT 20.460 73.125 20.620 82.825 ;
      RECT 20.410 69.280 20.670 73.125 ;
      RECT 20.395 69.070 20.685 69.280 ;
      RECT 26.340 73.125 26.500 82.825 ;
      RECT 26.290 71.080 26.550 73.125 ;
      RECT 26.275 70.870 26.565 71.080 ;
      RECT 32.220 73.125 32.380 82.825 ;
      RECT 32.170 71.680 32.430 73.125 ;
      RECT 32.155 71.470 32.445 71.680 ;
      RECT 13.015 83.870 13.305 84.080 ;
      RECT 13.030 82.525 13.290 83.870 ;
      RECT 13.080 72.825 13.240 82.525 ;
      RECT 30.655 83.870 30.945 84.080 ;
      RECT 30.670 82.525 30.930 83.870 ;
      RECT 30.720 72.825 30.880 82.525 ;
      RECT 18.895 84.470 19.185 84.680 ;
      RECT 18.910 82.525 19.170 84.470 ;
      RECT 18.960 72.825 19.120 82.525 ;
      RECT 24.775 84.470 25.065 84.680 ;
      RECT 24.790 82.525 25.050 84.470 ;
      RECT 24.840 72.825 25.000 82.525 ;
      RECT 5.325 1.160 5.785 3.335 ;
      RECT 33.795 1.160 34.255 3.335 ;
      RECT 0.320 1.160 1.160 86.005 ;
      RECT 7.150 83.335 7.410 86.005 ;
      RECT 4.960 83.075 7.410 83.335 ;
      RECT 7.150 82.525 7.410 83.075 ;
      RECT 7.200 72.825 7.360 82.525 ;
      RECT 36.550 83.335 36.810 86.005 ;
      RECT 34.360 83.075 36.810 83.335 ;
      RECT 36.550 82.525 36.810 83.075 ;
      RECT 36.600 72.825 36.760 82.525 ;
      RECT 0.280 86.005 39.300 86.845 ;
      RECT 38.420 1.160 39.260 86.005 ;
      RECT 0.280 0.320 39.300 1.160 ;
    LAYER Metal2 ;
      RECT 45.585 16.595 45.885 17.095 ;
      RECT 87.055 16.595 87.355 17.095 ;
      RECT 89.095 16.595 89.395 17.095 ;
      RECT 45.590 17.445 77.630 17.745 ;
      RECT 78.540 17.445 87.350 17.745 ;
      RECT 79.740 18.045 89.390 18.345 ;
      RECT 77.340 54.445 85.980 54.745 ;
      RECT 45.840 56.845 97.830 57.145 ;
      RECT 41.840 65.225 60.010 65.525 ;
      RECT 42.840 65.825 63.690 66.125 ;
      RECT 5.405 67.475 5.705 67.975 ;
      RECT 6.755 67.475 7.055 67.975 ;
      RECT 8.795 67.475 9.095 67.975 ;
      RECT 10.145 67.475 10.445 67.975 ;
      RECT 12.185 67.475 12.485 67.975 ;
      RECT 13.535 67.475 13.835 67.975 ;
      RECT 15.575 67.475 15.875 67.975 ;
      RECT 16.925 67.475 17.225 67.975 ;
      RECT 18.965 67.475 19.265 67.975 ;
      RECT 20.315 67.475 20.615 67.975 ;
      RECT 22.355 67.475 22.655 67.975 ;
      RECT 23.705 67.475 24.005 67.975 ;
      RECT 25.745 67.475 26.045 67.975 ;
      RECT 27.095 67.475 27.395 67.975 ;
      RECT 29.135 67.475 29.435 67.975 ;
      RECT 30.485 67.475 30.785 67.975 ;
      RECT 32.525 67.475 32.825 67.975 ;
      RECT 33.875 67.475 34.175 67.975 ;
      RECT 15.580 68.425 24.000 68.725 ;
      RECT 25.750 68.425 27.390 68.725 ;
      RECT 12.190 69.025 13.830 69.325 ;
      RECT 14.515 69.025 29.430 69.325 ;
      RECT 8.800 70.225 17.220 70.525 ;
      RECT 18.970 70.225 20.610 70.525 ;
      RECT 22.360 70.225 30.780 70.525 ;
      RECT 0.595 71.425 44.130 71.725 ;
      RECT 13.015 83.825 42.130 84.125 ;
      RECT 18.895 84.425 43.130 84.725 ;
    LAYER Metal3 ;
      RECT 45.590 17.495 45.880 17.695 ;
      RECT 45.605 16.945 45.865 17.495 ;
      RECT 45.590 16.745 45.880 16.945 ;
      RECT 87.060 17.495 87.350 17.695 ;
      RECT 87.075 16.945 87.335 17.495 ;
      RECT 87.060 16.745 87.350 16.945 ;
      RECT 89.100 18.095 89.390 18.295 ;
      RECT 89.115 16.945 89.375 18.095 ;
      RECT 89.100 16.745 89.390 16.945 ;
      RECT 77.335 17.495 77.635 54.695 ;
      RECT 65.590 55.195 65.880 55.295 ;
      RECT 65.585 50.945 65.885 55.195 ;
      RECT 65.590 50.845 65.880 50.945 ;
      RECT 78.535 17.495 78.835 55.295 ;
      RECT 52.090 56.395 52.380 56.495 ;
      RECT 52.085 50.945 52.385 56.395 ;
      RECT 52.090 50.845 52.380 50.945 ;
      RECT 97.540 56.995 97.830 57.095 ;
      RECT 97.535 50.945 97.835 56.995 ;
      RECT 97.540 50.845 97.830 50.945 ;
      RECT 79.735 18.095 80.035 58.895 ;
      RECT 82.740 58.795 83.030 58.895 ;
      RECT 82.735 50.945 83.035 58.795 ;
      RECT 82.740 50.845 83.030 50.945 ;
      RECT 15.580 68.475 15.870 68.675 ;
      RECT 15.595 67.825 15.855 68.475 ;
      RECT 15.580 67.625 15.870 67.825 ;
      RECT 23.710 68.475 24.000 68.675 ;
      RECT 23.725 67.825 23.985 68.475 ;
      RECT 23.710 67.625 24.000 67.825 ;
      RECT 25.750 68.475 26.040 68.675 ;
      RECT 25.765 67.825 26.025 68.475 ;
      RECT 25.750 67.625 26.040 67.825 ;
      RECT 27.100 68.475 27.390 68.675 ;
      RECT 27.115 67.825 27.375 68.475 ;
      RECT 27.100 67.625 27.390 67.825 ;
      RECT 12.190 69.075 12.480 69.275 ;
      RECT 12.205 67.825 12.465 69.075 ;
      RECT 12.190 67.625 12.480 67.825 ;
      RECT 13.540 69.075 13.830 69.275 ;
      RECT 13.555 67.825 13.815 69.075 ;
      RECT 13.540 67.625 13.830 67.825 ;
      RECT 29.140 69.075 29.430 69.275 ;
      RECT 29.155 67.825 29.415 69.075 ;
      RECT 29.140 67.625 29.430 67.825 ;
      RECT 8.800 70.275 9.090 70.475 ;
      RECT 8.815 67.825 9.075 70.275 ;
      RECT 8.800 67.625 9.090 67.825 ;
      RECT 16.930 70.275 17.220 70.475 ;
      RECT 16.945 67.825 17.205 70.275 ;
      RECT 16.930 67.625 17.220 67.825 ;
      RECT 18.970 70.275 19.260 70.475 ;
      RECT 18.985 67.825 19.245 70.275 ;
      RECT 18.970 67.625 19.260 67.825 ;
      RECT 20.320 70.275 20.610 70.475 ;
      RECT 20.335 67.825 20.595 70.275 ;
      RECT 20.320 67.625 20.610 67.825 ;
      RECT 22.360 70.275 22.650 70.475 ;
      RECT 22.375 67.825 22.635 70.275 ;
      RECT 22.360 67.625 22.650 67.825 ;
      RECT 30.490 70.275 30.780 70.475 ;
      RECT 30.505 67.825 30.765 70.275 ;
      RECT 30.490 67.625 30.780 67.825 ;
      RECT 32.530 70.875 32.820 71.075 ;
      RECT 32.545 67.825 32.805 70.875 ;
      RECT 32.530 67.625 32.820 67.825 ;
      RECT 5.410 71.475 5.700 71.675 ;
      RECT 5.425 67.825 5.685 71.475 ;
      RECT 5.410 67.625 5.700 67.825 ;
      RECT 6.760 71.475 7.050 71.675 ;
      RECT 6.775 67.825 7.035 71.475 ;
      RECT 6.760 67.625 7.050 67.825 ;
      RECT 10.150 71.475 10.440 71.675 ;
      RECT 10.165 67.825 10.425 71.475 ;
      RECT 10.150 67.625 10.440 67.825 ;
      RECT 33.880 71.475 34.170 71.675 ;
      RECT 33.895 67.825 34.155 71.475 ;
      RECT 33.880 67.625 34.170 67.825 ;
      RECT 43.835 57.495 44.135 71.675 ;
      RECT 41.835 58.695 42.135 84.075 ;
      RECT 42.835 58.095 43.135 84.675 ;
    LAYER Metal4 ;
      RECT 52.035 50.745 52.435 51.145 ;
      RECT 65.535 50.745 65.935 51.145 ;
      RECT 82.685 50.745 83.085 51.145 ;
      RECT 97.485 50.745 97.885 51.145 ;
    LAYER Metal5 ;
      RECT 65.435 49.545 66.035 51.145 ;
      RECT 44.885 21.345 73.085 49.545 ;
      RECT 97.385 49.545 97.985 51.145 ;
      RECT 74.885 18.745 105.685 49.545 ;
      RECT 51.925 50.635 52.545 51.255 ;
      RECT 82.575 50.635 83.195 51.255 ;
    LAYER TopMetal1 ;
      RECT 45.755 22.215 72.215 48.675 ;
      RECT 51.415 48.675 53.055 51.765 ;
      RECT 75.795 19.655 104.775 48.635 ;
      RECT 82.065 48.635 83.705 51.765 ;
  END
END vtc_core

END LIBRARY
