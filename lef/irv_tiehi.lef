# Written by Magic from layout/irv_tiehi.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_tiehi
  CLASS CORE ;
  FOREIGN irv_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.680000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 4.305 1.115 5.540 ;
        RECT 0.815 4.095 1.585 4.305 ;
        RECT 0.955 3.580 1.115 4.095 ;
    END
  END L_HI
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
        RECT 0.515 2.810 1.165 3.070 ;
        RECT 1.005 1.940 1.165 2.810 ;
  END
END irv_tiehi
END LIBRARY

