VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO fs_iso_clamp0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_iso_clamp0 0 0 ;
  SIZE 5.760 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.000 3.940 7.560 ;
    END
  END D
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 7.560 ;
    END
  END ISO
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.180 0.000 5.380 7.560 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 0.000 7.340 5.760 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.800 1.285 1.120 1.575 ;
      RECT 0.860 0.220 1.060 1.100 ;
      RECT 0.860 2.095 1.060 3.560 ;
      RECT 1.370 0.500 1.570 3.035 ;
      RECT 1.570 1.285 2.140 1.575 ;
      RECT 1.880 0.220 2.080 1.100 ;
      RECT 1.880 2.095 2.080 3.560 ;
      RECT 2.390 1.755 2.590 3.035 ;
      RECT 2.590 1.755 4.250 1.915 ;
      RECT 2.900 0.500 3.100 1.755 ;
      RECT 2.900 2.095 3.100 3.560 ;
      RECT 3.680 1.285 4.000 1.575 ;
      RECT 4.190 1.285 4.510 1.575 ;
      RECT 4.250 0.220 4.450 1.100 ;
      RECT 4.250 1.575 4.450 1.915 ;
      RECT 4.250 2.095 4.450 3.560 ;
      RECT 4.760 0.500 4.960 3.035 ;
      RECT 4.960 1.285 5.440 1.575 ;
  END
END fs_iso_clamp0

END LIBRARY
