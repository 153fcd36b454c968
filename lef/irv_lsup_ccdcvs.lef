# Written by Magic from layout/irv_lsup_ccdcvs.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_lsup_ccdcvs
  CLASS CORE ;
  FOREIGN irv_lsup_ccdcvs ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.010000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 4.935 7.785 5.145 ;
        RECT 7.575 0.580 7.785 4.935 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.986000 ;
    PORT
      LAYER Metal1 ;
        RECT 12.980 3.465 13.190 6.080 ;
        RECT 12.335 3.255 13.190 3.465 ;
        RECT 12.980 1.440 13.190 3.255 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 2.565 3.550 2.775 ;
        RECT 3.390 1.620 3.550 2.565 ;
        RECT 4.950 1.620 5.110 2.760 ;
        RECT 6.510 1.620 6.670 2.760 ;
        RECT 3.390 1.410 6.670 1.620 ;
        RECT 3.390 1.210 3.550 1.410 ;
        RECT 3.340 0.950 4.480 1.210 ;
        RECT 4.950 0.950 5.110 1.410 ;
        RECT 6.510 0.950 6.670 1.410 ;
      LAYER Metal2 ;
        RECT 3.210 2.520 3.510 4.200 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 13.440 6.720 ;
        RECT 10.905 5.820 11.065 6.420 ;
        RECT 12.200 4.120 12.360 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 0.300 1.180 2.300 ;
        RECT 9.710 0.300 9.870 2.300 ;
        RECT 12.200 0.300 12.360 2.300 ;
        RECT 0.000 0.000 13.440 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 10.125 5.040 10.285 6.080 ;
        RECT 11.295 5.040 11.455 5.090 ;
        RECT 8.465 4.880 11.455 5.040 ;
        RECT 0.190 3.610 7.330 3.770 ;
        RECT 0.190 1.140 0.350 3.610 ;
        RECT 1.850 3.040 3.990 3.200 ;
        RECT 0.605 2.640 0.765 2.670 ;
        RECT 1.850 2.640 2.010 3.040 ;
        RECT 0.605 2.480 2.010 2.640 ;
        RECT 0.605 2.410 0.765 2.480 ;
        RECT 1.850 0.680 2.010 2.480 ;
        RECT 4.170 1.800 4.330 3.610 ;
        RECT 5.730 1.800 5.890 3.420 ;
        RECT 8.050 1.740 8.210 3.820 ;
        RECT 8.465 2.410 8.625 4.880 ;
        RECT 8.880 1.490 9.040 4.610 ;
        RECT 10.125 2.410 10.285 3.820 ;
        RECT 10.540 1.490 10.700 4.880 ;
        RECT 11.295 4.830 11.455 4.880 ;
        RECT 10.955 2.410 11.115 4.610 ;
        RECT 11.685 4.350 11.845 6.080 ;
        RECT 5.730 0.680 5.890 1.210 ;
        RECT 11.370 1.140 11.530 3.420 ;
        RECT 1.850 0.520 5.890 0.680 ;
  END
END irv_lsup_ccdcvs
END LIBRARY

