# Test case for qugdi.datasheet: a made-up LEF that gives qugdi_case_inv2 its size.
VERSION 5.8 ;
MACRO qugdi_case_inv2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
END qugdi_case_inv2
END LIBRARY
