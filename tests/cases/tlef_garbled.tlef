# ------------------------------------------------------------
# tlef_garbled.tlef: a pitch whose zero became a letter
# ------------------------------------------------------------
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

SITE unithd
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 O.34 ;
  OFFSET 0.23 0.17 ;
  WIDTH 0.17 ;
  SPACING 0.17 ;
END li1

END LIBRARY
