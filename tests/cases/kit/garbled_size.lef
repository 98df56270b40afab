# A made-up LEF whose SIZE line lost its BY (line 6). Read by tests/kit_errors.rs.
MACRO SMALLINV_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN SMALLINV_ASAP7_75t_R 0 0 ;
  SIZE 0.162 0.27 ;
  SITE asap7sc7p5t ;
END SMALLINV_ASAP7_75t_R
END LIBRARY
