VERSION 5.7 ;
MACRO satlink_buf_1
  CLASS CORE ;
  SIZE 6.72 BY 7.56 ;
  SITE satlink_site ;
END satlink_buf_1
END LIBRARY
