# Written by Magic from layout/irv_ebufn_2.tcl.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO irv_ebufn_2
  CLASS CORE ;
  FOREIGN irv_ebufn_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.807500 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 3.255 2.065 3.465 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.605000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.155 1.585 1.365 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.372000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.645 3.045 2.855 5.680 ;
        RECT 2.255 2.835 3.025 3.045 ;
        RECT 2.645 0.540 2.855 2.835 ;
    END
  END Z
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.420 6.240 6.720 ;
        RECT 1.825 3.720 1.985 6.420 ;
        RECT 3.425 3.720 3.585 6.420 ;
        RECT 4.985 3.720 5.145 6.420 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.300 0.335 2.250 ;
        RECT 1.865 0.300 2.025 2.280 ;
        RECT 4.985 0.300 5.145 2.280 ;
        RECT 0.000 0.000 6.240 0.300 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.175 2.620 0.335 5.680 ;
        RECT 4.205 3.460 4.365 4.680 ;
        RECT 3.185 3.300 4.365 3.460 ;
        RECT 0.175 2.460 2.185 2.620 ;
        RECT 1.005 1.890 1.165 2.460 ;
        RECT 3.375 1.440 3.535 3.300 ;
        RECT 5.795 2.620 6.005 4.680 ;
        RECT 4.545 2.460 6.005 2.620 ;
        RECT 5.795 1.890 6.005 2.460 ;
  END
END irv_ebufn_2
END LIBRARY

