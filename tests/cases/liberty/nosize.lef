# stand-in LEF without a size
MACRO pn_inv4
  CLASS CORE ;
END pn_inv4
