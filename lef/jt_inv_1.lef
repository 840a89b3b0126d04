VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jt_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jt_inv_1 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE JotileSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.310 0.560 1.955 ;
        RECT 0.375 1.955 0.585 2.245 ;
        RECT 0.400 2.245 0.560 3.090 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 0.500 1.010 1.000 ;
        RECT 0.850 1.000 1.040 1.100 ;
        RECT 0.880 1.100 1.040 1.955 ;
        RECT 0.855 1.955 1.065 2.245 ;
        RECT 0.880 2.245 1.040 3.200 ;
        RECT 0.850 3.200 1.040 3.300 ;
        RECT 0.850 3.300 1.010 4.140 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END jt_inv_1

END LIBRARY
