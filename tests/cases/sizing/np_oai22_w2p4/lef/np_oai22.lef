# tests/sizing.test: a SIZE line without its height
MACRO np_oai22
  CLASS CORE ;
  SIZE 8.640 BY ;
END np_oai22
