MACRO sr16_hiweak_1
  SIZE 0.920 BY 5.440 ;
END sr16_hiweak_1
