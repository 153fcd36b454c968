VERSION 5.7 ;
MACRO irv_lsup_dcvs
  CLASS CORE ;
  SIZE 9.120 BY 6.720 ;
  SITE IrvSite ;
END irv_lsup_dcvs
END LIBRARY
