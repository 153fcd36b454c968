# Written by Magic from layout/irv_lsup_conv1.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_lsup_conv1
  CLASS CORE ;
  FOREIGN irv_lsup_conv1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.795000 ;
    ANTENNADIFFAREA 0.425000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 2.950 6.920 3.160 ;
        RECT 2.290 2.205 2.500 2.950 ;
        RECT 0.330 1.995 2.500 2.205 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.986000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.785 3.465 8.945 5.540 ;
        RECT 8.015 3.255 8.945 3.465 ;
        RECT 8.785 0.520 8.945 3.255 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.060 1.730 4.020 2.730 ;
      LAYER Metal2 ;
        RECT 3.210 2.520 3.510 4.200 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 9.120 6.720 ;
        RECT 8.005 4.620 8.165 6.420 ;
        RECT 7.230 4.360 8.165 4.620 ;
        RECT 8.005 3.650 8.165 4.360 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.330 0.300 1.540 0.540 ;
        RECT 5.465 0.300 5.625 0.890 ;
        RECT 7.955 0.300 8.115 1.190 ;
        RECT 0.000 0.000 9.120 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 6.350 5.190 7.440 5.350 ;
        RECT 6.350 3.970 6.510 5.190 ;
        RECT 6.860 3.840 7.020 5.010 ;
        RECT 6.860 3.580 7.440 3.840 ;
        RECT 7.125 2.680 7.285 3.580 ;
        RECT 8.370 2.680 8.530 2.705 ;
        RECT 4.240 2.470 6.455 2.680 ;
        RECT 0.330 1.210 2.220 1.370 ;
        RECT 4.240 1.160 4.450 2.470 ;
        RECT 2.410 0.930 4.450 1.160 ;
        RECT 2.410 0.670 2.570 0.930 ;
        RECT 6.295 0.520 6.455 2.470 ;
        RECT 7.125 2.470 8.530 2.680 ;
        RECT 7.125 0.520 7.285 2.470 ;
        RECT 8.370 2.445 8.530 2.470 ;
  END
END irv_lsup_conv1
END LIBRARY

