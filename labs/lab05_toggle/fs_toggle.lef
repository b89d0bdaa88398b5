VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_toggle
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_toggle 0 0 ;
  SIZE 13.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.020 0.000 9.220 7.560 ;
    END
  END B
  PIN BN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 0.000 10.660 7.560 ;
    END
  END BN
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.420 0.000 11.620 7.560 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 0.000 13.060 7.560 ;
    END
  END CLK
  PIN CLR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.380 0.000 12.580 7.560 ;
    END
  END CLR
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 0.000 11.140 7.560 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.440 0.220 ;
        RECT 0.000 7.340 13.440 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.440 1.285 0.760 1.575 ;
      RECT 0.500 3.000 0.700 3.560 ;
      RECT 0.950 1.285 1.270 1.575 ;
      RECT 1.010 0.500 1.210 1.285 ;
      RECT 1.010 1.575 1.210 3.260 ;
      RECT 1.460 0.485 1.780 0.775 ;
      RECT 1.460 1.285 1.780 1.575 ;
      RECT 1.520 1.575 1.720 1.755 ;
      RECT 1.520 1.755 4.070 1.915 ;
      RECT 1.620 4.000 1.820 5.465 ;
      RECT 1.620 6.460 1.820 7.340 ;
      RECT 2.070 5.985 2.390 6.275 ;
      RECT 2.130 4.525 2.330 5.985 ;
      RECT 2.130 6.275 2.330 7.060 ;
      RECT 2.480 1.285 2.800 1.575 ;
      RECT 2.540 0.220 2.740 1.100 ;
      RECT 2.540 2.095 2.740 3.560 ;
      RECT 2.580 5.985 2.900 6.275 ;
      RECT 2.640 4.000 2.840 5.465 ;
      RECT 2.640 5.645 6.050 5.805 ;
      RECT 2.640 5.805 2.840 5.985 ;
      RECT 2.640 6.460 2.840 7.340 ;
      RECT 2.990 3.090 3.310 3.380 ;
      RECT 3.050 0.500 3.250 1.755 ;
      RECT 3.050 2.095 3.250 3.090 ;
      RECT 3.090 5.985 3.410 6.275 ;
      RECT 3.150 4.000 3.350 4.860 ;
      RECT 3.500 1.285 3.820 1.575 ;
      RECT 3.560 1.915 3.760 3.035 ;
      RECT 3.660 4.600 3.860 5.645 ;
      RECT 3.660 5.805 3.860 7.060 ;
      RECT 4.010 1.285 4.330 1.575 ;
      RECT 4.070 1.575 4.270 1.915 ;
      RECT 4.110 5.985 4.430 6.275 ;
      RECT 4.170 6.800 4.370 7.340 ;
      RECT 4.580 0.500 4.780 1.690 ;
      RECT 4.580 1.690 4.940 1.915 ;
      RECT 4.620 1.915 4.940 1.980 ;
      RECT 4.620 5.985 4.940 6.275 ;
      RECT 4.680 4.000 4.880 5.465 ;
      RECT 4.680 6.460 4.880 7.340 ;
      RECT 4.940 1.755 5.900 1.915 ;
      RECT 5.130 6.785 5.450 7.075 ;
      RECT 5.170 1.285 5.490 1.575 ;
      RECT 5.190 4.525 5.390 5.645 ;
      RECT 5.190 6.460 5.390 6.785 ;
      RECT 5.270 5.985 5.590 6.275 ;
      RECT 5.700 1.915 5.900 3.035 ;
      RECT 6.050 5.580 6.370 5.870 ;
      RECT 6.110 5.870 6.310 7.060 ;
      RECT 6.150 1.285 6.470 1.575 ;
      RECT 6.210 0.220 6.410 1.100 ;
      RECT 6.210 2.095 6.410 3.560 ;
      RECT 6.560 5.985 6.880 6.275 ;
    LAYER Metal2 ;
      RECT 0.500 1.285 0.700 3.035 ;
      RECT 1.010 1.285 1.210 2.625 ;
      RECT 1.520 0.440 1.720 7.275 ;
      RECT 2.130 4.525 2.330 6.275 ;
      RECT 2.540 1.285 2.740 2.625 ;
      RECT 3.030 2.745 3.270 3.380 ;
      RECT 3.150 4.935 3.350 6.275 ;
      RECT 3.560 0.695 3.760 1.575 ;
      RECT 4.170 5.345 4.370 6.275 ;
      RECT 4.680 1.645 4.880 6.320 ;
      RECT 5.140 6.785 5.440 7.275 ;
      RECT 5.230 0.285 5.430 1.575 ;
      RECT 5.270 5.985 5.590 6.455 ;
      RECT 6.050 5.580 6.370 6.045 ;
      RECT 6.210 0.695 6.410 1.575 ;
      RECT 6.620 5.985 6.820 6.865 ;
    LAYER Metal3 ;
      RECT 0.455 2.790 3.295 2.990 ;
      RECT 0.965 2.380 9.265 2.580 ;
      RECT 1.475 7.030 5.435 7.230 ;
      RECT 2.085 4.570 10.705 4.770 ;
      RECT 3.105 4.980 11.185 5.180 ;
      RECT 3.515 0.740 13.105 0.940 ;
      RECT 4.125 5.390 12.625 5.590 ;
      RECT 5.185 0.330 11.665 0.530 ;
      RECT 5.285 6.210 11.665 6.410 ;
      RECT 6.065 5.800 9.265 6.000 ;
      RECT 6.575 6.620 13.105 6.820 ;
  END
END fs_toggle

END LIBRARY
