# tests/sizing.test: the SIZE of a built width
MACRO np_oai22
  CLASS CORE ;
  SIZE 8.640 BY 3.780 ;
END np_oai22
