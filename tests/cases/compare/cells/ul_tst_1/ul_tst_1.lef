VERSION 5.7 ;
MACRO ul_tst_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
END ul_tst_1
END LIBRARY
