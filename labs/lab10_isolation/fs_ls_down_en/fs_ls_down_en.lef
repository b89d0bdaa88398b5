VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_ls_down_en
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_ls_down_en 0 0 ;
  SIZE 10.560 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.780 0.000 2.980 7.560 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 0.000 7.300 7.560 ;
    END
  END ISO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.560 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.560 0.220 ;
        RECT 0.000 7.340 10.560 7.780 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.980 0.000 10.180 7.560 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.510 0.220 1.710 1.230 ;
      RECT 1.510 2.715 1.710 3.560 ;
      RECT 2.340 0.970 2.540 1.410 ;
      RECT 2.340 1.410 2.540 2.975 ;
      RECT 2.540 1.410 4.400 1.575 ;
      RECT 2.720 1.805 3.040 2.095 ;
      RECT 3.170 0.220 3.370 1.230 ;
      RECT 3.170 2.715 3.370 3.560 ;
      RECT 4.400 1.285 4.720 1.575 ;
      RECT 4.460 0.220 4.660 1.100 ;
      RECT 4.460 2.095 4.660 3.560 ;
      RECT 4.970 0.500 5.170 1.755 ;
      RECT 4.970 1.755 7.610 1.915 ;
      RECT 5.480 0.220 5.680 1.100 ;
      RECT 5.480 1.915 5.680 3.035 ;
      RECT 7.040 1.285 7.360 1.575 ;
      RECT 7.550 1.285 7.870 1.575 ;
      RECT 7.610 0.220 7.810 1.100 ;
      RECT 7.610 1.575 7.810 1.915 ;
      RECT 7.610 2.095 7.810 3.560 ;
      RECT 8.120 0.500 8.320 3.035 ;
      RECT 8.320 1.285 8.890 1.575 ;
      RECT 8.630 0.220 8.830 1.100 ;
      RECT 8.630 2.095 8.830 3.560 ;
      RECT 9.140 0.500 9.340 3.035 ;
      RECT 9.340 1.285 10.240 1.575 ;
      RECT 9.650 0.220 9.850 1.100 ;
      RECT 9.650 2.095 9.850 3.560 ;
  END
END fs_ls_down_en

END LIBRARY
