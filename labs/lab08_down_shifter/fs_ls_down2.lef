VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_ls_down2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_ls_down2 0 0 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 0.000 1.540 7.560 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 0.000 2.020 7.560 ;
    END
  END A1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.000 7.340 6.720 7.780 ;
    END
  END VSS
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.000 5.860 7.560 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.140 0.000 6.340 7.560 ;
    END
  END Y1
  OBS
    LAYER Metal1 ;
      RECT 1.280 1.805 1.600 2.095 ;
      RECT 1.430 0.220 1.630 1.230 ;
      RECT 1.430 2.715 1.630 3.560 ;
      RECT 1.430 4.000 1.630 4.845 ;
      RECT 1.430 6.330 1.630 7.340 ;
      RECT 1.760 5.465 2.080 5.755 ;
      RECT 2.260 0.970 2.460 1.410 ;
      RECT 2.260 1.410 2.460 2.975 ;
      RECT 2.260 4.585 2.460 6.150 ;
      RECT 2.260 6.150 2.460 6.590 ;
      RECT 2.460 1.410 4.670 1.575 ;
      RECT 2.460 5.985 5.150 6.150 ;
      RECT 3.090 0.220 3.290 1.230 ;
      RECT 3.090 2.715 3.290 3.560 ;
      RECT 3.090 4.000 3.290 4.845 ;
      RECT 3.090 6.330 3.290 7.340 ;
      RECT 4.670 1.285 4.990 1.575 ;
      RECT 4.730 0.220 4.930 1.100 ;
      RECT 4.730 2.095 4.930 3.560 ;
      RECT 5.150 5.985 5.470 6.275 ;
      RECT 5.210 4.000 5.410 5.465 ;
      RECT 5.210 6.460 5.410 7.340 ;
      RECT 5.240 0.500 5.440 3.035 ;
      RECT 5.440 1.285 5.920 1.575 ;
      RECT 5.720 4.525 5.920 7.060 ;
      RECT 5.920 5.985 6.400 6.275 ;
  END
END fs_ls_down2

END LIBRARY
