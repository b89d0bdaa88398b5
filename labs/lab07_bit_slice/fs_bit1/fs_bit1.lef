VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_bit1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_bit1 0 0 ;
  SIZE 28.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 0.000 13.540 7.560 ;
    END
  END A0
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.180 0.000 17.380 7.560 ;
    END
  END B
  PIN BN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 0.000 14.020 7.560 ;
    END
  END BN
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
        RECT 24.380 0.000 24.580 7.560 ;
    END
  END CLR
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.540 0.000 20.740 7.560 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.800 0.220 ;
        RECT 0.000 7.340 28.800 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.920 1.285 1.240 1.575 ;
      RECT 0.980 3.000 1.180 3.560 ;
      RECT 1.430 1.285 1.750 1.575 ;
      RECT 1.490 0.500 1.690 1.285 ;
      RECT 1.490 1.575 1.690 3.260 ;
      RECT 1.940 0.485 2.260 0.775 ;
      RECT 1.940 1.285 2.260 1.575 ;
      RECT 2.000 1.575 2.200 1.755 ;
      RECT 2.000 1.755 4.550 1.915 ;
      RECT 2.100 4.000 2.300 5.465 ;
      RECT 2.100 6.460 2.300 7.340 ;
      RECT 2.550 5.985 2.870 6.275 ;
      RECT 2.610 4.525 2.810 5.985 ;
      RECT 2.610 6.275 2.810 7.060 ;
      RECT 2.960 1.285 3.280 1.575 ;
      RECT 3.020 0.220 3.220 1.100 ;
      RECT 3.020 2.095 3.220 3.560 ;
      RECT 3.060 5.985 3.380 6.275 ;
      RECT 3.120 4.000 3.320 5.465 ;
      RECT 3.120 5.645 6.530 5.805 ;
      RECT 3.120 5.805 3.320 5.985 ;
      RECT 3.120 6.460 3.320 7.340 ;
      RECT 3.470 3.090 3.790 3.380 ;
      RECT 3.530 0.500 3.730 1.755 ;
      RECT 3.530 2.095 3.730 3.090 ;
      RECT 3.570 5.985 3.890 6.275 ;
      RECT 3.630 4.000 3.830 4.860 ;
      RECT 3.980 1.285 4.300 1.575 ;
      RECT 4.040 1.915 4.240 3.035 ;
      RECT 4.080 5.985 4.400 6.275 ;
      RECT 4.140 4.600 4.340 5.645 ;
      RECT 4.140 5.805 4.340 5.985 ;
      RECT 4.140 6.275 4.340 7.060 ;
      RECT 4.490 1.285 4.810 1.575 ;
      RECT 4.550 1.575 4.750 1.915 ;
      RECT 4.590 5.985 4.910 6.275 ;
      RECT 4.650 6.800 4.850 7.340 ;
      RECT 5.060 0.500 5.260 1.690 ;
      RECT 5.060 1.690 5.420 1.915 ;
      RECT 5.100 1.915 5.420 1.980 ;
      RECT 5.100 5.985 5.420 6.275 ;
      RECT 5.160 4.000 5.360 5.465 ;
      RECT 5.160 6.460 5.360 7.340 ;
      RECT 5.420 1.755 6.380 1.915 ;
      RECT 5.610 6.785 5.930 7.075 ;
      RECT 5.650 1.285 5.970 1.575 ;
      RECT 5.670 4.525 5.870 5.645 ;
      RECT 5.670 6.460 5.870 6.785 ;
      RECT 5.750 5.985 6.070 6.275 ;
      RECT 6.180 1.915 6.380 3.035 ;
      RECT 6.530 5.580 6.850 5.870 ;
      RECT 6.590 5.870 6.790 7.060 ;
      RECT 6.630 1.285 6.950 1.575 ;
      RECT 6.690 0.220 6.890 1.100 ;
      RECT 6.690 2.095 6.890 3.560 ;
      RECT 7.040 5.985 7.360 6.275 ;
      RECT 7.560 1.690 7.880 1.915 ;
      RECT 7.560 1.915 7.880 1.980 ;
      RECT 7.560 5.985 7.880 6.275 ;
      RECT 7.620 0.500 7.820 1.690 ;
      RECT 7.620 4.000 7.820 5.465 ;
      RECT 7.620 6.460 7.820 7.340 ;
      RECT 7.880 1.755 9.150 1.915 ;
      RECT 8.070 1.285 8.390 1.575 ;
      RECT 8.130 0.220 8.330 1.100 ;
      RECT 8.130 2.095 8.330 3.560 ;
      RECT 8.130 5.645 8.580 5.805 ;
      RECT 8.130 5.805 8.330 7.060 ;
      RECT 8.580 5.580 8.900 5.870 ;
      RECT 8.640 2.095 8.840 3.340 ;
      RECT 8.640 4.525 8.840 5.580 ;
      RECT 8.835 0.655 9.155 0.945 ;
      RECT 9.090 5.985 9.410 6.275 ;
      RECT 9.150 1.755 9.350 2.695 ;
    LAYER Metal2 ;
      RECT 0.980 1.285 1.180 3.035 ;
      RECT 1.490 1.285 1.690 2.625 ;
      RECT 2.000 0.440 2.200 7.275 ;
      RECT 2.610 4.525 2.810 6.275 ;
      RECT 3.020 1.285 3.220 2.625 ;
      RECT 3.510 2.745 3.750 3.380 ;
      RECT 3.630 4.935 3.830 6.275 ;
      RECT 4.040 0.695 4.240 1.575 ;
      RECT 4.140 2.335 4.340 6.275 ;
      RECT 4.650 5.345 4.850 6.275 ;
      RECT 5.160 1.645 5.360 6.320 ;
      RECT 5.620 6.785 5.920 7.275 ;
      RECT 5.710 1.240 6.010 6.455 ;
      RECT 6.530 5.580 6.850 6.045 ;
      RECT 6.690 0.695 6.890 1.575 ;
      RECT 7.100 5.985 7.300 6.865 ;
      RECT 7.620 1.645 7.820 6.320 ;
      RECT 8.130 0.695 8.330 1.575 ;
      RECT 8.640 5.580 8.840 6.455 ;
      RECT 8.885 0.285 9.105 0.945 ;
      RECT 9.150 5.985 9.350 6.865 ;
      RECT 11.900 0.000 12.100 7.560 ;
      RECT 21.020 0.000 21.220 7.560 ;
      RECT 21.500 0.000 21.700 7.560 ;
      RECT 21.980 0.000 22.180 7.560 ;
      RECT 22.460 0.000 22.660 7.560 ;
      RECT 22.940 0.000 23.140 7.560 ;
      RECT 23.420 0.000 23.620 7.560 ;
      RECT 24.860 0.000 25.060 7.560 ;
      RECT 25.340 0.000 25.540 7.560 ;
      RECT 25.820 0.000 26.020 7.560 ;
      RECT 26.300 0.000 26.500 7.560 ;
      RECT 26.780 0.000 26.980 7.560 ;
      RECT 28.220 0.000 28.420 7.560 ;
    LAYER Metal3 ;
      RECT 0.935 2.790 3.775 2.990 ;
      RECT 1.445 2.380 4.385 2.580 ;
      RECT 1.955 7.030 5.915 7.230 ;
      RECT 2.565 4.570 14.065 4.770 ;
      RECT 3.585 4.980 20.785 5.180 ;
      RECT 3.995 0.740 13.105 0.940 ;
      RECT 4.605 5.390 24.625 5.590 ;
      RECT 5.765 6.210 8.885 6.410 ;
      RECT 6.545 5.800 17.425 6.000 ;
      RECT 7.055 6.620 13.105 6.820 ;
      RECT 8.850 0.330 13.585 0.530 ;
  END
END fs_bit1

END LIBRARY
