# vtc_core, written by pulden; edit the generator, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vtc_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 100.285 BY 105.655 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 43.840 76.735 74.380 77.035 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 45.565 73.255 46.405 85.695 ;
        RECT 45.595 85.915 66.595 86.535 ;
        RECT 45.565 85.695 66.625 85.915 ;
        RECT 65.785 73.255 66.625 85.695 ;
        RECT 45.565 73.035 66.625 73.255 ;
        RECT 45.595 72.415 66.595 73.035 ;
    END
  END VSS
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.125 77.335 60.725 77.635 ;
    END
  END VIN
  PIN SW_SMP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.380 83.715 60.980 84.015 ;
    END
  END SW_SMP
  PIN SW_BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.570 83.715 59.170 84.015 ;
    END
  END SW_BOT
  PIN SW_LS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.760 83.715 57.360 84.015 ;
    END
  END SW_LS
  PIN SW_DIO
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 54.950 83.715 55.550 84.015 ;
    END
  END SW_DIO
  PIN SW_RAMP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.190 83.715 62.790 84.015 ;
    END
  END SW_RAMP
  PIN SW_RAMPB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.810 83.715 69.410 84.015 ;
    END
  END SW_RAMPB
  PIN SW_CIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.000 83.715 64.600 84.015 ;
    END
  END SW_CIN
  PIN SW_CINB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 70.620 83.715 71.220 84.015 ;
    END
  END SW_CINB
  PIN SW_HOLDB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 72.430 83.715 73.030 84.015 ;
    END
  END SW_HOLDB
  PIN PB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.825 88.115 40.485 88.415 ;
    END
  END PB
  PIN SREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.635 89.315 40.485 89.615 ;
    END
  END SREF
  PIN CMP_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.410 77.335 73.130 77.635 ;
    END
  END CMP_P
  PIN CMP_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.840 77.935 79.280 78.235 ;
    END
  END CMP_N
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.290 75.535 69.000 75.835 ;
    END
  END TOP
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.660 74.335 63.480 74.635 ;
    END
  END BOT
  PIN GATE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.840 77.335 57.460 77.635 ;
    END
  END GATE
  PIN DRAIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.550 74.935 70.810 75.235 ;
    END
  END DRAIN
  OBS
    LAYER Metal1 ;
      RECT 54.865 77.590 55.125 79.535 ;
      RECT 54.850 77.380 55.140 77.590 ;
      RECT 55.375 75.190 55.635 79.535 ;
      RECT 55.360 74.980 55.650 75.190 ;
      RECT 56.675 74.590 56.935 79.535 ;
      RECT 56.660 74.380 56.950 74.590 ;
      RECT 57.185 77.590 57.445 79.535 ;
      RECT 57.170 77.380 57.460 77.590 ;
      RECT 58.485 76.390 58.745 79.535 ;
      RECT 58.470 76.180 58.760 76.390 ;
      RECT 58.995 74.590 59.255 79.535 ;
      RECT 58.980 74.380 59.270 74.590 ;
      RECT 60.295 77.590 60.555 79.535 ;
      RECT 60.280 77.380 60.570 77.590 ;
      RECT 60.805 75.790 61.065 79.535 ;
      RECT 60.790 75.580 61.080 75.790 ;
      RECT 63.915 75.190 64.175 79.535 ;
      RECT 63.900 74.980 64.190 75.190 ;
      RECT 64.425 77.590 64.685 79.535 ;
      RECT 64.410 77.380 64.700 77.590 ;
      RECT 70.535 75.190 70.795 79.535 ;
      RECT 70.520 74.980 70.810 75.190 ;
      RECT 71.045 77.590 71.305 79.535 ;
      RECT 71.030 77.380 71.320 77.590 ;
      RECT 72.345 76.990 72.605 79.535 ;
      RECT 72.330 76.780 72.620 76.990 ;
      RECT 72.855 77.590 73.115 79.535 ;
      RECT 72.840 77.380 73.130 77.590 ;
      RECT 62.155 79.535 62.315 79.935 ;
      RECT 62.105 75.790 62.365 79.535 ;
      RECT 62.090 75.580 62.380 75.790 ;
      RECT 62.665 79.535 62.825 79.935 ;
      RECT 62.615 75.190 62.875 79.535 ;
      RECT 62.600 74.980 62.890 75.190 ;
      RECT 68.775 79.535 68.935 79.935 ;
      RECT 68.725 75.790 68.985 79.535 ;
      RECT 68.710 75.580 69.000 75.790 ;
      RECT 69.285 79.535 69.445 79.935 ;
      RECT 69.235 75.190 69.495 79.535 ;
      RECT 69.220 74.980 69.510 75.190 ;
      RECT 73.815 79.395 74.655 82.375 ;
      RECT 74.105 76.990 74.365 79.395 ;
      RECT 74.090 76.780 74.380 76.990 ;
      RECT 47.555 79.535 47.715 82.535 ;
      RECT 47.505 76.390 47.765 79.535 ;
      RECT 47.490 76.180 47.780 76.390 ;
      RECT 49.935 79.535 50.095 82.535 ;
      RECT 49.885 78.190 50.145 79.535 ;
      RECT 49.870 77.980 50.160 78.190 ;
      RECT 51.235 79.535 51.395 82.535 ;
      RECT 51.185 76.390 51.445 79.535 ;
      RECT 51.170 76.180 51.460 76.390 ;
      RECT 53.615 79.535 53.775 82.535 ;
      RECT 53.565 75.190 53.825 79.535 ;
      RECT 53.550 74.980 53.840 75.190 ;
      RECT 48.680 83.760 48.970 83.970 ;
      RECT 48.695 82.785 48.955 83.760 ;
      RECT 55.105 83.760 55.395 83.970 ;
      RECT 55.120 79.785 55.380 83.760 ;
      RECT 56.915 83.760 57.205 83.970 ;
      RECT 56.930 79.785 57.190 83.760 ;
      RECT 58.725 83.760 59.015 83.970 ;
      RECT 58.740 79.785 59.000 83.760 ;
      RECT 60.535 83.760 60.825 83.970 ;
      RECT 60.550 79.785 60.810 83.760 ;
      RECT 62.345 83.760 62.635 83.970 ;
      RECT 62.360 80.185 62.620 83.760 ;
      RECT 64.155 83.760 64.445 83.970 ;
      RECT 64.170 79.785 64.430 83.760 ;
      RECT 68.965 83.760 69.255 83.970 ;
      RECT 68.980 80.185 69.240 83.760 ;
      RECT 70.775 83.760 71.065 83.970 ;
      RECT 70.790 79.785 71.050 83.760 ;
      RECT 72.585 83.760 72.875 83.970 ;
      RECT 72.600 79.785 72.860 83.760 ;
      RECT 52.360 84.360 52.650 84.570 ;
      RECT 52.375 82.785 52.635 84.360 ;
      RECT 5.325 86.045 5.785 86.345 ;
      RECT 6.675 86.045 7.135 86.345 ;
      RECT 10.065 86.045 10.525 86.345 ;
      RECT 13.455 86.045 13.915 86.345 ;
      RECT 16.845 86.045 17.305 86.345 ;
      RECT 20.235 86.045 20.695 86.345 ;
      RECT 23.625 86.045 24.085 86.345 ;
      RECT 27.015 86.045 27.475 86.345 ;
      RECT 30.405 86.045 30.865 86.345 ;
      RECT 33.795 86.045 34.255 86.345 ;
      RECT 8.715 86.065 9.175 86.365 ;
      RECT 12.105 86.065 12.565 86.365 ;
      RECT 15.495 86.065 15.955 86.365 ;
      RECT 18.885 86.065 19.345 86.365 ;
      RECT 22.275 86.065 22.735 86.365 ;
      RECT 25.665 86.065 26.125 86.365 ;
      RECT 29.055 86.065 29.515 86.365 ;
      RECT 32.445 86.065 32.905 86.365 ;
      RECT 10.840 88.370 11.100 91.065 ;
      RECT 10.825 88.160 11.115 88.370 ;
      RECT 16.720 88.370 16.980 91.065 ;
      RECT 16.705 88.160 16.995 88.370 ;
      RECT 22.600 88.370 22.860 91.065 ;
      RECT 22.585 88.160 22.875 88.370 ;
      RECT 28.480 88.370 28.740 91.065 ;
      RECT 28.465 88.160 28.755 88.370 ;
      RECT 2.820 91.615 2.980 101.315 ;
      RECT 2.770 90.170 3.030 91.615 ;
      RECT 2.755 89.960 3.045 90.170 ;
      RECT 8.700 91.615 8.860 101.315 ;
      RECT 8.650 89.570 8.910 91.615 ;
      RECT 8.635 89.360 8.925 89.570 ;
      RECT 14.580 91.615 14.740 101.315 ;
      RECT 14.530 87.770 14.790 91.615 ;
      RECT 14.515 87.560 14.805 87.770 ;
      RECT 20.460 91.615 20.620 101.315 ;
      RECT 20.410 87.770 20.670 91.615 ;
      RECT 20.395 87.560 20.685 87.770 ;
      RECT 26.340 91.615 26.500 101.315 ;
      RECT 26.290 89.570 26.550 91.615 ;
      RECT 26.275 89.360 26.565 89.570 ;
      RECT 32.220 91.615 32.380 101.315 ;
      RECT 32.170 90.170 32.430 91.615 ;
      RECT 32.155 89.960 32.445 90.170 ;
      RECT 13.015 102.360 13.305 102.570 ;
      RECT 13.030 101.015 13.290 102.360 ;
      RECT 13.080 91.315 13.240 101.015 ;
      RECT 30.655 102.360 30.945 102.570 ;
      RECT 30.670 101.015 30.930 102.360 ;
      RECT 30.720 91.315 30.880 101.015 ;
      RECT 18.895 102.960 19.185 103.170 ;
      RECT 18.910 101.015 19.170 102.960 ;
      RECT 18.960 91.315 19.120 101.015 ;
      RECT 24.775 102.960 25.065 103.170 ;
      RECT 24.790 101.015 25.050 102.960 ;
      RECT 24.840 91.315 25.000 101.015 ;
      RECT 5.325 1.160 5.785 3.335 ;
      RECT 33.795 1.160 34.255 3.335 ;
      RECT 0.320 1.160 1.160 104.495 ;
      RECT 7.150 101.825 7.410 104.495 ;
      RECT 4.960 101.565 7.410 101.825 ;
      RECT 7.150 101.015 7.410 101.565 ;
      RECT 7.200 91.315 7.360 101.015 ;
      RECT 36.550 101.825 36.810 104.495 ;
      RECT 34.360 101.565 36.810 101.825 ;
      RECT 36.550 101.015 36.810 101.565 ;
      RECT 36.600 91.315 36.760 101.015 ;
      RECT 0.280 104.495 39.300 105.335 ;
      RECT 38.420 1.160 39.260 104.495 ;
      RECT 0.280 0.320 39.300 1.160 ;
    LAYER Metal2 ;
      RECT 45.840 76.135 92.980 76.435 ;
      RECT 41.840 83.715 48.970 84.015 ;
      RECT 42.840 84.315 52.650 84.615 ;
      RECT 5.405 85.965 5.705 86.465 ;
      RECT 6.755 85.965 7.055 86.465 ;
      RECT 8.795 85.965 9.095 86.465 ;
      RECT 10.145 85.965 10.445 86.465 ;
      RECT 12.185 85.965 12.485 86.465 ;
      RECT 13.535 85.965 13.835 86.465 ;
      RECT 15.575 85.965 15.875 86.465 ;
      RECT 16.925 85.965 17.225 86.465 ;
      RECT 18.965 85.965 19.265 86.465 ;
      RECT 20.315 85.965 20.615 86.465 ;
      RECT 22.355 85.965 22.655 86.465 ;
      RECT 23.705 85.965 24.005 86.465 ;
      RECT 25.745 85.965 26.045 86.465 ;
      RECT 27.095 85.965 27.395 86.465 ;
      RECT 29.135 85.965 29.435 86.465 ;
      RECT 30.485 85.965 30.785 86.465 ;
      RECT 32.525 85.965 32.825 86.465 ;
      RECT 33.875 85.965 34.175 86.465 ;
      RECT 15.580 86.915 24.000 87.215 ;
      RECT 25.750 86.915 27.390 87.215 ;
      RECT 12.190 87.515 13.830 87.815 ;
      RECT 14.515 87.515 29.430 87.815 ;
      RECT 8.800 88.715 17.220 89.015 ;
      RECT 18.970 88.715 20.610 89.015 ;
      RECT 22.360 88.715 30.780 89.015 ;
      RECT 0.595 89.915 44.130 90.215 ;
      RECT 13.015 102.315 42.130 102.615 ;
      RECT 18.895 102.915 43.130 103.215 ;
    LAYER Metal3 ;
      RECT 63.190 74.485 63.480 74.585 ;
      RECT 63.185 70.835 63.485 74.485 ;
      RECT 63.190 70.735 63.480 70.835 ;
      RECT 51.290 75.685 51.580 75.785 ;
      RECT 51.285 70.835 51.585 75.685 ;
      RECT 51.290 70.735 51.580 70.835 ;
      RECT 92.690 76.285 92.980 76.385 ;
      RECT 92.685 70.835 92.985 76.285 ;
      RECT 92.690 70.735 92.980 70.835 ;
      RECT 78.990 78.085 79.280 78.185 ;
      RECT 78.985 70.835 79.285 78.085 ;
      RECT 78.990 70.735 79.280 70.835 ;
      RECT 15.580 86.965 15.870 87.165 ;
      RECT 15.595 86.315 15.855 86.965 ;
      RECT 15.580 86.115 15.870 86.315 ;
      RECT 23.710 86.965 24.000 87.165 ;
      RECT 23.725 86.315 23.985 86.965 ;
      RECT 23.710 86.115 24.000 86.315 ;
      RECT 25.750 86.965 26.040 87.165 ;
      RECT 25.765 86.315 26.025 86.965 ;
      RECT 25.750 86.115 26.040 86.315 ;
      RECT 27.100 86.965 27.390 87.165 ;
      RECT 27.115 86.315 27.375 86.965 ;
      RECT 27.100 86.115 27.390 86.315 ;
      RECT 12.190 87.565 12.480 87.765 ;
      RECT 12.205 86.315 12.465 87.565 ;
      RECT 12.190 86.115 12.480 86.315 ;
      RECT 13.540 87.565 13.830 87.765 ;
      RECT 13.555 86.315 13.815 87.565 ;
      RECT 13.540 86.115 13.830 86.315 ;
      RECT 29.140 87.565 29.430 87.765 ;
      RECT 29.155 86.315 29.415 87.565 ;
      RECT 29.140 86.115 29.430 86.315 ;
      RECT 8.800 88.765 9.090 88.965 ;
      RECT 8.815 86.315 9.075 88.765 ;
      RECT 8.800 86.115 9.090 86.315 ;
      RECT 16.930 88.765 17.220 88.965 ;
      RECT 16.945 86.315 17.205 88.765 ;
      RECT 16.930 86.115 17.220 86.315 ;
      RECT 18.970 88.765 19.260 88.965 ;
      RECT 18.985 86.315 19.245 88.765 ;
      RECT 18.970 86.115 19.260 86.315 ;
      RECT 20.320 88.765 20.610 88.965 ;
      RECT 20.335 86.315 20.595 88.765 ;
      RECT 20.320 86.115 20.610 86.315 ;
      RECT 22.360 88.765 22.650 88.965 ;
      RECT 22.375 86.315 22.635 88.765 ;
      RECT 22.360 86.115 22.650 86.315 ;
      RECT 30.490 88.765 30.780 88.965 ;
      RECT 30.505 86.315 30.765 88.765 ;
      RECT 30.490 86.115 30.780 86.315 ;
      RECT 32.530 89.365 32.820 89.565 ;
      RECT 32.545 86.315 32.805 89.365 ;
      RECT 32.530 86.115 32.820 86.315 ;
      RECT 5.410 89.965 5.700 90.165 ;
      RECT 5.425 86.315 5.685 89.965 ;
      RECT 5.410 86.115 5.700 86.315 ;
      RECT 6.760 89.965 7.050 90.165 ;
      RECT 6.775 86.315 7.035 89.965 ;
      RECT 6.760 86.115 7.050 86.315 ;
      RECT 10.150 89.965 10.440 90.165 ;
      RECT 10.165 86.315 10.425 89.965 ;
      RECT 10.150 86.115 10.440 86.315 ;
      RECT 33.880 89.965 34.170 90.165 ;
      RECT 33.895 86.315 34.155 89.965 ;
      RECT 33.880 86.115 34.170 86.315 ;
      RECT 43.835 76.785 44.135 90.165 ;
      RECT 41.835 77.985 42.135 102.565 ;
      RECT 42.835 77.385 43.135 103.165 ;
    LAYER Metal4 ;
      RECT 51.235 70.635 51.635 71.035 ;
      RECT 63.135 70.635 63.535 71.035 ;
      RECT 78.935 70.635 79.335 71.035 ;
      RECT 92.635 70.635 93.035 71.035 ;
    LAYER Metal5 ;
      RECT 63.035 69.435 63.635 71.035 ;
      RECT 44.885 44.435 69.885 69.435 ;
      RECT 92.535 69.435 93.135 71.035 ;
      RECT 71.685 40.835 100.285 69.435 ;
      RECT 51.125 70.525 51.745 71.145 ;
      RECT 78.825 70.525 79.445 71.145 ;
    LAYER TopMetal1 ;
      RECT 46.045 45.595 68.725 68.275 ;
      RECT 50.615 68.275 52.255 71.655 ;
      RECT 72.755 41.905 99.215 68.365 ;
      RECT 78.315 68.365 79.955 71.655 ;
  END
END vtc_core

END LIBRARY
