# vtc_isrc, written by pulden; edit the generator, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vtc_isrc
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 40.485 BY 105.655 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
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
    END
  END VDD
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
  PIN DREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.015 102.315 40.485 102.615 ;
    END
  END DREF
  PIN DRAMP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.895 102.915 40.485 103.215 ;
    END
  END DRAMP
  OBS
    LAYER Metal1 ;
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
    LAYER Metal2 ;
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
      RECT 0.595 89.915 40.485 90.215 ;
    LAYER Metal3 ;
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
  END
END vtc_isrc

END LIBRARY
