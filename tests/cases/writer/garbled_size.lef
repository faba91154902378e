# ---------------------------------------------------------------------------
# garbled_size.lef  a SIZE line without its height
# ---------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO test_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN test_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.2 0.6 1.6 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.63 1.44 3.93 ;
    END
  END VDD
END test_inv_1

# SIZE 9 BY 9 ; in a comment is not read
MACRO test_nand2_1
  CLASS CORE ;
  FOREIGN test_nand2_1 0 0 ;
  SIZE 1.92 BY ;
  SITE CoreSite ;
  PROPERTY CatenaDesignType "deviceLevel" ;
  OBS
    LAYER Metal1 ;
      RECT 0.1 0.1 1.8 3.6 ;
  END
END test_nand2_1

END LIBRARY
