VERSION 5.8 ;

MACRO qugdi_case_inv1
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
END qugdi_case_inv1

END LIBRARY
