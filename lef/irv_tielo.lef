# Written by Magic from layout/irv_tielo.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_tielo
  CLASS CORE ;
  FOREIGN irv_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.785 1.165 2.250 ;
        RECT 0.815 1.575 1.585 1.785 ;
        RECT 1.005 1.490 1.165 1.575 ;
    END
  END L_LO
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 1.920 6.720 ;
        RECT 0.175 3.580 0.335 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.300 0.335 2.250 ;
        RECT 0.000 0.000 1.920 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.955 3.070 1.115 4.540 ;
        RECT 0.515 2.810 1.115 3.070 ;
  END
END irv_tielo
END LIBRARY

