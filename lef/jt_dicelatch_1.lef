VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jt_dicelatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jt_dicelatch_1 0 0 ;
  SIZE 24.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE JotileSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.280 1.310 3.740 1.440 ;
        RECT 3.255 1.440 3.740 1.570 ;
        RECT 3.255 1.570 3.465 2.245 ;
        RECT 3.280 2.245 3.440 2.830 ;
        RECT 3.280 2.830 3.740 3.090 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.220 1.310 21.680 1.570 ;
        RECT 21.520 1.570 21.680 1.955 ;
        RECT 21.495 1.955 21.705 2.245 ;
        RECT 21.520 2.245 21.680 2.520 ;
        RECT 21.495 2.520 21.705 2.830 ;
        RECT 21.220 2.830 21.705 2.960 ;
        RECT 21.220 2.960 21.680 3.090 ;
    END
  END D1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.200 0.990 5.460 1.250 ;
        RECT 5.200 1.250 5.360 1.955 ;
        RECT 5.175 1.955 5.385 2.245 ;
        RECT 5.200 2.245 5.360 2.830 ;
        RECT 5.200 2.830 5.460 3.090 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.500 0.990 19.760 1.250 ;
        RECT 19.600 1.250 19.760 2.795 ;
        RECT 19.575 2.795 19.785 2.830 ;
        RECT 19.500 2.830 19.785 3.085 ;
        RECT 19.500 3.085 19.760 3.090 ;
    END
  END G1
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.920 0.500 12.080 4.055 ;
        RECT 11.895 4.055 12.105 4.345 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.880 0.500 13.040 4.055 ;
        RECT 12.855 4.055 13.065 4.345 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.925 3.320 3.085 4.820 ;
        RECT 3.435 3.560 3.595 4.820 ;
        RECT 5.060 3.540 5.220 4.820 ;
        RECT 6.285 3.600 6.445 4.820 ;
        RECT 10.100 3.320 10.260 4.820 ;
        RECT 11.410 3.340 11.570 4.820 ;
        RECT 13.390 3.340 13.550 4.820 ;
        RECT 14.505 3.320 14.665 4.820 ;
        RECT 18.515 3.600 18.675 4.820 ;
        RECT 19.740 3.540 19.900 4.820 ;
        RECT 21.365 3.560 21.525 4.820 ;
        RECT 21.875 3.320 22.035 4.820 ;
        RECT 0.000 4.820 24.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 24.960 0.220 ;
        RECT 2.925 0.220 3.085 0.760 ;
        RECT 5.060 0.220 5.220 0.760 ;
        RECT 8.770 0.220 8.930 0.760 ;
        RECT 10.610 0.220 10.770 0.760 ;
        RECT 13.995 0.220 14.155 0.760 ;
        RECT 16.030 0.220 16.190 0.760 ;
        RECT 19.740 0.220 19.900 0.760 ;
        RECT 21.875 0.220 22.035 0.760 ;
        RECT 3.435 0.220 3.595 1.100 ;
        RECT 6.285 0.220 6.445 1.100 ;
        RECT 11.410 0.220 11.570 1.100 ;
        RECT 13.390 0.220 13.550 1.100 ;
        RECT 18.515 0.220 18.675 1.100 ;
        RECT 21.365 0.220 21.525 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.535 0.780 2.745 1.250 ;
      RECT 22.215 0.470 22.425 0.760 ;
      RECT 22.240 0.760 22.400 1.250 ;
      RECT 0.355 0.470 0.565 0.760 ;
      RECT 0.380 0.760 0.540 1.570 ;
      RECT 7.390 0.470 7.600 0.760 ;
      RECT 7.415 0.760 7.575 1.570 ;
      RECT 7.870 0.880 8.080 1.170 ;
      RECT 7.895 1.170 8.055 1.570 ;
      RECT 16.880 0.880 17.090 1.170 ;
      RECT 16.905 1.170 17.065 1.570 ;
      RECT 17.360 0.470 17.570 0.760 ;
      RECT 17.385 0.760 17.545 1.570 ;
      RECT 24.395 0.880 24.605 1.170 ;
      RECT 24.420 1.170 24.580 1.570 ;
      RECT 9.955 0.990 10.115 1.290 ;
      RECT 9.930 1.290 10.140 1.580 ;
      RECT 1.910 0.990 2.070 2.110 ;
      RECT 1.885 2.110 2.095 2.400 ;
      RECT 15.380 0.990 15.540 2.520 ;
      RECT 15.355 2.520 15.565 2.810 ;
      RECT 0.840 1.290 1.050 1.580 ;
      RECT 0.865 1.580 1.025 3.090 ;
      RECT 4.820 0.990 4.980 1.290 ;
      RECT 4.795 1.290 5.005 1.580 ;
      RECT 4.820 1.580 4.980 3.090 ;
      RECT 6.455 1.310 6.615 1.700 ;
      RECT 6.430 1.700 6.640 1.990 ;
      RECT 6.455 1.990 6.615 3.090 ;
      RECT 9.930 2.520 10.140 3.090 ;
      RECT 11.555 1.310 11.715 2.110 ;
      RECT 11.530 2.110 11.740 2.400 ;
      RECT 11.555 2.400 11.715 3.090 ;
      RECT 14.625 1.290 14.835 1.580 ;
      RECT 14.650 1.580 14.810 3.090 ;
      RECT 18.345 1.310 18.505 1.700 ;
      RECT 18.320 1.700 18.530 1.990 ;
      RECT 18.345 1.990 18.505 3.090 ;
      RECT 19.980 0.990 20.140 1.700 ;
      RECT 19.955 1.700 20.165 1.990 ;
      RECT 19.980 1.990 20.140 3.090 ;
      RECT 23.060 2.110 23.270 2.400 ;
      RECT 23.085 2.400 23.245 3.090 ;
      RECT 23.935 1.310 24.095 1.700 ;
      RECT 23.910 1.700 24.120 1.990 ;
      RECT 23.935 1.990 24.095 3.090 ;
      RECT 2.055 2.700 2.265 3.220 ;
      RECT 13.245 1.310 13.405 2.830 ;
      RECT 13.245 2.830 13.915 2.930 ;
      RECT 13.245 2.930 13.940 3.090 ;
      RECT 13.730 3.090 13.940 3.220 ;
      RECT 22.720 0.990 22.880 2.930 ;
      RECT 22.695 2.930 22.905 3.220 ;
      RECT 9.590 0.500 9.750 2.110 ;
      RECT 9.565 2.110 9.775 2.400 ;
      RECT 9.590 2.400 9.750 3.580 ;
      RECT 15.015 0.500 15.175 2.930 ;
      RECT 14.990 2.930 15.200 3.220 ;
      RECT 15.015 3.220 15.175 3.580 ;
      RECT 0.380 2.830 0.540 3.340 ;
      RECT 0.355 3.340 0.565 3.630 ;
      RECT 7.415 2.830 7.575 3.340 ;
      RECT 7.390 3.340 7.600 3.630 ;
      RECT 8.940 0.990 9.100 3.340 ;
      RECT 8.915 3.340 9.125 3.630 ;
      RECT 15.860 0.990 16.020 3.340 ;
      RECT 15.835 3.340 16.045 3.630 ;
      RECT 17.385 2.830 17.545 3.340 ;
      RECT 17.360 3.340 17.570 3.630 ;
      RECT 22.240 2.830 22.400 3.340 ;
      RECT 22.215 3.340 22.425 3.630 ;
      RECT 5.665 0.500 5.825 0.880 ;
      RECT 5.640 0.880 5.850 1.580 ;
      RECT 5.665 1.580 5.825 3.340 ;
      RECT 5.640 3.340 5.850 3.630 ;
      RECT 5.665 3.630 5.825 3.800 ;
      RECT 20.345 0.500 20.505 0.880 ;
      RECT 20.320 0.880 20.530 1.170 ;
      RECT 20.345 1.170 20.505 3.340 ;
      RECT 20.320 3.340 20.530 3.630 ;
      RECT 20.345 3.630 20.505 3.800 ;
      RECT 2.560 2.830 2.720 3.750 ;
      RECT 2.535 3.750 2.745 4.040 ;
      RECT 4.430 0.470 4.640 0.760 ;
      RECT 4.455 0.760 4.615 3.750 ;
      RECT 4.430 3.750 4.640 4.040 ;
      RECT 7.895 2.830 8.055 3.750 ;
      RECT 7.870 3.750 8.080 4.040 ;
      RECT 10.465 0.990 10.625 3.750 ;
      RECT 10.440 3.750 10.650 4.040 ;
      RECT 14.140 0.990 14.300 3.750 ;
      RECT 14.115 3.750 14.325 4.040 ;
      RECT 16.905 2.830 17.065 3.750 ;
      RECT 16.880 3.750 17.090 4.040 ;
      RECT 19.110 0.470 19.320 0.760 ;
      RECT 19.135 0.760 19.295 1.700 ;
      RECT 19.110 1.700 19.320 1.990 ;
      RECT 19.135 1.990 19.295 3.750 ;
      RECT 19.110 3.750 19.320 4.040 ;
      RECT 24.420 2.830 24.580 3.750 ;
      RECT 24.395 3.750 24.605 4.040 ;
      RECT 1.230 0.500 1.900 0.760 ;
      RECT 1.230 0.760 1.390 2.520 ;
      RECT 1.205 2.520 1.415 2.810 ;
      RECT 1.230 2.810 1.390 3.420 ;
      RECT 1.740 3.320 1.900 3.420 ;
      RECT 1.230 3.420 1.900 3.580 ;
      RECT 1.230 3.580 1.390 4.160 ;
      RECT 3.945 0.500 4.105 1.290 ;
      RECT 3.920 1.290 4.130 1.580 ;
      RECT 3.945 1.580 4.105 4.160 ;
      RECT 20.855 0.500 21.015 1.700 ;
      RECT 20.830 1.700 21.040 1.990 ;
      RECT 20.855 1.990 21.015 4.160 ;
      RECT 23.060 0.500 23.730 0.760 ;
      RECT 23.570 0.760 23.730 1.290 ;
      RECT 23.545 1.290 23.755 1.580 ;
      RECT 23.060 3.320 23.220 3.420 ;
      RECT 23.570 1.580 23.730 3.420 ;
      RECT 23.060 3.420 23.730 3.580 ;
      RECT 23.570 3.580 23.730 4.160 ;
      RECT 6.935 1.310 7.095 4.160 ;
      RECT 6.910 4.160 7.120 4.450 ;
      RECT 17.865 1.310 18.025 2.520 ;
      RECT 17.840 2.520 18.050 2.810 ;
      RECT 17.865 2.810 18.025 4.160 ;
      RECT 17.840 4.160 18.050 4.450 ;
      RECT 8.260 0.500 8.420 2.110 ;
      RECT 8.235 2.110 8.445 2.400 ;
      RECT 8.260 2.400 8.420 4.540 ;
      RECT 16.540 0.500 16.700 2.930 ;
      RECT 16.515 2.930 16.725 3.220 ;
      RECT 16.540 3.220 16.700 4.540 ;
    LAYER Via1 ;
      RECT 0.365 0.520 0.555 0.710 ;
      RECT 4.440 0.520 4.630 0.710 ;
      RECT 7.400 0.520 7.590 0.710 ;
      RECT 17.370 0.520 17.560 0.710 ;
      RECT 19.120 0.520 19.310 0.710 ;
      RECT 22.225 0.520 22.415 0.710 ;
      RECT 2.545 0.930 2.735 1.120 ;
      RECT 5.650 0.930 5.840 1.120 ;
      RECT 7.880 0.930 8.070 1.120 ;
      RECT 16.890 0.930 17.080 1.120 ;
      RECT 20.330 0.930 20.520 1.120 ;
      RECT 24.405 0.930 24.595 1.120 ;
      RECT 0.850 1.340 1.040 1.530 ;
      RECT 3.930 1.340 4.120 1.530 ;
      RECT 4.805 1.340 4.995 1.530 ;
      RECT 5.650 1.340 5.840 1.530 ;
      RECT 9.940 1.340 10.130 1.530 ;
      RECT 14.635 1.340 14.825 1.530 ;
      RECT 23.555 1.340 23.745 1.530 ;
      RECT 3.265 1.750 3.455 1.940 ;
      RECT 6.440 1.750 6.630 1.940 ;
      RECT 18.330 1.750 18.520 1.940 ;
      RECT 19.120 1.750 19.310 1.940 ;
      RECT 19.965 1.750 20.155 1.940 ;
      RECT 20.840 1.750 21.030 1.940 ;
      RECT 23.920 1.750 24.110 1.940 ;
      RECT 1.895 2.160 2.085 2.350 ;
      RECT 8.245 2.160 8.435 2.350 ;
      RECT 9.575 2.160 9.765 2.350 ;
      RECT 11.540 2.160 11.730 2.350 ;
      RECT 23.070 2.160 23.260 2.350 ;
      RECT 1.215 2.570 1.405 2.760 ;
      RECT 9.940 2.570 10.130 2.760 ;
      RECT 15.365 2.570 15.555 2.760 ;
      RECT 17.850 2.570 18.040 2.760 ;
      RECT 21.505 2.570 21.695 2.760 ;
      RECT 2.065 2.980 2.255 3.170 ;
      RECT 13.740 2.980 13.930 3.170 ;
      RECT 15.000 2.980 15.190 3.170 ;
      RECT 16.525 2.980 16.715 3.170 ;
      RECT 22.705 2.980 22.895 3.170 ;
      RECT 0.365 3.390 0.555 3.580 ;
      RECT 5.650 3.390 5.840 3.580 ;
      RECT 7.400 3.390 7.590 3.580 ;
      RECT 8.925 3.390 9.115 3.580 ;
      RECT 15.845 3.390 16.035 3.580 ;
      RECT 17.370 3.390 17.560 3.580 ;
      RECT 20.330 3.390 20.520 3.580 ;
      RECT 22.225 3.390 22.415 3.580 ;
      RECT 2.545 3.800 2.735 3.990 ;
      RECT 4.440 3.800 4.630 3.990 ;
      RECT 7.880 3.800 8.070 3.990 ;
      RECT 10.450 3.800 10.640 3.990 ;
      RECT 14.125 3.800 14.315 3.990 ;
      RECT 16.890 3.800 17.080 3.990 ;
      RECT 19.120 3.800 19.310 3.990 ;
      RECT 24.405 3.800 24.595 3.990 ;
      RECT 6.920 4.210 7.110 4.400 ;
      RECT 17.850 4.210 18.040 4.400 ;
    LAYER Metal2 ;
      RECT 0.315 0.515 17.610 0.715 ;
      RECT 19.070 0.515 22.465 0.715 ;
      RECT 2.495 0.925 5.890 1.125 ;
      RECT 7.830 0.925 24.645 1.125 ;
      RECT 0.800 1.335 4.170 1.535 ;
      RECT 4.755 1.335 5.890 1.535 ;
      RECT 9.890 1.335 23.795 1.535 ;
      RECT 3.215 1.745 18.570 1.945 ;
      RECT 19.070 1.745 20.205 1.945 ;
      RECT 20.790 1.745 24.160 1.945 ;
      RECT 1.845 2.155 23.310 2.355 ;
      RECT 1.165 2.565 15.605 2.765 ;
      RECT 17.800 2.565 21.745 2.765 ;
      RECT 2.015 2.975 22.945 3.175 ;
      RECT 0.315 3.385 17.610 3.585 ;
      RECT 20.280 3.385 22.465 3.585 ;
      RECT 2.495 3.795 4.680 3.995 ;
      RECT 7.830 3.795 24.645 3.995 ;
      RECT 6.870 4.205 18.090 4.405 ;
  END
END jt_dicelatch_1

END LIBRARY
