# Test case: an abstract of sr16_ha_1 with its SIZE only, eleven sites wide
VERSION 5.7 ;
MACRO sr16_ha_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SITE sr16_site ;
END sr16_ha_1
END LIBRARY
