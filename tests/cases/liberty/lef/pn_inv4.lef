# stand-in LEF for the Liberty writer tests
MACRO pn_inv4
  CLASS CORE ;
  SIZE 5.760 BY 3.780 ;
END pn_inv4
