MACRO sr16_ha_1
  SIZE 4.600 BY 5.440 ;
END sr16_ha_1
