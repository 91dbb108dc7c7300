VERSION 5.7 ;
MACRO ul_case_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END ul_case_1
END LIBRARY
