# stand-in LEF for the Liberty writer tests
MACRO inj_bias
  CLASS CORE ;
  SIZE 12.000 BY 3.780 ;
END inj_bias
