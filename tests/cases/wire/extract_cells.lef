# One inverter of the made-up technology nokit for the extractor tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nokit_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2 BY 4 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER metal1 ;
        RECT 0.2 1 0.6 1.4 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER metal1 ;
        RECT 1.4 1 1.8 1.4 ;
    END
  END Y
END nokit_inv

END LIBRARY
