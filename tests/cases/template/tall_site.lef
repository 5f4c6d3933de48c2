VERSION 5.7 ;

SITE sr16_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.445 ;
END sr16_site

END LIBRARY
