# Written by Magic from layout/irv_inv_1.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_inv_1
  CLASS CORE ;
  FOREIGN irv_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.205000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 4.515 1.105 4.725 ;
        RECT 0.515 2.810 0.675 4.515 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.986000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 2.205 1.215 4.335 ;
        RECT 0.335 1.995 1.215 2.205 ;
        RECT 0.955 1.440 1.215 1.995 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 1.440 6.720 ;
        RECT 0.125 4.905 0.385 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.300 0.385 1.700 ;
        RECT 0.000 0.000 1.440 0.300 ;
    END
  END VSS
END irv_inv_1
END LIBRARY

