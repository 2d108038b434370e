# vtc_isrc, written by pulden; edit the generator, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vtc_isrc
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 56.010 BY 117.300 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.660 1.160 3.120 3.530 ;
        RECT 52.890 1.160 53.350 3.530 ;
        RECT 0.320 1.160 1.160 116.140 ;
        RECT 15.365 113.470 15.625 116.140 ;
        RECT 13.175 113.210 15.625 113.470 ;
        RECT 15.365 112.660 15.625 113.210 ;
        RECT 15.415 105.060 15.575 112.660 ;
        RECT 44.765 113.470 45.025 116.140 ;
        RECT 42.575 113.210 45.025 113.470 ;
        RECT 44.765 112.660 45.025 113.210 ;
        RECT 44.815 105.060 44.975 112.660 ;
        RECT 0.335 116.360 55.675 116.980 ;
        RECT 0.320 116.140 55.690 116.360 ;
        RECT 54.850 1.160 55.690 116.140 ;
        RECT 0.320 0.940 55.690 1.160 ;
        RECT 0.335 0.320 55.675 0.940 ;
    END
  END VDD
  PIN PB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.040 102.460 36.970 102.760 ;
    END
  END PB
  PIN SREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.850 101.860 51.915 102.160 ;
    END
  END SREF
  PIN DREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.230 113.960 39.160 114.260 ;
    END
  END DREF
  PIN DRAMP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.110 114.560 33.280 114.860 ;
    END
  END DRAMP
  OBS
    LAYER Metal1 ;
      RECT 2.660 99.790 3.120 100.090 ;
      RECT 4.010 99.790 4.470 100.090 ;
      RECT 10.120 99.790 10.580 100.090 ;
      RECT 16.230 99.790 16.690 100.090 ;
      RECT 22.340 99.790 22.800 100.090 ;
      RECT 28.450 99.790 28.910 100.090 ;
      RECT 34.560 99.790 35.020 100.090 ;
      RECT 40.670 99.790 41.130 100.090 ;
      RECT 46.780 99.790 47.240 100.090 ;
      RECT 52.890 99.790 53.350 100.090 ;
      RECT 8.770 99.830 9.230 100.130 ;
      RECT 14.880 99.830 15.340 100.130 ;
      RECT 20.990 99.830 21.450 100.130 ;
      RECT 27.100 99.830 27.560 100.130 ;
      RECT 33.210 99.830 33.670 100.130 ;
      RECT 39.320 99.830 39.780 100.130 ;
      RECT 45.430 99.830 45.890 100.130 ;
      RECT 51.540 99.830 52.000 100.130 ;
      RECT 19.055 102.715 19.315 104.810 ;
      RECT 19.040 102.505 19.330 102.715 ;
      RECT 24.935 102.715 25.195 104.810 ;
      RECT 24.920 102.505 25.210 102.715 ;
      RECT 30.815 102.715 31.075 104.810 ;
      RECT 30.800 102.505 31.090 102.715 ;
      RECT 36.695 102.715 36.955 104.810 ;
      RECT 36.680 102.505 36.970 102.715 ;
      RECT 11.035 105.360 11.195 112.960 ;
      RECT 10.985 103.915 11.245 105.360 ;
      RECT 10.970 103.705 11.260 103.915 ;
      RECT 16.915 105.360 17.075 112.960 ;
      RECT 16.865 102.115 17.125 105.360 ;
      RECT 16.850 101.905 17.140 102.115 ;
      RECT 22.795 105.360 22.955 112.960 ;
      RECT 22.745 100.915 23.005 105.360 ;
      RECT 22.730 100.705 23.020 100.915 ;
      RECT 28.675 105.360 28.835 112.960 ;
      RECT 28.625 100.915 28.885 105.360 ;
      RECT 28.610 100.705 28.900 100.915 ;
      RECT 34.555 105.360 34.715 112.960 ;
      RECT 34.505 102.115 34.765 105.360 ;
      RECT 34.490 101.905 34.780 102.115 ;
      RECT 40.435 105.360 40.595 112.960 ;
      RECT 40.385 103.915 40.645 105.360 ;
      RECT 40.370 103.705 40.660 103.915 ;
      RECT 21.230 114.005 21.520 114.215 ;
      RECT 21.245 112.660 21.505 114.005 ;
      RECT 21.295 105.060 21.455 112.660 ;
      RECT 38.870 114.005 39.160 114.215 ;
      RECT 38.885 112.660 39.145 114.005 ;
      RECT 38.935 105.060 39.095 112.660 ;
      RECT 27.110 114.605 27.400 114.815 ;
      RECT 27.125 112.660 27.385 114.605 ;
      RECT 27.175 105.060 27.335 112.660 ;
      RECT 32.990 114.605 33.280 114.815 ;
      RECT 33.005 112.660 33.265 114.605 ;
      RECT 33.055 105.060 33.215 112.660 ;
    LAYER Metal2 ;
      RECT 2.740 99.710 3.040 100.210 ;
      RECT 4.090 99.710 4.390 100.210 ;
      RECT 8.850 99.710 9.150 100.210 ;
      RECT 10.200 99.710 10.500 100.210 ;
      RECT 14.960 99.710 15.260 100.210 ;
      RECT 16.310 99.710 16.610 100.210 ;
      RECT 21.070 99.710 21.370 100.210 ;
      RECT 22.420 99.710 22.720 100.210 ;
      RECT 27.180 99.710 27.480 100.210 ;
      RECT 28.530 99.710 28.830 100.210 ;
      RECT 33.290 99.710 33.590 100.210 ;
      RECT 34.640 99.710 34.940 100.210 ;
      RECT 39.400 99.710 39.700 100.210 ;
      RECT 40.750 99.710 41.050 100.210 ;
      RECT 45.510 99.710 45.810 100.210 ;
      RECT 46.860 99.710 47.160 100.210 ;
      RECT 51.620 99.710 51.920 100.210 ;
      RECT 52.970 99.710 53.270 100.210 ;
      RECT 22.730 100.660 45.805 100.960 ;
      RECT 21.075 101.260 34.935 101.560 ;
      RECT 14.965 102.460 16.605 102.760 ;
      RECT 39.405 102.460 41.045 102.760 ;
      RECT 8.855 103.060 22.715 103.360 ;
      RECT 27.185 103.060 28.825 103.360 ;
      RECT 33.295 103.060 47.155 103.360 ;
      RECT 0.595 103.660 55.415 103.960 ;
    LAYER Metal3 ;
      RECT 45.515 100.710 45.805 100.910 ;
      RECT 45.530 100.060 45.790 100.710 ;
      RECT 45.515 99.860 45.805 100.060 ;
      RECT 21.075 101.310 21.365 101.510 ;
      RECT 21.090 100.060 21.350 101.310 ;
      RECT 21.075 99.860 21.365 100.060 ;
      RECT 34.645 101.310 34.935 101.510 ;
      RECT 34.660 100.060 34.920 101.310 ;
      RECT 34.645 99.860 34.935 100.060 ;
      RECT 51.625 101.910 51.915 102.110 ;
      RECT 51.640 100.060 51.900 101.910 ;
      RECT 51.625 99.860 51.915 100.060 ;
      RECT 14.965 102.510 15.255 102.710 ;
      RECT 14.980 100.060 15.240 102.510 ;
      RECT 14.965 99.860 15.255 100.060 ;
      RECT 16.315 102.510 16.605 102.710 ;
      RECT 16.330 100.060 16.590 102.510 ;
      RECT 16.315 99.860 16.605 100.060 ;
      RECT 39.405 102.510 39.695 102.710 ;
      RECT 39.420 100.060 39.680 102.510 ;
      RECT 39.405 99.860 39.695 100.060 ;
      RECT 40.755 102.510 41.045 102.710 ;
      RECT 40.770 100.060 41.030 102.510 ;
      RECT 40.755 99.860 41.045 100.060 ;
      RECT 8.855 103.110 9.145 103.310 ;
      RECT 8.870 100.060 9.130 103.110 ;
      RECT 8.855 99.860 9.145 100.060 ;
      RECT 22.425 103.110 22.715 103.310 ;
      RECT 22.440 100.060 22.700 103.110 ;
      RECT 22.425 99.860 22.715 100.060 ;
      RECT 27.185 103.110 27.475 103.310 ;
      RECT 27.200 100.060 27.460 103.110 ;
      RECT 27.185 99.860 27.475 100.060 ;
      RECT 28.535 103.110 28.825 103.310 ;
      RECT 28.550 100.060 28.810 103.110 ;
      RECT 28.535 99.860 28.825 100.060 ;
      RECT 33.295 103.110 33.585 103.310 ;
      RECT 33.310 100.060 33.570 103.110 ;
      RECT 33.295 99.860 33.585 100.060 ;
      RECT 46.865 103.110 47.155 103.310 ;
      RECT 46.880 100.060 47.140 103.110 ;
      RECT 46.865 99.860 47.155 100.060 ;
      RECT 2.745 103.710 3.035 103.910 ;
      RECT 2.760 100.060 3.020 103.710 ;
      RECT 2.745 99.860 3.035 100.060 ;
      RECT 4.095 103.710 4.385 103.910 ;
      RECT 4.110 100.060 4.370 103.710 ;
      RECT 4.095 99.860 4.385 100.060 ;
      RECT 10.205 103.710 10.495 103.910 ;
      RECT 10.220 100.060 10.480 103.710 ;
      RECT 10.205 99.860 10.495 100.060 ;
      RECT 52.975 103.710 53.265 103.910 ;
      RECT 52.990 100.060 53.250 103.710 ;
      RECT 52.975 99.860 53.265 100.060 ;
  END
END vtc_isrc

END LIBRARY
