MACRO sr16_slow_1
  SIZE 0.920 BY 5.440 ;
END sr16_slow_1
