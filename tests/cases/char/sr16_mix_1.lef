MACRO sr16_mix_1
  SIZE 2.760 BY 5.440 ;
END sr16_mix_1
