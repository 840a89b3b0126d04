VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jt_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jt_mux2_1 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE JotileSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.280 1.310 3.440 1.955 ;
        RECT 3.255 1.955 3.465 2.245 ;
        RECT 3.280 2.245 3.440 3.090 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 1.310 1.520 1.955 ;
        RECT 1.335 1.955 1.545 2.245 ;
        RECT 1.360 2.245 1.520 3.090 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.760 1.310 3.920 1.755 ;
        RECT 3.735 1.755 3.945 2.245 ;
        RECT 3.760 2.245 3.920 3.090 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.500 0.590 1.955 ;
        RECT 0.375 1.955 0.590 2.245 ;
        RECT 0.400 2.245 0.590 4.280 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.080 3.340 1.240 4.820 ;
        RECT 3.510 3.340 3.670 4.820 ;
        RECT 0.000 4.820 4.800 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 1.080 0.220 1.240 1.100 ;
        RECT 3.510 0.220 3.670 1.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.310 0.500 2.470 0.655 ;
      RECT 2.285 0.655 2.495 0.945 ;
      RECT 2.310 0.945 2.470 1.100 ;
      RECT 2.070 1.295 2.280 1.725 ;
      RECT 2.500 1.295 2.710 1.725 ;
      RECT 0.855 1.295 1.065 1.585 ;
      RECT 0.880 1.585 1.040 2.815 ;
      RECT 0.855 2.815 1.065 3.105 ;
      RECT 2.070 2.675 2.280 3.105 ;
      RECT 2.500 2.675 2.710 3.105 ;
      RECT 1.730 0.500 1.890 4.280 ;
      RECT 2.310 3.340 2.470 3.805 ;
      RECT 2.285 3.805 2.495 4.095 ;
      RECT 2.310 4.095 2.470 4.280 ;
      RECT 2.890 0.500 3.050 4.280 ;
      RECT 4.130 0.500 4.290 1.295 ;
      RECT 4.105 1.295 4.315 1.585 ;
      RECT 4.130 1.585 4.290 3.305 ;
      RECT 4.105 3.305 4.315 3.595 ;
      RECT 4.130 3.595 4.290 4.280 ;
    LAYER Via1 ;
      RECT 2.295 0.705 2.485 0.895 ;
      RECT 0.865 1.345 1.055 1.535 ;
      RECT 2.080 1.345 2.270 1.535 ;
      RECT 2.510 1.345 2.700 1.535 ;
      RECT 4.115 1.345 4.305 1.535 ;
      RECT 3.745 1.805 3.935 1.995 ;
      RECT 0.865 2.865 1.055 3.055 ;
      RECT 2.080 2.865 2.270 3.055 ;
      RECT 2.510 2.865 2.700 3.055 ;
      RECT 4.115 3.355 4.305 3.545 ;
      RECT 2.295 3.855 2.485 4.045 ;
    LAYER Metal2 ;
      RECT 2.290 0.655 2.490 0.700 ;
      RECT 0.860 0.700 2.490 0.900 ;
      RECT 2.290 0.900 2.490 0.945 ;
      RECT 2.505 1.295 2.705 1.340 ;
      RECT 4.110 1.295 4.310 1.340 ;
      RECT 2.505 1.340 4.310 1.540 ;
      RECT 0.860 0.900 1.060 1.585 ;
      RECT 2.505 1.540 2.705 1.585 ;
      RECT 4.110 1.540 4.310 1.585 ;
      RECT 2.075 1.295 2.275 1.800 ;
      RECT 3.740 1.755 3.940 1.800 ;
      RECT 2.075 1.800 3.940 2.000 ;
      RECT 3.740 2.000 3.940 2.045 ;
      RECT 2.505 2.000 2.705 3.105 ;
      RECT 2.075 2.815 2.275 3.350 ;
      RECT 4.110 3.305 4.310 3.350 ;
      RECT 2.075 3.350 4.310 3.550 ;
      RECT 4.110 3.550 4.310 3.595 ;
      RECT 0.860 2.815 1.060 3.850 ;
      RECT 2.290 3.805 2.490 3.850 ;
      RECT 0.860 3.850 2.490 4.050 ;
      RECT 2.290 4.050 2.490 4.095 ;
  END
END jt_mux2_1

END LIBRARY
