VERSION 5.7 ;
MACRO irv_lsup_1
  CLASS CORE ;
  SIZE 12.000 BY 6.720 ;
  SITE IrvSite ;
END irv_lsup_1
END LIBRARY
