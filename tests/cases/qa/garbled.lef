VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO qa_inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SITE sr16_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.040 0.315 ;
    END
  END A
END qa_inv_2
END LIBRARY
