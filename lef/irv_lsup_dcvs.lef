# Written by Magic from layout/irv_lsup_dcvs.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_lsup_dcvs
  CLASS CORE ;
  FOREIGN irv_lsup_dcvs ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.457500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.650 4.935 6.860 5.145 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.986000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.150 4.305 7.310 6.080 ;
        RECT 6.115 4.095 7.365 4.305 ;
        RECT 6.180 1.440 6.340 4.095 ;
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
        RECT 7.880 3.630 8.170 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 0.300 0.850 2.300 ;
        RECT 5.350 0.300 5.510 2.300 ;
        RECT 7.955 0.300 8.115 2.040 ;
        RECT 0.000 0.000 9.120 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 8.350 5.870 8.950 6.030 ;
        RECT 2.200 4.540 6.380 4.700 ;
        RECT 1.520 1.160 1.680 2.300 ;
        RECT 2.200 1.160 2.360 4.540 ;
        RECT 8.350 3.420 8.510 5.870 ;
        RECT 7.125 3.260 8.560 3.420 ;
        RECT 1.520 1.000 4.020 1.160 ;
        RECT 7.125 0.520 7.290 3.260 ;
        RECT 8.740 2.560 8.900 4.610 ;
        RECT 8.740 2.400 8.945 2.560 ;
        RECT 8.785 0.520 8.945 2.400 ;
  END
END irv_lsup_dcvs
END LIBRARY

