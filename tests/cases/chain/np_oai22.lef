# np_oai22 for the area of the OAI chains, written for tests/chain.test
VERSION 5.7 ;
MACRO np_oai22
  CLASS CORE ;
  SIZE 8.640 BY 3.780 ;
END np_oai22
END LIBRARY
