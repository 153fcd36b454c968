# ------------------------------------------------------------------------------
# irv_truncated.lef    Cell abstract cut off inside a pin
# ------------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irv_truncated
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 6.720 ;
  SYMMETRY X Y ;
  SITE IrvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.260
