# A made-up LEF with one macro. Read by tests/kit_errors.rs as a well-formed kit LEF.
MACRO SMALLINV_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.162 BY 0.27 ;
  SITE asap7sc7p5t ;
END SMALLINV_ASAP7_75t_R
END LIBRARY
