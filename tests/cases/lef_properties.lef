# ------------------------------------------------------------
# lef_properties.lef: lef_inputs.lef with PROPERTY statements
# ------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
PROPERTYDEFINITIONS
  MACRO maskLayoutSubType STRING ;
  MACRO prCellType STRING ;
  PIN padding STRING ;
END PROPERTYDEFINITIONS
MACRO SAMPLE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 2.72 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY padding "none ; even with a semicolon" ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.34 0.315 1.02 ;
    END
  END A
  PROPERTY maskLayoutSubType "abstract" ;
  PROPERTY prCellType
    "standard" ;
END SAMPLE_X1
END LIBRARY
