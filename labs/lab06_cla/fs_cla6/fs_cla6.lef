VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_cla6
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_cla6 0 0 ;
  SIZE 16.320 BY 7.560 ;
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
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 0.000 14.020 7.560 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.300 0.000 14.500 7.560 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.780 0.000 14.980 7.560 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.260 0.000 15.460 7.560 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.740 0.000 15.940 7.560 ;
    END
  END A5
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 0.000 13.060 7.560 ;
    END
  END CLK
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.420 0.000 11.620 7.560 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.840 1.690 1.160 1.915 ;
      RECT 0.840 1.915 1.160 1.980 ;
      RECT 0.840 5.985 1.160 6.275 ;
      RECT 0.900 0.500 1.100 1.690 ;
      RECT 0.900 4.000 1.100 5.465 ;
      RECT 0.900 6.460 1.100 7.340 ;
      RECT 1.160 1.755 4.470 1.915 ;
      RECT 1.350 1.285 1.670 1.575 ;
      RECT 1.410 0.220 1.610 1.100 ;
      RECT 1.410 2.095 1.610 3.560 ;
      RECT 1.410 5.645 1.860 5.805 ;
      RECT 1.410 5.805 1.610 7.060 ;
      RECT 1.860 5.580 2.180 5.870 ;
      RECT 1.920 2.095 2.120 3.160 ;
      RECT 1.920 3.160 4.980 3.340 ;
      RECT 1.920 4.525 2.120 5.580 ;
      RECT 2.115 0.655 2.435 0.945 ;
      RECT 2.370 5.985 2.690 6.275 ;
      RECT 2.430 1.915 2.630 2.695 ;
      RECT 2.625 0.655 2.945 0.945 ;
      RECT 2.940 2.095 3.140 3.160 ;
      RECT 3.135 0.655 3.455 0.945 ;
      RECT 3.450 1.915 3.650 2.695 ;
      RECT 3.645 0.655 3.965 0.945 ;
      RECT 3.960 2.095 4.160 3.160 ;
      RECT 4.155 0.655 4.475 0.945 ;
      RECT 4.470 1.755 4.670 2.695 ;
      RECT 4.665 0.655 4.985 0.945 ;
      RECT 4.980 2.095 5.180 3.340 ;
    LAYER Metal2 ;
      RECT 0.900 1.645 1.100 6.320 ;
      RECT 1.410 1.285 1.610 4.815 ;
      RECT 1.920 5.580 2.120 6.455 ;
      RECT 2.165 0.285 2.385 0.945 ;
      RECT 2.430 4.525 2.630 6.275 ;
      RECT 2.685 0.655 2.885 1.395 ;
      RECT 3.195 0.655 3.395 1.805 ;
      RECT 3.705 0.655 3.905 2.215 ;
      RECT 4.215 0.655 4.415 2.625 ;
      RECT 4.725 0.655 4.925 3.035 ;
    LAYER Metal3 ;
      RECT 1.365 4.570 13.105 4.770 ;
      RECT 1.875 6.210 11.665 6.410 ;
      RECT 2.130 0.330 13.585 0.530 ;
      RECT 2.640 1.150 14.065 1.350 ;
      RECT 3.150 1.560 14.545 1.760 ;
      RECT 3.660 1.970 15.025 2.170 ;
      RECT 4.170 2.380 15.505 2.580 ;
      RECT 4.680 2.790 15.985 2.990 ;
  END
END fs_cla6

END LIBRARY
