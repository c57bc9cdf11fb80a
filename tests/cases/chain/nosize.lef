# kit_cell with no SIZE line, written for tests/chain.test
VERSION 5.7 ;
MACRO mdl_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SITE CoreSite ;
END mdl_cell
MACRO kit_cell
  CLASS CORE ;

END kit_cell
END LIBRARY
