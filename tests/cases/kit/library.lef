VERSION 5.8 ;

MACRO nokit_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END nokit_inv_1

MACRO nokit_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END nokit_buf_1

MACRO nokit_buf_2
  CLASS CORE ;
  SIZE 2.40 BY 3.78 ;
END nokit_buf_2

MACRO nokit_buf_4
  CLASS CORE ;
  SIZE 3.84 3.78 ;
END nokit_buf_4

END LIBRARY
