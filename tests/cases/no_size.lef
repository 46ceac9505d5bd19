VERSION 5.7 ;
MACRO satlink_buf_1
  CLASS CORE ;
  SITE satlink_site ;
END satlink_buf_1
END LIBRARY
