# Test case: an abstract that holds another cell only
VERSION 5.7 ;
MACRO sr16_and2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SITE sr16_site ;
END sr16_and2_1
END LIBRARY
