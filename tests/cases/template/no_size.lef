VERSION 5.7 ;

SITE sr16_site
  CLASS CORE ;
  SYMMETRY Y ;
END sr16_site

END LIBRARY
