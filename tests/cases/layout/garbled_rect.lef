# A RECT with a garbled number
VERSION 5.8 ;

MACRO nokit_buf
  SIZE 4 BY 2 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER metal1 ;
        RECT 0.5 0.25 1 0.75 ;
        RECT 0.5 0,25 1 0.75 ;
    END
  END A
END nokit_buf

END LIBRARY
