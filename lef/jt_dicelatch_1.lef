VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jt_dicelatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jt_dicelatch_1 0 0 ;
  SIZE 22.560 BY 5.040 ;
  SYMMETRY X Y ;
  SITE JotileSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 0.585 1.405 ;
        RECT 0.400 1.405 0.560 3.090 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.975 1.115 22.185 1.405 ;
        RECT 22.000 1.405 22.160 3.090 ;
    END
  END D1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.990 1.520 1.115 ;
        RECT 1.335 1.115 1.545 1.405 ;
        RECT 1.360 1.405 1.520 3.090 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.040 0.990 21.200 2.795 ;
        RECT 21.015 2.795 21.225 3.085 ;
        RECT 21.040 3.085 21.200 3.090 ;
    END
  END G1
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.480 0.500 10.640 4.055 ;
        RECT 10.455 4.055 10.665 4.345 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.920 0.500 12.080 4.055 ;
        RECT 11.895 4.055 12.105 4.345 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.280 3.540 1.440 4.820 ;
        RECT 2.300 3.540 2.460 4.820 ;
        RECT 3.320 3.560 3.480 4.820 ;
        RECT 5.470 3.320 5.630 4.820 ;
        RECT 8.520 3.320 8.680 4.820 ;
        RECT 9.970 3.340 10.130 4.820 ;
        RECT 12.430 3.340 12.590 4.820 ;
        RECT 13.840 3.320 14.000 4.820 ;
        RECT 16.890 3.320 17.050 4.820 ;
        RECT 19.040 3.560 19.200 4.820 ;
        RECT 20.060 3.540 20.220 4.820 ;
        RECT 21.080 3.540 21.240 4.820 ;
        RECT 0.000 4.820 22.560 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 22.560 0.220 ;
        RECT 1.280 0.220 1.440 0.760 ;
        RECT 2.300 0.220 2.460 0.760 ;
        RECT 5.470 0.220 5.630 0.760 ;
        RECT 8.520 0.220 8.680 0.760 ;
        RECT 13.840 0.220 14.000 0.760 ;
        RECT 16.890 0.220 17.050 0.760 ;
        RECT 20.060 0.220 20.220 0.760 ;
        RECT 21.080 0.220 21.240 0.760 ;
        RECT 3.320 0.220 3.480 1.100 ;
        RECT 9.970 0.220 10.130 1.100 ;
        RECT 12.430 0.220 12.590 1.100 ;
        RECT 19.040 0.220 19.200 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.275 0.975 5.485 1.405 ;
      RECT 8.640 0.975 8.850 1.405 ;
      RECT 13.670 0.975 13.880 1.405 ;
      RECT 17.035 0.975 17.245 1.405 ;
      RECT 3.970 1.310 4.130 1.875 ;
      RECT 3.945 1.875 4.155 2.165 ;
      RECT 3.970 2.165 4.130 3.090 ;
      RECT 18.390 1.310 18.550 1.875 ;
      RECT 18.365 1.875 18.575 2.165 ;
      RECT 18.390 2.165 18.550 3.090 ;
      RECT 4.770 2.785 5.030 3.135 ;
      RECT 5.250 2.785 5.510 3.135 ;
      RECT 17.010 2.785 17.270 3.135 ;
      RECT 17.490 2.785 17.750 3.135 ;
      RECT 4.820 0.990 4.980 1.980 ;
      RECT 9.030 0.500 9.190 1.980 ;
      RECT 10.115 1.310 10.275 1.980 ;
      RECT 4.820 1.980 10.275 2.140 ;
      RECT 9.030 2.140 9.190 2.355 ;
      RECT 9.005 2.355 9.215 2.645 ;
      RECT 10.115 2.140 10.275 3.090 ;
      RECT 9.030 2.645 9.190 3.580 ;
      RECT 12.285 1.310 12.445 1.980 ;
      RECT 13.330 0.500 13.490 1.980 ;
      RECT 17.540 0.990 17.700 1.980 ;
      RECT 12.285 1.980 17.700 2.140 ;
      RECT 12.285 2.140 12.445 3.090 ;
      RECT 13.330 2.140 13.490 3.275 ;
      RECT 13.305 3.275 13.515 3.565 ;
      RECT 13.330 3.565 13.490 3.580 ;
      RECT 1.790 0.500 1.950 0.975 ;
      RECT 1.765 0.975 1.975 1.265 ;
      RECT 1.790 1.265 1.950 1.980 ;
      RECT 2.470 0.990 2.630 1.980 ;
      RECT 1.790 1.980 2.630 2.140 ;
      RECT 2.470 2.140 2.630 3.090 ;
      RECT 1.790 2.140 1.950 3.800 ;
      RECT 2.810 0.500 2.970 1.360 ;
      RECT 3.490 1.310 3.650 1.360 ;
      RECT 2.810 1.360 3.650 1.520 ;
      RECT 3.490 1.520 3.650 1.570 ;
      RECT 2.810 1.520 2.970 3.510 ;
      RECT 2.785 3.510 2.995 3.800 ;
      RECT 18.870 1.310 19.030 1.360 ;
      RECT 19.550 0.500 19.710 1.360 ;
      RECT 18.870 1.360 19.710 1.520 ;
      RECT 18.870 1.520 19.030 1.570 ;
      RECT 19.550 1.520 19.710 3.510 ;
      RECT 19.525 3.510 19.735 3.800 ;
      RECT 20.570 0.500 20.730 0.975 ;
      RECT 20.545 0.975 20.755 1.265 ;
      RECT 19.890 0.990 20.050 1.980 ;
      RECT 20.570 1.265 20.730 1.980 ;
      RECT 19.890 1.980 20.730 2.140 ;
      RECT 19.890 2.140 20.050 3.090 ;
      RECT 20.570 2.140 20.730 3.800 ;
      RECT 0.770 0.500 0.930 1.875 ;
      RECT 0.745 1.875 0.955 2.165 ;
      RECT 0.770 2.165 0.930 4.160 ;
      RECT 4.365 0.475 4.575 0.500 ;
      RECT 4.140 0.500 4.810 0.760 ;
      RECT 4.140 0.760 4.575 0.765 ;
      RECT 4.140 0.765 4.550 1.100 ;
      RECT 4.390 1.100 4.550 2.320 ;
      RECT 4.390 2.320 8.825 2.480 ;
      RECT 8.665 2.480 8.825 3.090 ;
      RECT 4.390 2.480 4.550 3.320 ;
      RECT 4.140 3.320 4.810 3.720 ;
      RECT 4.140 3.720 4.550 4.160 ;
      RECT 17.710 0.500 18.380 0.760 ;
      RECT 17.970 0.760 18.380 1.100 ;
      RECT 17.970 1.100 18.130 1.535 ;
      RECT 17.945 1.535 18.155 1.825 ;
      RECT 17.970 1.825 18.130 2.320 ;
      RECT 13.695 2.320 18.130 2.480 ;
      RECT 13.695 2.480 13.855 3.090 ;
      RECT 17.970 2.480 18.130 3.320 ;
      RECT 17.710 3.320 18.380 3.720 ;
      RECT 17.970 3.720 18.380 4.160 ;
      RECT 21.590 0.500 21.750 1.875 ;
      RECT 21.565 1.875 21.775 2.165 ;
      RECT 21.590 2.165 21.750 4.160 ;
    LAYER Via1 ;
      RECT 4.375 0.525 4.565 0.715 ;
      RECT 1.775 1.025 1.965 1.215 ;
      RECT 5.285 1.025 5.475 1.215 ;
      RECT 8.650 1.025 8.840 1.215 ;
      RECT 13.680 1.025 13.870 1.215 ;
      RECT 17.045 1.025 17.235 1.215 ;
      RECT 20.555 1.025 20.745 1.215 ;
      RECT 17.955 1.585 18.145 1.775 ;
      RECT 0.755 1.925 0.945 2.115 ;
      RECT 3.955 1.925 4.145 2.115 ;
      RECT 18.375 1.925 18.565 2.115 ;
      RECT 21.575 1.925 21.765 2.115 ;
      RECT 9.015 2.405 9.205 2.595 ;
      RECT 4.805 2.865 4.995 3.055 ;
      RECT 5.285 2.865 5.475 3.055 ;
      RECT 17.045 2.865 17.235 3.055 ;
      RECT 17.525 2.865 17.715 3.055 ;
      RECT 13.315 3.325 13.505 3.515 ;
      RECT 2.795 3.560 2.985 3.750 ;
      RECT 19.535 3.560 19.725 3.750 ;
    LAYER Metal2 ;
      RECT 4.370 0.475 4.570 0.520 ;
      RECT 4.370 0.520 13.875 0.720 ;
      RECT 4.370 0.720 4.570 0.765 ;
      RECT 1.770 0.975 1.970 1.020 ;
      RECT 5.280 0.975 5.480 1.020 ;
      RECT 17.040 0.975 17.240 1.020 ;
      RECT 20.550 0.975 20.750 1.020 ;
      RECT 1.770 1.020 5.480 1.220 ;
      RECT 17.040 1.020 20.750 1.220 ;
      RECT 1.770 1.220 1.970 1.265 ;
      RECT 5.280 1.220 5.480 1.265 ;
      RECT 13.675 0.720 13.875 1.265 ;
      RECT 17.040 1.220 17.240 1.265 ;
      RECT 20.550 1.220 20.750 1.265 ;
      RECT 8.645 0.975 8.845 1.580 ;
      RECT 17.950 1.535 18.150 1.580 ;
      RECT 8.645 1.580 18.150 1.780 ;
      RECT 17.950 1.780 18.150 1.825 ;
      RECT 0.750 1.875 0.950 1.920 ;
      RECT 3.950 1.875 4.150 1.920 ;
      RECT 18.370 1.875 18.570 1.920 ;
      RECT 21.570 1.875 21.770 1.920 ;
      RECT 0.750 1.920 4.150 2.120 ;
      RECT 18.370 1.920 21.770 2.120 ;
      RECT 0.750 2.120 0.950 2.165 ;
      RECT 3.950 2.120 4.150 2.165 ;
      RECT 18.370 2.120 18.570 2.165 ;
      RECT 21.570 2.120 21.770 2.165 ;
      RECT 9.010 2.355 9.210 2.400 ;
      RECT 2.790 2.400 5.480 2.600 ;
      RECT 9.010 2.400 17.720 2.600 ;
      RECT 9.010 2.600 9.210 2.645 ;
      RECT 5.280 2.600 5.480 3.105 ;
      RECT 17.520 2.600 17.720 3.105 ;
      RECT 4.800 2.815 5.000 3.320 ;
      RECT 13.310 3.275 13.510 3.320 ;
      RECT 4.800 3.320 13.510 3.520 ;
      RECT 17.040 2.815 17.240 3.555 ;
      RECT 19.530 3.510 19.730 3.555 ;
      RECT 13.310 3.520 13.510 3.565 ;
      RECT 17.040 3.555 19.730 3.755 ;
      RECT 2.790 2.600 2.990 3.800 ;
      RECT 19.530 3.755 19.730 3.800 ;
  END
END jt_dicelatch_1

END LIBRARY
