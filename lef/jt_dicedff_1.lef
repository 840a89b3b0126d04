VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jt_dicedff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jt_dicedff_1 0 0 ;
  SIZE 43.680 BY 5.040 ;
  SYMMETRY X Y ;
  SITE JotileSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.470 0.585 0.760 ;
        RECT 0.400 0.760 0.560 1.955 ;
        RECT 0.375 1.955 0.585 2.245 ;
        RECT 0.400 2.245 0.560 3.090 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 43.120 1.310 43.280 1.955 ;
        RECT 43.095 1.955 43.305 2.245 ;
        RECT 43.120 2.245 43.280 4.160 ;
        RECT 43.095 4.160 43.305 4.450 ;
    END
  END D1
  PIN CK0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.800 1.310 2.960 2.375 ;
        RECT 2.775 2.375 2.985 2.665 ;
        RECT 2.800 2.665 2.960 3.090 ;
    END
  END CK0
  PIN CK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.200 1.310 41.360 2.795 ;
        RECT 41.175 2.795 41.385 3.085 ;
        RECT 41.200 3.085 41.360 3.090 ;
    END
  END CK1
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 39.280 0.500 39.440 4.055 ;
        RECT 39.255 4.055 39.465 4.345 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.040 0.500 21.200 4.055 ;
        RECT 21.015 4.055 21.225 4.345 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.560 3.340 2.720 4.820 ;
        RECT 3.765 3.560 3.925 4.820 ;
        RECT 6.680 3.320 6.840 4.820 ;
        RECT 7.280 3.560 7.440 4.820 ;
        RECT 10.195 3.320 10.355 4.820 ;
        RECT 10.795 3.600 10.955 4.820 ;
        RECT 14.700 3.320 14.860 4.820 ;
        RECT 15.300 3.600 15.460 4.820 ;
        RECT 19.890 3.320 20.050 4.820 ;
        RECT 20.530 3.340 20.690 4.820 ;
        RECT 21.640 3.560 21.800 4.820 ;
        RECT 24.555 3.320 24.715 4.820 ;
        RECT 25.155 3.560 25.315 4.820 ;
        RECT 28.070 3.320 28.230 4.820 ;
        RECT 28.670 3.600 28.830 4.820 ;
        RECT 32.575 3.320 32.735 4.820 ;
        RECT 33.175 3.600 33.335 4.820 ;
        RECT 37.765 3.320 37.925 4.820 ;
        RECT 38.770 3.340 38.930 4.820 ;
        RECT 40.960 3.340 41.120 4.820 ;
        RECT 0.000 4.820 43.680 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 43.680 0.220 ;
        RECT 6.680 0.220 6.840 0.760 ;
        RECT 10.195 0.220 10.355 0.760 ;
        RECT 13.680 0.220 13.840 0.760 ;
        RECT 18.870 0.220 19.030 0.760 ;
        RECT 24.555 0.220 24.715 0.760 ;
        RECT 28.070 0.220 28.230 0.760 ;
        RECT 31.555 0.220 31.715 0.760 ;
        RECT 36.745 0.220 36.905 0.760 ;
        RECT 2.560 0.220 2.720 1.100 ;
        RECT 3.765 0.220 3.925 1.100 ;
        RECT 7.280 0.220 7.440 1.100 ;
        RECT 10.795 0.220 10.955 1.100 ;
        RECT 15.300 0.220 15.460 1.100 ;
        RECT 20.530 0.220 20.690 1.100 ;
        RECT 21.640 0.220 21.800 1.100 ;
        RECT 25.155 0.220 25.315 1.100 ;
        RECT 28.670 0.220 28.830 1.100 ;
        RECT 33.175 0.220 33.335 1.100 ;
        RECT 38.770 0.220 38.930 1.100 ;
        RECT 40.960 0.220 41.120 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 19.720 0.470 19.930 0.760 ;
      RECT 19.745 0.760 19.905 1.250 ;
      RECT 32.405 0.470 32.615 0.760 ;
      RECT 32.430 0.760 32.590 1.250 ;
      RECT 3.735 1.310 3.895 1.700 ;
      RECT 3.710 1.700 3.920 1.990 ;
      RECT 5.805 0.990 5.965 1.700 ;
      RECT 5.780 1.700 5.990 1.990 ;
      RECT 10.225 0.990 10.385 1.700 ;
      RECT 10.200 1.700 10.410 1.990 ;
      RECT 12.170 1.310 12.330 1.700 ;
      RECT 12.145 1.700 12.355 1.990 ;
      RECT 12.670 1.310 12.830 1.700 ;
      RECT 12.645 1.700 12.855 1.990 ;
      RECT 21.610 1.310 21.770 1.700 ;
      RECT 21.585 1.700 21.795 1.990 ;
      RECT 27.195 0.990 27.355 1.700 ;
      RECT 27.170 1.700 27.380 1.990 ;
      RECT 28.100 0.990 28.260 1.700 ;
      RECT 28.075 1.700 28.285 1.990 ;
      RECT 30.045 1.310 30.205 1.700 ;
      RECT 30.020 1.700 30.230 1.990 ;
      RECT 30.545 1.310 30.705 1.700 ;
      RECT 30.520 1.700 30.730 1.990 ;
      RECT 2.320 1.310 2.480 1.700 ;
      RECT 2.295 1.700 2.505 1.990 ;
      RECT 2.320 1.990 2.480 3.090 ;
      RECT 4.565 0.470 4.775 0.760 ;
      RECT 4.590 0.760 4.750 3.090 ;
      RECT 6.685 1.700 6.895 1.990 ;
      RECT 6.710 1.990 6.870 3.090 ;
      RECT 7.595 1.700 7.805 1.990 ;
      RECT 7.620 1.990 7.780 3.090 ;
      RECT 8.930 1.700 9.140 1.990 ;
      RECT 8.955 1.990 9.115 3.090 ;
      RECT 11.135 0.470 11.345 0.760 ;
      RECT 11.160 0.760 11.320 3.090 ;
      RECT 14.530 0.470 14.740 0.760 ;
      RECT 14.555 0.760 14.715 3.090 ;
      RECT 15.640 0.470 15.850 0.760 ;
      RECT 15.665 0.760 15.825 3.090 ;
      RECT 16.965 1.700 17.175 1.990 ;
      RECT 16.990 1.990 17.150 3.090 ;
      RECT 17.470 1.700 17.680 1.990 ;
      RECT 17.495 1.990 17.655 3.090 ;
      RECT 23.290 1.700 23.500 1.990 ;
      RECT 23.315 1.990 23.475 3.090 ;
      RECT 24.560 1.700 24.770 1.990 ;
      RECT 24.585 1.990 24.745 3.090 ;
      RECT 25.100 1.700 25.310 1.990 ;
      RECT 25.125 1.990 25.285 3.090 ;
      RECT 25.980 1.310 26.140 1.700 ;
      RECT 25.955 1.700 26.165 1.990 ;
      RECT 25.980 1.990 26.140 3.090 ;
      RECT 29.010 0.470 29.220 0.760 ;
      RECT 29.035 0.760 29.195 3.090 ;
      RECT 33.515 0.470 33.725 0.760 ;
      RECT 33.540 0.760 33.700 3.090 ;
      RECT 34.840 1.700 35.050 1.990 ;
      RECT 34.865 1.990 35.025 3.090 ;
      RECT 35.710 1.700 35.920 1.990 ;
      RECT 35.735 1.990 35.895 3.090 ;
      RECT 37.595 0.470 37.805 0.760 ;
      RECT 37.620 0.760 37.780 3.090 ;
      RECT 38.915 1.310 39.075 1.700 ;
      RECT 38.890 1.700 39.100 1.990 ;
      RECT 38.915 1.990 39.075 3.090 ;
      RECT 40.720 1.310 40.880 1.700 ;
      RECT 40.695 1.700 40.905 1.990 ;
      RECT 40.720 1.990 40.880 3.090 ;
      RECT 4.080 2.790 4.290 3.220 ;
      RECT 5.780 2.790 5.990 3.220 ;
      RECT 6.340 0.990 6.500 2.930 ;
      RECT 6.315 2.930 6.525 3.220 ;
      RECT 7.250 1.310 7.410 2.930 ;
      RECT 7.225 2.930 7.435 3.220 ;
      RECT 8.105 1.310 8.265 2.790 ;
      RECT 8.080 2.790 8.290 3.220 ;
      RECT 9.320 0.990 9.480 2.930 ;
      RECT 9.295 2.930 9.505 3.220 ;
      RECT 9.830 2.790 10.040 3.220 ;
      RECT 12.145 2.790 12.355 3.220 ;
      RECT 12.645 2.790 12.855 3.220 ;
      RECT 16.625 1.310 16.785 2.930 ;
      RECT 16.600 2.930 16.810 3.220 ;
      RECT 17.860 1.310 18.020 2.930 ;
      RECT 17.835 2.930 18.045 3.220 ;
      RECT 21.955 2.790 22.165 3.220 ;
      RECT 23.680 0.990 23.840 2.930 ;
      RECT 23.655 2.930 23.865 3.220 ;
      RECT 24.215 0.990 24.375 2.930 ;
      RECT 24.190 2.930 24.400 3.220 ;
      RECT 25.495 1.310 25.655 2.930 ;
      RECT 25.470 2.930 25.680 3.220 ;
      RECT 27.170 2.790 27.380 3.220 ;
      RECT 27.705 2.790 27.915 3.220 ;
      RECT 30.020 2.790 30.230 3.220 ;
      RECT 30.520 2.790 30.730 3.220 ;
      RECT 34.500 1.310 34.660 2.930 ;
      RECT 34.475 2.930 34.685 3.220 ;
      RECT 35.370 1.310 35.530 2.930 ;
      RECT 35.345 2.930 35.555 3.220 ;
      RECT 14.190 0.500 14.350 1.700 ;
      RECT 14.165 1.700 14.375 1.990 ;
      RECT 14.190 1.990 14.350 3.580 ;
      RECT 19.380 0.500 19.540 2.220 ;
      RECT 20.675 1.310 20.835 2.220 ;
      RECT 19.380 2.220 20.835 2.380 ;
      RECT 19.380 2.380 19.540 2.930 ;
      RECT 20.675 2.380 20.835 3.090 ;
      RECT 19.355 2.930 19.565 3.220 ;
      RECT 19.380 3.220 19.540 3.580 ;
      RECT 32.065 0.500 32.225 2.930 ;
      RECT 32.040 2.930 32.250 3.220 ;
      RECT 32.065 3.220 32.225 3.580 ;
      RECT 37.255 0.500 37.415 1.700 ;
      RECT 37.230 1.700 37.440 1.990 ;
      RECT 37.255 1.990 37.415 3.580 ;
      RECT 0.915 0.470 1.125 0.760 ;
      RECT 0.940 0.760 1.100 4.160 ;
      RECT 5.440 0.470 5.650 0.500 ;
      RECT 4.955 0.500 5.650 0.760 ;
      RECT 4.955 0.760 5.115 3.420 ;
      RECT 5.465 3.320 5.625 3.420 ;
      RECT 4.955 3.420 5.625 3.580 ;
      RECT 4.955 3.580 5.115 4.160 ;
      RECT 26.830 0.470 27.040 0.500 ;
      RECT 26.345 0.500 27.040 0.760 ;
      RECT 26.345 0.760 26.505 3.420 ;
      RECT 26.855 3.320 27.015 3.420 ;
      RECT 26.345 3.420 27.015 3.580 ;
      RECT 26.345 3.580 26.505 4.160 ;
      RECT 1.955 0.500 2.115 2.930 ;
      RECT 1.930 2.930 2.140 3.220 ;
      RECT 1.955 3.220 2.115 4.280 ;
      RECT 3.165 0.500 3.325 1.700 ;
      RECT 3.140 1.700 3.350 1.990 ;
      RECT 3.165 1.990 3.325 4.280 ;
      RECT 40.355 0.500 40.515 2.930 ;
      RECT 40.330 2.930 40.540 3.220 ;
      RECT 40.355 3.220 40.515 4.280 ;
      RECT 41.565 0.500 41.725 1.700 ;
      RECT 41.540 1.700 41.750 1.990 ;
      RECT 41.565 1.990 41.725 4.280 ;
      RECT 8.470 0.500 9.140 0.760 ;
      RECT 8.470 0.760 8.630 3.420 ;
      RECT 8.980 3.320 9.140 3.420 ;
      RECT 8.470 3.420 9.140 3.580 ;
      RECT 8.470 3.580 8.630 4.160 ;
      RECT 8.980 3.580 9.140 4.160 ;
      RECT 8.955 4.160 9.165 4.450 ;
      RECT 11.640 1.310 11.800 4.160 ;
      RECT 11.615 4.160 11.825 4.450 ;
      RECT 13.825 0.990 13.985 4.160 ;
      RECT 13.800 4.160 14.010 4.450 ;
      RECT 16.145 1.310 16.305 4.160 ;
      RECT 16.120 4.160 16.330 4.450 ;
      RECT 19.015 2.830 19.175 4.160 ;
      RECT 18.990 4.160 19.200 4.450 ;
      RECT 22.465 1.310 22.625 4.160 ;
      RECT 22.440 4.160 22.650 4.450 ;
      RECT 22.830 0.500 23.500 0.760 ;
      RECT 22.830 0.760 22.990 3.420 ;
      RECT 23.340 3.320 23.500 3.420 ;
      RECT 22.830 3.420 23.500 3.580 ;
      RECT 22.830 3.580 22.990 4.160 ;
      RECT 23.340 3.580 23.500 4.160 ;
      RECT 23.315 4.160 23.525 4.450 ;
      RECT 29.515 1.310 29.675 4.160 ;
      RECT 29.490 4.160 29.700 4.450 ;
      RECT 31.700 2.830 31.860 4.160 ;
      RECT 31.675 4.160 31.885 4.450 ;
      RECT 34.020 1.310 34.180 4.160 ;
      RECT 33.995 4.160 34.205 4.450 ;
      RECT 36.890 0.990 37.050 4.160 ;
      RECT 36.865 4.160 37.075 4.450 ;
      RECT 42.580 0.500 42.740 4.160 ;
      RECT 42.555 4.160 42.765 4.450 ;
      RECT 13.170 0.500 13.330 1.700 ;
      RECT 13.145 1.700 13.355 1.990 ;
      RECT 13.170 1.990 13.330 4.540 ;
      RECT 18.360 0.500 18.520 2.930 ;
      RECT 18.335 2.930 18.545 3.220 ;
      RECT 18.360 3.220 18.520 4.540 ;
      RECT 31.045 0.500 31.205 2.930 ;
      RECT 31.020 2.930 31.230 3.220 ;
      RECT 31.045 3.220 31.205 4.540 ;
      RECT 36.235 0.500 36.395 1.700 ;
      RECT 36.210 1.700 36.420 1.990 ;
      RECT 36.235 1.990 36.395 4.540 ;
    LAYER Via1 ;
      RECT 0.385 0.520 0.575 0.710 ;
      RECT 0.925 0.520 1.115 0.710 ;
      RECT 4.575 0.520 4.765 0.710 ;
      RECT 5.450 0.520 5.640 0.710 ;
      RECT 11.145 0.520 11.335 0.710 ;
      RECT 14.540 0.520 14.730 0.710 ;
      RECT 15.650 0.520 15.840 0.710 ;
      RECT 19.730 0.520 19.920 0.710 ;
      RECT 26.840 0.520 27.030 0.710 ;
      RECT 29.020 0.520 29.210 0.710 ;
      RECT 32.415 0.520 32.605 0.710 ;
      RECT 33.525 0.520 33.715 0.710 ;
      RECT 37.605 0.520 37.795 0.710 ;
      RECT 2.305 1.750 2.495 1.940 ;
      RECT 3.150 1.750 3.340 1.940 ;
      RECT 3.720 1.750 3.910 1.940 ;
      RECT 5.790 1.750 5.980 1.940 ;
      RECT 6.695 1.750 6.885 1.940 ;
      RECT 7.605 1.750 7.795 1.940 ;
      RECT 8.940 1.750 9.130 1.940 ;
      RECT 10.210 1.750 10.400 1.940 ;
      RECT 12.155 1.750 12.345 1.940 ;
      RECT 12.655 1.750 12.845 1.940 ;
      RECT 13.155 1.750 13.345 1.940 ;
      RECT 14.175 1.750 14.365 1.940 ;
      RECT 16.975 1.750 17.165 1.940 ;
      RECT 17.480 1.750 17.670 1.940 ;
      RECT 21.595 1.750 21.785 1.940 ;
      RECT 23.300 1.750 23.490 1.940 ;
      RECT 24.570 1.750 24.760 1.940 ;
      RECT 25.110 1.750 25.300 1.940 ;
      RECT 25.965 1.750 26.155 1.940 ;
      RECT 27.180 1.750 27.370 1.940 ;
      RECT 28.085 1.750 28.275 1.940 ;
      RECT 30.030 1.750 30.220 1.940 ;
      RECT 30.530 1.750 30.720 1.940 ;
      RECT 34.850 1.750 35.040 1.940 ;
      RECT 35.720 1.750 35.910 1.940 ;
      RECT 36.220 1.750 36.410 1.940 ;
      RECT 37.240 1.750 37.430 1.940 ;
      RECT 38.900 1.750 39.090 1.940 ;
      RECT 40.705 1.750 40.895 1.940 ;
      RECT 41.550 1.750 41.740 1.940 ;
      RECT 1.940 2.980 2.130 3.170 ;
      RECT 4.090 2.980 4.280 3.170 ;
      RECT 5.790 2.980 5.980 3.170 ;
      RECT 6.325 2.980 6.515 3.170 ;
      RECT 7.235 2.980 7.425 3.170 ;
      RECT 8.090 2.980 8.280 3.170 ;
      RECT 9.305 2.980 9.495 3.170 ;
      RECT 9.840 2.980 10.030 3.170 ;
      RECT 12.155 2.980 12.345 3.170 ;
      RECT 12.655 2.980 12.845 3.170 ;
      RECT 16.610 2.980 16.800 3.170 ;
      RECT 17.845 2.980 18.035 3.170 ;
      RECT 18.345 2.980 18.535 3.170 ;
      RECT 19.365 2.980 19.555 3.170 ;
      RECT 21.965 2.980 22.155 3.170 ;
      RECT 23.665 2.980 23.855 3.170 ;
      RECT 24.200 2.980 24.390 3.170 ;
      RECT 25.480 2.980 25.670 3.170 ;
      RECT 27.180 2.980 27.370 3.170 ;
      RECT 27.715 2.980 27.905 3.170 ;
      RECT 30.030 2.980 30.220 3.170 ;
      RECT 30.530 2.980 30.720 3.170 ;
      RECT 31.030 2.980 31.220 3.170 ;
      RECT 32.050 2.980 32.240 3.170 ;
      RECT 34.485 2.980 34.675 3.170 ;
      RECT 35.355 2.980 35.545 3.170 ;
      RECT 40.340 2.980 40.530 3.170 ;
      RECT 8.965 4.210 9.155 4.400 ;
      RECT 11.625 4.210 11.815 4.400 ;
      RECT 13.810 4.210 14.000 4.400 ;
      RECT 16.130 4.210 16.320 4.400 ;
      RECT 19.000 4.210 19.190 4.400 ;
      RECT 22.450 4.210 22.640 4.400 ;
      RECT 23.325 4.210 23.515 4.400 ;
      RECT 29.500 4.210 29.690 4.400 ;
      RECT 31.685 4.210 31.875 4.400 ;
      RECT 34.005 4.210 34.195 4.400 ;
      RECT 36.875 4.210 37.065 4.400 ;
      RECT 42.565 4.210 42.755 4.400 ;
      RECT 43.105 4.210 43.295 4.400 ;
    LAYER Metal2 ;
      RECT 0.380 0.105 29.215 0.305 ;
      RECT 0.380 0.305 0.580 0.515 ;
      RECT 11.140 0.305 11.340 0.515 ;
      RECT 29.015 0.305 29.215 0.515 ;
      RECT 0.335 0.515 0.625 0.715 ;
      RECT 0.835 0.515 1.555 0.715 ;
      RECT 4.310 0.515 5.030 0.715 ;
      RECT 5.400 0.515 5.690 0.715 ;
      RECT 11.095 0.515 11.385 0.715 ;
      RECT 14.490 0.515 14.780 0.715 ;
      RECT 15.600 0.515 15.890 0.715 ;
      RECT 19.465 0.515 20.185 0.715 ;
      RECT 26.575 0.515 27.295 0.715 ;
      RECT 28.970 0.515 29.260 0.715 ;
      RECT 32.365 0.515 32.655 0.715 ;
      RECT 33.475 0.515 33.765 0.715 ;
      RECT 37.340 0.515 38.060 0.715 ;
      RECT 5.445 0.715 5.645 0.925 ;
      RECT 14.535 0.715 14.735 0.925 ;
      RECT 15.645 0.715 15.845 0.925 ;
      RECT 32.410 0.715 32.610 0.925 ;
      RECT 33.520 0.715 33.720 0.925 ;
      RECT 5.445 0.925 33.720 1.125 ;
      RECT 2.300 1.335 35.045 1.535 ;
      RECT 2.300 1.535 2.500 1.745 ;
      RECT 3.145 1.535 3.345 1.745 ;
      RECT 3.715 1.535 3.915 1.745 ;
      RECT 6.690 1.535 6.890 1.745 ;
      RECT 12.150 1.535 12.350 1.745 ;
      RECT 16.970 1.535 17.170 1.745 ;
      RECT 25.105 1.535 25.305 1.745 ;
      RECT 28.080 1.535 28.280 1.745 ;
      RECT 30.025 1.535 30.225 1.745 ;
      RECT 34.845 1.535 35.045 1.745 ;
      RECT 2.255 1.745 2.545 1.945 ;
      RECT 3.100 1.745 3.390 1.945 ;
      RECT 3.670 1.745 3.960 1.945 ;
      RECT 5.525 1.745 6.245 1.945 ;
      RECT 6.645 1.745 6.935 1.945 ;
      RECT 7.555 1.745 7.845 1.945 ;
      RECT 8.675 1.745 9.395 1.945 ;
      RECT 10.160 1.745 10.450 1.945 ;
      RECT 12.105 1.745 12.395 1.945 ;
      RECT 12.605 1.745 12.895 1.945 ;
      RECT 13.105 1.745 13.825 1.945 ;
      RECT 14.035 1.745 14.755 1.945 ;
      RECT 16.925 1.745 17.215 1.945 ;
      RECT 17.430 1.745 17.720 1.945 ;
      RECT 21.545 1.745 21.835 1.945 ;
      RECT 23.035 1.745 23.755 1.945 ;
      RECT 24.520 1.745 24.810 1.945 ;
      RECT 25.060 1.745 25.350 1.945 ;
      RECT 25.700 1.745 26.420 1.945 ;
      RECT 26.915 1.745 27.635 1.945 ;
      RECT 28.035 1.745 28.325 1.945 ;
      RECT 29.980 1.745 30.270 1.945 ;
      RECT 30.480 1.745 30.770 1.945 ;
      RECT 34.800 1.745 35.090 1.945 ;
      RECT 35.670 1.745 35.960 1.945 ;
      RECT 36.170 1.745 36.890 1.945 ;
      RECT 37.100 1.745 37.820 1.945 ;
      RECT 38.635 1.745 39.355 1.945 ;
      RECT 40.655 1.745 40.945 1.945 ;
      RECT 41.500 1.745 41.790 1.945 ;
      RECT 7.600 1.945 7.800 2.155 ;
      RECT 10.205 1.945 10.405 2.155 ;
      RECT 12.650 1.945 12.850 2.155 ;
      RECT 17.475 1.945 17.675 2.155 ;
      RECT 21.590 1.945 21.790 2.155 ;
      RECT 24.565 1.945 24.765 2.155 ;
      RECT 30.525 1.945 30.725 2.155 ;
      RECT 35.715 1.945 35.915 2.155 ;
      RECT 40.700 1.945 40.900 2.155 ;
      RECT 41.545 1.945 41.745 2.155 ;
      RECT 7.600 2.155 41.745 2.355 ;
      RECT 5.785 2.565 32.245 2.765 ;
      RECT 5.785 2.765 5.985 2.975 ;
      RECT 8.085 2.765 8.285 2.975 ;
      RECT 23.660 2.765 23.860 2.975 ;
      RECT 31.025 2.765 31.225 2.975 ;
      RECT 32.045 2.765 32.245 2.975 ;
      RECT 1.675 2.975 2.395 3.175 ;
      RECT 3.825 2.975 4.545 3.175 ;
      RECT 5.740 2.975 6.030 3.175 ;
      RECT 6.240 2.975 6.960 3.175 ;
      RECT 7.185 2.975 7.475 3.175 ;
      RECT 8.040 2.975 8.330 3.175 ;
      RECT 8.860 2.975 9.580 3.175 ;
      RECT 9.790 2.975 10.080 3.175 ;
      RECT 11.675 2.975 12.395 3.175 ;
      RECT 12.605 2.975 12.895 3.175 ;
      RECT 16.345 2.975 17.065 3.175 ;
      RECT 17.795 2.975 18.085 3.175 ;
      RECT 18.295 2.975 19.015 3.175 ;
      RECT 19.225 2.975 19.945 3.175 ;
      RECT 21.915 2.975 22.205 3.175 ;
      RECT 23.615 2.975 23.905 3.175 ;
      RECT 24.150 2.975 24.440 3.175 ;
      RECT 25.215 2.975 25.935 3.175 ;
      RECT 26.700 2.975 27.420 3.175 ;
      RECT 27.630 2.975 28.350 3.175 ;
      RECT 29.550 2.975 30.270 3.175 ;
      RECT 30.480 2.975 30.770 3.175 ;
      RECT 30.980 2.975 31.270 3.175 ;
      RECT 32.000 2.975 32.290 3.175 ;
      RECT 34.220 2.975 34.940 3.175 ;
      RECT 35.305 2.975 35.595 3.175 ;
      RECT 40.290 2.975 40.580 3.175 ;
      RECT 7.230 3.175 7.430 3.385 ;
      RECT 9.835 3.175 10.035 3.385 ;
      RECT 12.650 3.175 12.850 3.385 ;
      RECT 17.840 3.175 18.040 3.385 ;
      RECT 21.960 3.175 22.160 3.385 ;
      RECT 24.195 3.175 24.395 3.385 ;
      RECT 30.525 3.175 30.725 3.385 ;
      RECT 35.350 3.175 35.550 3.385 ;
      RECT 40.335 3.175 40.535 3.385 ;
      RECT 7.230 3.385 40.535 3.585 ;
      RECT 13.805 3.795 34.200 3.995 ;
      RECT 13.805 3.995 14.005 4.205 ;
      RECT 16.125 3.995 16.325 4.205 ;
      RECT 23.320 3.995 23.520 4.205 ;
      RECT 31.680 3.995 31.880 4.205 ;
      RECT 34.000 3.995 34.200 4.205 ;
      RECT 8.700 4.205 9.420 4.405 ;
      RECT 11.575 4.205 11.865 4.405 ;
      RECT 13.760 4.205 14.050 4.405 ;
      RECT 16.080 4.205 16.370 4.405 ;
      RECT 18.735 4.205 19.455 4.405 ;
      RECT 22.185 4.205 22.905 4.405 ;
      RECT 23.275 4.205 23.565 4.405 ;
      RECT 29.450 4.205 29.740 4.405 ;
      RECT 31.635 4.205 31.925 4.405 ;
      RECT 33.955 4.205 34.245 4.405 ;
      RECT 36.610 4.205 37.330 4.405 ;
      RECT 42.125 4.205 42.845 4.405 ;
      RECT 43.055 4.205 43.345 4.405 ;
      RECT 11.620 4.405 11.820 4.615 ;
      RECT 29.495 4.405 29.695 4.615 ;
      RECT 43.100 4.405 43.300 4.615 ;
      RECT 11.620 4.615 43.300 4.815 ;
    LAYER Via2 ;
      RECT 0.925 0.520 1.115 0.710 ;
      RECT 4.575 0.520 4.765 0.710 ;
      RECT 19.730 0.520 19.920 0.710 ;
      RECT 26.840 0.520 27.030 0.710 ;
      RECT 37.605 0.520 37.795 0.710 ;
      RECT 5.790 1.750 5.980 1.940 ;
      RECT 8.940 1.750 9.130 1.940 ;
      RECT 13.155 1.750 13.345 1.940 ;
      RECT 14.175 1.750 14.365 1.940 ;
      RECT 23.300 1.750 23.490 1.940 ;
      RECT 25.965 1.750 26.155 1.940 ;
      RECT 27.180 1.750 27.370 1.940 ;
      RECT 36.220 1.750 36.410 1.940 ;
      RECT 37.240 1.750 37.430 1.940 ;
      RECT 38.900 1.750 39.090 1.940 ;
      RECT 1.940 2.980 2.130 3.170 ;
      RECT 4.090 2.980 4.280 3.170 ;
      RECT 6.325 2.980 6.515 3.170 ;
      RECT 9.305 2.980 9.495 3.170 ;
      RECT 12.155 2.980 12.345 3.170 ;
      RECT 16.610 2.980 16.800 3.170 ;
      RECT 18.345 2.980 18.535 3.170 ;
      RECT 19.365 2.980 19.555 3.170 ;
      RECT 25.480 2.980 25.670 3.170 ;
      RECT 27.180 2.980 27.370 3.170 ;
      RECT 27.715 2.980 27.905 3.170 ;
      RECT 30.030 2.980 30.220 3.170 ;
      RECT 34.485 2.980 34.675 3.170 ;
      RECT 8.965 4.210 9.155 4.400 ;
      RECT 19.000 4.210 19.190 4.400 ;
      RECT 22.450 4.210 22.640 4.400 ;
      RECT 36.875 4.210 37.065 4.400 ;
      RECT 42.565 4.210 42.755 4.400 ;
    LAYER Metal3 ;
      RECT 0.920 0.105 4.770 0.305 ;
      RECT 0.920 0.305 1.120 0.515 ;
      RECT 4.570 0.305 4.770 0.515 ;
      RECT 0.875 0.515 1.165 0.715 ;
      RECT 4.525 0.515 4.815 0.715 ;
      RECT 19.680 0.515 19.970 0.715 ;
      RECT 26.790 0.515 27.080 0.715 ;
      RECT 37.555 0.515 37.845 0.715 ;
      RECT 19.725 0.715 19.925 0.925 ;
      RECT 26.835 0.715 27.035 0.925 ;
      RECT 37.600 0.715 37.800 0.925 ;
      RECT 19.725 0.925 37.800 1.125 ;
      RECT 5.785 1.335 26.160 1.535 ;
      RECT 5.785 1.535 5.985 1.745 ;
      RECT 13.150 1.535 13.350 1.745 ;
      RECT 14.170 1.535 14.370 1.745 ;
      RECT 23.295 1.535 23.495 1.745 ;
      RECT 25.960 1.535 26.160 1.745 ;
      RECT 5.740 1.745 6.030 1.945 ;
      RECT 8.890 1.745 9.180 1.945 ;
      RECT 13.105 1.745 13.395 1.945 ;
      RECT 14.125 1.745 14.415 1.945 ;
      RECT 23.250 1.745 23.540 1.945 ;
      RECT 25.915 1.745 26.205 1.945 ;
      RECT 27.130 1.745 27.420 1.945 ;
      RECT 36.170 1.745 36.460 1.945 ;
      RECT 37.190 1.745 37.480 1.945 ;
      RECT 38.850 1.745 39.140 1.945 ;
      RECT 8.935 1.945 9.135 2.155 ;
      RECT 27.175 1.945 27.375 2.155 ;
      RECT 36.215 1.945 36.415 2.155 ;
      RECT 37.235 1.945 37.435 2.155 ;
      RECT 38.895 1.945 39.095 2.155 ;
      RECT 8.935 2.155 39.095 2.355 ;
      RECT 1.935 2.565 34.680 2.765 ;
      RECT 1.935 2.765 2.135 2.975 ;
      RECT 4.085 2.765 4.285 2.975 ;
      RECT 6.320 2.765 6.520 2.975 ;
      RECT 12.150 2.765 12.350 2.975 ;
      RECT 16.605 2.765 16.805 2.975 ;
      RECT 25.475 2.765 25.675 2.975 ;
      RECT 27.710 2.765 27.910 2.975 ;
      RECT 30.025 2.765 30.225 2.975 ;
      RECT 34.480 2.765 34.680 2.975 ;
      RECT 1.890 2.975 2.180 3.175 ;
      RECT 4.040 2.975 4.330 3.175 ;
      RECT 6.275 2.975 6.565 3.175 ;
      RECT 9.255 2.975 9.545 3.175 ;
      RECT 12.105 2.975 12.395 3.175 ;
      RECT 16.560 2.975 16.850 3.175 ;
      RECT 18.295 2.975 18.585 3.175 ;
      RECT 19.315 2.975 19.605 3.175 ;
      RECT 25.430 2.975 25.720 3.175 ;
      RECT 27.130 2.975 27.420 3.175 ;
      RECT 27.665 2.975 27.955 3.175 ;
      RECT 29.980 2.975 30.270 3.175 ;
      RECT 34.435 2.975 34.725 3.175 ;
      RECT 9.300 3.175 9.500 3.385 ;
      RECT 18.340 3.175 18.540 3.385 ;
      RECT 19.360 3.175 19.560 3.385 ;
      RECT 27.175 3.175 27.375 3.385 ;
      RECT 9.300 3.385 27.375 3.585 ;
      RECT 8.960 3.795 37.070 3.995 ;
      RECT 8.960 3.995 9.160 4.205 ;
      RECT 18.995 3.995 19.195 4.205 ;
      RECT 36.870 3.995 37.070 4.205 ;
      RECT 8.915 4.205 9.205 4.405 ;
      RECT 18.950 4.205 19.240 4.405 ;
      RECT 22.400 4.205 22.690 4.405 ;
      RECT 36.825 4.205 37.115 4.405 ;
      RECT 42.515 4.205 42.805 4.405 ;
      RECT 22.445 4.405 22.645 4.615 ;
      RECT 42.560 4.405 42.760 4.615 ;
      RECT 22.445 4.615 42.760 4.815 ;
  END
END jt_dicedff_1

END LIBRARY
