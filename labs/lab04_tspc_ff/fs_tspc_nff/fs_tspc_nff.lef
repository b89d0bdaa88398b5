VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_tspc_nff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_tspc_nff 0 0 ;
  SIZE 7.680 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 0.000 2.500 7.560 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.000 4.420 7.560 ;
    END
  END D
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 0.000 6.820 7.560 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 0.000 7.340 7.680 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.240 1.285 2.560 1.575 ;
      RECT 2.240 5.985 2.560 6.275 ;
      RECT 2.300 0.220 2.500 1.100 ;
      RECT 2.300 2.095 2.500 3.560 ;
      RECT 2.810 1.755 6.365 1.915 ;
      RECT 2.810 1.915 3.010 3.035 ;
      RECT 3.200 5.645 7.070 5.805 ;
      RECT 3.200 5.805 3.400 7.060 ;
      RECT 3.320 0.500 3.520 1.755 ;
      RECT 3.710 4.400 3.910 5.645 ;
      RECT 4.160 1.285 4.480 1.575 ;
      RECT 4.160 5.985 4.960 6.275 ;
      RECT 4.220 4.000 4.420 5.000 ;
      RECT 4.220 6.800 4.420 7.340 ;
      RECT 4.640 2.255 4.960 2.545 ;
      RECT 4.700 1.915 4.900 2.255 ;
      RECT 6.110 0.500 6.310 1.100 ;
      RECT 6.110 2.095 6.310 3.035 ;
      RECT 6.305 1.285 6.625 1.575 ;
      RECT 6.310 0.655 6.880 0.945 ;
      RECT 6.310 2.420 6.880 2.710 ;
      RECT 6.365 1.575 6.565 1.915 ;
      RECT 6.815 1.285 7.390 1.575 ;
      RECT 7.070 5.580 7.390 5.870 ;
      RECT 7.130 0.220 7.330 1.100 ;
      RECT 7.130 2.095 7.330 3.560 ;
    LAYER Metal2 ;
      RECT 4.700 2.255 4.900 6.275 ;
      RECT 7.130 1.285 7.330 5.870 ;
  END
END fs_tspc_nff

END LIBRARY
