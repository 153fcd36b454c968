# Written by Magic from layout/irv_mux2_1.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_mux2_1
  CLASS CORE ;
  FOREIGN irv_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.205000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.010 2.625 3.170 3.510 ;
        RECT 2.960 2.415 3.985 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.205000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 3.255 4.465 3.465 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.807500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.086000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.985 3.465 5.145 5.680 ;
        RECT 4.655 3.255 5.425 3.465 ;
        RECT 4.985 1.440 5.145 3.255 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 5.760 6.720 ;
        RECT 1.035 3.720 1.195 6.420 ;
        RECT 4.155 3.720 4.315 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 0.300 1.195 2.230 ;
        RECT 4.155 0.300 4.315 1.700 ;
        RECT 0.000 0.000 5.760 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.815 5.470 3.535 5.680 ;
        RECT 1.815 4.880 1.975 5.470 ;
        RECT 3.375 4.880 3.535 5.470 ;
        RECT 0.175 3.460 0.335 4.680 ;
        RECT 0.175 3.300 2.375 3.460 ;
        RECT 0.175 0.840 0.335 3.300 ;
        RECT 2.595 2.100 2.755 4.600 ;
        RECT 4.570 2.100 4.730 2.670 ;
        RECT 2.595 1.900 4.730 2.100 ;
        RECT 2.595 1.440 2.755 1.900 ;
  END
END irv_mux2_1
END LIBRARY

