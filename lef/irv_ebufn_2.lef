# Written by Magic from layout/irv_ebufn_2.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_ebufn_2
  CLASS CORE ;
  FOREIGN irv_ebufn_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.807500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 0.735 3.505 0.945 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.605000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.540 3.255 2.065 3.465 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.372000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 3.045 4.675 5.680 ;
        RECT 4.175 2.835 5.425 3.045 ;
        RECT 4.705 0.540 4.865 2.835 ;
    END
  END Z
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 5.760 6.720 ;
        RECT 1.605 3.720 1.765 6.420 ;
        RECT 3.735 3.720 3.895 6.420 ;
        RECT 5.295 3.720 5.455 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.300 0.335 2.250 ;
        RECT 1.835 0.300 1.995 2.280 ;
        RECT 3.875 0.300 4.035 2.300 ;
        RECT 0.000 0.000 5.760 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.415 5.820 2.715 6.080 ;
        RECT 0.175 2.620 0.335 5.680 ;
        RECT 2.415 2.620 2.575 5.820 ;
        RECT 2.925 3.460 3.085 6.080 ;
        RECT 2.925 3.300 4.335 3.460 ;
        RECT 0.175 2.460 1.165 2.620 ;
        RECT 1.005 0.680 1.165 2.460 ;
        RECT 1.420 2.460 2.575 2.620 ;
        RECT 1.420 1.190 1.580 2.460 ;
        RECT 3.365 1.440 3.525 3.300 ;
        RECT 0.955 0.520 1.215 0.680 ;
  END
END irv_ebufn_2
END LIBRARY

