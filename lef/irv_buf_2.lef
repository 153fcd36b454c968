# Written by Magic from layout/irv_buf_2.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_buf_2
  CLASS CORE ;
  FOREIGN irv_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.205000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 3.255 1.585 3.465 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.372000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 3.045 1.925 6.080 ;
        RECT 1.765 2.835 2.600 3.045 ;
        RECT 1.765 2.300 2.055 2.835 ;
        RECT 1.895 0.540 2.055 2.300 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 2.880 6.720 ;
        RECT 0.985 4.120 1.145 6.420 ;
        RECT 2.545 4.120 2.705 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.065 0.300 1.225 2.300 ;
        RECT 0.000 0.000 2.880 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.205 2.770 0.365 6.080 ;
        RECT 0.205 2.510 1.555 2.770 ;
        RECT 0.205 1.440 0.365 2.510 ;
  END
END irv_buf_2
END LIBRARY

