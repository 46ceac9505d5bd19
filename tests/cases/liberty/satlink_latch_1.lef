VERSION 5.7 ;
MACRO satlink_latch_1
  CLASS CORE ;
  SIZE 44.16 BY 7.56 ;
  SITE satlink_site ;
END satlink_latch_1
END LIBRARY
