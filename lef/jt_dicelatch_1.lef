VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jt_dicelatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jt_dicelatch_1 0 0 ;
  SIZE 23.040 BY 5.040 ;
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
        RECT 19.300 1.310 19.760 1.570 ;
        RECT 19.600 1.570 19.760 1.955 ;
        RECT 19.575 1.955 19.785 2.245 ;
        RECT 19.600 2.245 19.760 2.520 ;
        RECT 19.575 2.520 19.785 2.830 ;
        RECT 19.300 2.830 19.785 2.960 ;
        RECT 19.300 2.960 19.760 3.090 ;
    END
  END D1
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.200 1.310 5.460 1.570 ;
        RECT 5.200 1.570 5.360 1.955 ;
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
        RECT 17.580 1.310 17.840 1.570 ;
        RECT 17.680 1.570 17.840 2.795 ;
        RECT 17.655 2.795 17.865 2.830 ;
        RECT 17.580 2.830 17.865 3.085 ;
        RECT 17.580 3.085 17.840 3.090 ;
    END
  END G1
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.960 0.500 11.120 4.055 ;
        RECT 10.935 4.055 11.145 4.345 ;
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
        RECT 2.925 3.320 3.085 4.820 ;
        RECT 3.435 3.560 3.595 4.820 ;
        RECT 5.060 3.340 5.220 4.820 ;
        RECT 6.285 3.600 6.445 4.820 ;
        RECT 9.790 3.320 9.950 4.820 ;
        RECT 10.450 3.340 10.610 4.820 ;
        RECT 12.430 3.340 12.590 4.820 ;
        RECT 13.240 3.320 13.400 4.820 ;
        RECT 16.595 3.600 16.755 4.820 ;
        RECT 17.820 3.340 17.980 4.820 ;
        RECT 19.445 3.560 19.605 4.820 ;
        RECT 19.955 3.320 20.115 4.820 ;
        RECT 0.000 4.820 23.040 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 23.040 0.220 ;
        RECT 2.925 0.220 3.085 0.760 ;
        RECT 8.770 0.220 8.930 0.760 ;
        RECT 13.240 0.220 13.400 0.760 ;
        RECT 19.955 0.220 20.115 0.760 ;
        RECT 3.435 0.220 3.595 1.100 ;
        RECT 5.060 0.220 5.220 1.100 ;
        RECT 6.285 0.220 6.445 1.100 ;
        RECT 10.450 0.220 10.610 1.100 ;
        RECT 12.430 0.220 12.590 1.100 ;
        RECT 16.595 0.220 16.755 1.100 ;
        RECT 17.820 0.220 17.980 1.100 ;
        RECT 19.445 0.220 19.605 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.535 0.780 2.745 1.250 ;
      RECT 20.295 0.470 20.505 0.760 ;
      RECT 20.320 0.760 20.480 1.250 ;
      RECT 0.355 0.470 0.565 0.760 ;
      RECT 0.380 0.760 0.540 1.570 ;
      RECT 7.390 0.470 7.600 0.760 ;
      RECT 7.415 0.760 7.575 1.570 ;
      RECT 7.870 0.880 8.080 1.170 ;
      RECT 7.895 1.170 8.055 1.570 ;
      RECT 14.960 0.880 15.170 1.170 ;
      RECT 14.985 1.170 15.145 1.570 ;
      RECT 15.440 0.470 15.650 0.760 ;
      RECT 15.465 0.760 15.625 1.570 ;
      RECT 22.475 0.880 22.685 1.170 ;
      RECT 22.500 1.170 22.660 1.570 ;
      RECT 9.645 0.990 9.805 1.290 ;
      RECT 9.620 1.290 9.830 1.580 ;
      RECT 1.910 0.990 2.070 2.110 ;
      RECT 1.885 2.110 2.095 2.400 ;
      RECT 14.115 0.990 14.275 2.520 ;
      RECT 14.090 2.520 14.300 2.810 ;
      RECT 0.840 1.290 1.050 1.580 ;
      RECT 0.865 1.580 1.025 3.090 ;
      RECT 4.795 1.290 5.005 1.580 ;
      RECT 4.820 1.580 4.980 3.090 ;
      RECT 6.455 1.310 6.615 1.700 ;
      RECT 6.430 1.700 6.640 1.990 ;
      RECT 6.455 1.990 6.615 3.090 ;
      RECT 9.620 2.520 9.830 3.090 ;
      RECT 10.595 1.310 10.755 2.110 ;
      RECT 10.570 2.110 10.780 2.400 ;
      RECT 10.595 2.400 10.755 3.090 ;
      RECT 13.360 1.290 13.570 1.580 ;
      RECT 13.385 1.580 13.545 3.090 ;
      RECT 16.425 1.310 16.585 1.700 ;
      RECT 16.400 1.700 16.610 1.990 ;
      RECT 16.425 1.990 16.585 3.090 ;
      RECT 18.060 1.310 18.220 1.700 ;
      RECT 18.035 1.700 18.245 1.990 ;
      RECT 18.060 1.990 18.220 3.090 ;
      RECT 21.140 2.110 21.350 2.400 ;
      RECT 21.165 2.400 21.325 3.090 ;
      RECT 22.015 1.310 22.175 1.700 ;
      RECT 21.990 1.700 22.200 1.990 ;
      RECT 22.015 1.990 22.175 3.090 ;
      RECT 2.055 2.700 2.265 3.220 ;
      RECT 12.285 1.310 12.445 2.830 ;
      RECT 12.285 2.830 12.955 2.930 ;
      RECT 12.285 2.930 12.980 3.090 ;
      RECT 12.770 3.090 12.980 3.220 ;
      RECT 20.800 0.990 20.960 2.930 ;
      RECT 20.775 2.930 20.985 3.220 ;
      RECT 9.280 0.500 9.440 2.110 ;
      RECT 9.255 2.110 9.465 2.400 ;
      RECT 9.280 2.400 9.440 3.580 ;
      RECT 13.750 0.500 13.910 2.930 ;
      RECT 13.725 2.930 13.935 3.220 ;
      RECT 13.750 3.220 13.910 3.580 ;
      RECT 0.380 2.830 0.540 3.340 ;
      RECT 0.355 3.340 0.565 3.630 ;
      RECT 7.415 2.830 7.575 3.340 ;
      RECT 7.390 3.340 7.600 3.630 ;
      RECT 15.465 2.830 15.625 3.340 ;
      RECT 15.440 3.340 15.650 3.630 ;
      RECT 20.320 2.830 20.480 3.340 ;
      RECT 20.295 3.340 20.505 3.630 ;
      RECT 2.560 2.830 2.720 3.750 ;
      RECT 2.535 3.750 2.745 4.040 ;
      RECT 7.895 2.830 8.055 3.750 ;
      RECT 7.870 3.750 8.080 4.040 ;
      RECT 14.985 2.830 15.145 3.750 ;
      RECT 14.960 3.750 15.170 4.040 ;
      RECT 22.500 2.830 22.660 3.750 ;
      RECT 22.475 3.750 22.685 4.040 ;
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
      RECT 18.935 0.500 19.095 1.700 ;
      RECT 18.910 1.700 19.120 1.990 ;
      RECT 18.935 1.990 19.095 4.160 ;
      RECT 21.140 0.500 21.810 0.760 ;
      RECT 21.650 0.760 21.810 1.290 ;
      RECT 21.625 1.290 21.835 1.580 ;
      RECT 21.140 3.320 21.300 3.420 ;
      RECT 21.650 1.580 21.810 3.420 ;
      RECT 21.140 3.420 21.810 3.580 ;
      RECT 21.650 3.580 21.810 4.160 ;
      RECT 4.430 0.470 4.640 0.760 ;
      RECT 4.455 0.760 4.615 3.750 ;
      RECT 4.430 3.750 4.640 4.040 ;
      RECT 4.455 4.040 4.615 4.280 ;
      RECT 5.665 0.500 5.825 0.880 ;
      RECT 5.640 0.880 5.850 1.580 ;
      RECT 5.665 1.580 5.825 3.340 ;
      RECT 5.640 3.340 5.850 3.630 ;
      RECT 5.665 3.630 5.825 4.280 ;
      RECT 17.190 0.470 17.400 0.760 ;
      RECT 17.215 0.760 17.375 1.700 ;
      RECT 17.190 1.700 17.400 1.990 ;
      RECT 17.215 1.990 17.375 3.750 ;
      RECT 17.190 3.750 17.400 4.040 ;
      RECT 17.215 4.040 17.375 4.280 ;
      RECT 18.425 0.500 18.585 0.880 ;
      RECT 18.400 0.880 18.610 1.170 ;
      RECT 18.425 1.170 18.585 3.340 ;
      RECT 18.400 3.340 18.610 3.630 ;
      RECT 18.425 3.630 18.585 4.280 ;
      RECT 6.935 1.310 7.095 4.160 ;
      RECT 6.910 4.160 7.120 4.450 ;
      RECT 15.945 1.310 16.105 2.520 ;
      RECT 15.920 2.520 16.130 2.810 ;
      RECT 15.945 2.810 16.105 4.160 ;
      RECT 15.920 4.160 16.130 4.450 ;
      RECT 8.260 0.500 8.420 2.110 ;
      RECT 8.235 2.110 8.445 2.400 ;
      RECT 8.260 2.400 8.420 4.540 ;
      RECT 14.620 0.500 14.780 2.930 ;
      RECT 14.595 2.930 14.805 3.220 ;
      RECT 14.620 3.220 14.780 4.540 ;
    LAYER Via1 ;
      RECT 0.365 0.520 0.555 0.710 ;
      RECT 4.440 0.520 4.630 0.710 ;
      RECT 7.400 0.520 7.590 0.710 ;
      RECT 15.450 0.520 15.640 0.710 ;
      RECT 17.200 0.520 17.390 0.710 ;
      RECT 20.305 0.520 20.495 0.710 ;
      RECT 2.545 0.930 2.735 1.120 ;
      RECT 5.650 0.930 5.840 1.120 ;
      RECT 7.880 0.930 8.070 1.120 ;
      RECT 14.970 0.930 15.160 1.120 ;
      RECT 18.410 0.930 18.600 1.120 ;
      RECT 22.485 0.930 22.675 1.120 ;
      RECT 0.850 1.340 1.040 1.530 ;
      RECT 3.930 1.340 4.120 1.530 ;
      RECT 4.805 1.340 4.995 1.530 ;
      RECT 5.650 1.340 5.840 1.530 ;
      RECT 9.630 1.340 9.820 1.530 ;
      RECT 13.370 1.340 13.560 1.530 ;
      RECT 21.635 1.340 21.825 1.530 ;
      RECT 3.265 1.750 3.455 1.940 ;
      RECT 6.440 1.750 6.630 1.940 ;
      RECT 16.410 1.750 16.600 1.940 ;
      RECT 17.200 1.750 17.390 1.940 ;
      RECT 18.045 1.750 18.235 1.940 ;
      RECT 18.920 1.750 19.110 1.940 ;
      RECT 22.000 1.750 22.190 1.940 ;
      RECT 1.895 2.160 2.085 2.350 ;
      RECT 8.245 2.160 8.435 2.350 ;
      RECT 9.265 2.160 9.455 2.350 ;
      RECT 10.580 2.160 10.770 2.350 ;
      RECT 21.150 2.160 21.340 2.350 ;
      RECT 1.215 2.570 1.405 2.760 ;
      RECT 9.630 2.570 9.820 2.760 ;
      RECT 14.100 2.570 14.290 2.760 ;
      RECT 15.930 2.570 16.120 2.760 ;
      RECT 19.585 2.570 19.775 2.760 ;
      RECT 2.065 2.980 2.255 3.170 ;
      RECT 12.780 2.980 12.970 3.170 ;
      RECT 13.735 2.980 13.925 3.170 ;
      RECT 14.605 2.980 14.795 3.170 ;
      RECT 20.785 2.980 20.975 3.170 ;
      RECT 0.365 3.390 0.555 3.580 ;
      RECT 5.650 3.390 5.840 3.580 ;
      RECT 7.400 3.390 7.590 3.580 ;
      RECT 15.450 3.390 15.640 3.580 ;
      RECT 18.410 3.390 18.600 3.580 ;
      RECT 20.305 3.390 20.495 3.580 ;
      RECT 2.545 3.800 2.735 3.990 ;
      RECT 4.440 3.800 4.630 3.990 ;
      RECT 7.880 3.800 8.070 3.990 ;
      RECT 14.970 3.800 15.160 3.990 ;
      RECT 17.200 3.800 17.390 3.990 ;
      RECT 22.485 3.800 22.675 3.990 ;
      RECT 6.920 4.210 7.110 4.400 ;
      RECT 15.930 4.210 16.120 4.400 ;
    LAYER Metal2 ;
      RECT 0.315 0.515 15.690 0.715 ;
      RECT 17.150 0.515 20.545 0.715 ;
      RECT 2.495 0.925 5.890 1.125 ;
      RECT 7.830 0.925 22.725 1.125 ;
      RECT 0.800 1.335 4.170 1.535 ;
      RECT 4.755 1.335 5.890 1.535 ;
      RECT 9.580 1.335 21.875 1.535 ;
      RECT 3.215 1.745 16.650 1.945 ;
      RECT 17.150 1.745 18.285 1.945 ;
      RECT 18.870 1.745 22.240 1.945 ;
      RECT 1.845 2.155 21.390 2.355 ;
      RECT 1.165 2.565 14.340 2.765 ;
      RECT 15.880 2.565 19.825 2.765 ;
      RECT 2.015 2.975 21.025 3.175 ;
      RECT 0.315 3.385 15.690 3.585 ;
      RECT 18.360 3.385 20.545 3.585 ;
      RECT 2.495 3.795 4.680 3.995 ;
      RECT 7.830 3.795 22.725 3.995 ;
      RECT 6.870 4.205 16.170 4.405 ;
  END
END jt_dicelatch_1

END LIBRARY
