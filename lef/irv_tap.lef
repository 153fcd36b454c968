# Written by Magic from layout/irv_tap.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_tap
  CLASS CORE ;
  FOREIGN irv_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 1.920 6.720 ;
        RECT 0.690 3.580 1.230 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 0.300 1.230 2.300 ;
        RECT 0.000 0.000 1.920 0.300 ;
    END
  END VSS
END irv_tap
END LIBRARY

