# Written by Magic from layout/irv_lsup_1.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_lsup_1
  CLASS CORE ;
  FOREIGN irv_lsup_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.682500 ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 2.835 8.305 3.045 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.986000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 3.045 0.335 6.080 ;
        RECT 0.175 2.835 2.065 3.045 ;
        RECT 0.175 1.440 0.335 2.835 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 5.055 1.730 6.015 2.730 ;
      LAYER Metal2 ;
        RECT 5.130 2.520 5.430 4.200 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 12.000 6.720 ;
        RECT 0.935 3.630 1.195 6.420 ;
        RECT 10.105 4.220 10.265 6.420 ;
        RECT 11.665 4.170 11.825 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.300 0.335 0.730 ;
        RECT 1.005 0.300 1.165 2.300 ;
        RECT 8.205 0.300 8.365 2.300 ;
        RECT 9.865 0.300 10.025 2.300 ;
        RECT 11.525 0.300 11.685 2.300 ;
        RECT 0.000 0.000 12.000 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.375 4.360 1.535 4.410 ;
        RECT 1.765 4.360 1.925 6.080 ;
        RECT 9.325 4.360 9.485 6.080 ;
        RECT 1.375 4.200 9.485 4.360 ;
        RECT 1.375 4.150 1.535 4.200 ;
        RECT 9.325 3.860 9.485 4.200 ;
        RECT 10.885 3.860 11.045 6.080 ;
        RECT 1.765 3.420 1.925 3.840 ;
        RECT 9.325 3.700 11.045 3.860 ;
        RECT 0.515 3.260 9.195 3.420 ;
        RECT 3.555 0.730 3.715 3.260 ;
        RECT 7.345 1.160 7.505 2.300 ;
        RECT 9.035 1.215 9.195 3.260 ;
        RECT 10.695 1.215 10.855 3.700 ;
        RECT 5.055 1.000 7.505 1.160 ;
        RECT 3.505 0.520 3.765 0.730 ;
        RECT 7.345 0.720 7.505 1.000 ;
  END
END irv_lsup_1
END LIBRARY

