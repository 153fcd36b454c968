# Written by Magic from layout/irv_fill_1.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_fill_1
  CLASS CORE ;
  FOREIGN irv_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 0.480 6.720 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.480 0.300 ;
    END
  END VSS
END irv_fill_1
END LIBRARY

