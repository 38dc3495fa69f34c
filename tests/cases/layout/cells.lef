# Two cells of the made-up technology nokit for the cell LEF reader tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO DesignType STRING ;
END PROPERTYDEFINITIONS

SITE core
  CLASS CORE ;
  SIZE 0.5 BY 2 ;
END core

MACRO nokit_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nokit_buf 0 0 ;
  SIZE 4 BY 2 ;
  SYMMETRY X Y ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1 LAYER metal1 ;
    PORT
      LAYER metal1 ;
        RECT 0.5 0.25 1 0.75 ;
      LAYER metal2 ;
        RECT 1.5 1.25 0.5 0.75 ;
        RECT MASK 1 0.5 0.5 0.75 0.75 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    NETEXPR "power VDD!" ;
    PORT
      LAYER metal1 ;
        RECT 3 0.5 3.5 1.5 ;
    END
  END Z
  OBS
    LAYER metal1 ;
      RECT 1 1 2 2 ;
  END
  PROPERTY DesignType "cell ; END nokit_buf" ;
END nokit_buf

MACRO nokit_fill
  SIZE 0.5 BY 2 ;
END nokit_fill

END LIBRARY
