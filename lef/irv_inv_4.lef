# Written by Magic from layout/irv_inv_4.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_inv_4
  CLASS CORE ;
  FOREIGN irv_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.820000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.835 1.660 3.045 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.060 3.885 1.220 6.080 ;
        RECT 2.620 3.885 2.780 6.080 ;
        RECT 0.335 3.675 3.505 3.885 ;
        RECT 1.840 0.540 2.000 3.675 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 3.840 6.720 ;
        RECT 0.280 4.120 0.440 6.420 ;
        RECT 1.840 4.120 2.000 6.420 ;
        RECT 3.400 4.120 3.560 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.010 0.300 1.170 2.300 ;
        RECT 2.670 0.300 2.830 2.300 ;
        RECT 0.000 0.000 3.840 0.300 ;
    END
  END VSS
END irv_inv_4
END LIBRARY

