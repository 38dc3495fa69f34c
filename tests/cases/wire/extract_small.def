# Small routed design of the made-up technology nokit for the extractor tests
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small_extract ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 30000 ) ;

VIAS 1 ;
  - via1_one + RECT metal1 ( -300 -300 ) ( 300 300 ) + RECT via1 ( -100 -100 ) ( 100 100 )
    + RECT metal2 ( -300 -300 ) ( 300 300 ) ;
END VIAS

COMPONENTS 3 ;
  - u1 nokit_inv + PLACED ( 0 0 ) N ;
  - u2 nokit_inv + PLACED ( 40000 0 ) N ;
  - u3 nokit_inv + PLACED ( 40000 10000 ) N ;
END COMPONENTS

PINS 5 ;
  - in + NET n_in + DIRECTION INPUT + USE SIGNAL
    + LAYER metal1 ( -200 -200 ) ( 200 200 ) + PLACED ( 0 1200 ) N ;
  - out + NET n_out + DIRECTION OUTPUT + USE SIGNAL
    + LAYER metal1 ( -200 -200 ) ( 200 200 ) + PLACED ( 50000 1200 ) N ;
  - side + NET n_side + DIRECTION OUTPUT + USE SIGNAL
    + LAYER metal1 ( -200 -200 ) ( 200 200 ) + PLACED ( 50000 11200 ) N ;
  - near_in + NET n_near + DIRECTION INPUT + USE SIGNAL
    + LAYER metal2 ( -200 -200 ) ( 200 200 ) + PLACED ( 10000 5800 ) N ;
  - near_out + NET n_near + DIRECTION OUTPUT + USE SIGNAL
    + LAYER metal2 ( -200 -200 ) ( 200 200 ) + PLACED ( 30000 5800 ) N ;
END PINS

NETS 5 ;
  - n_in ( PIN in ) ( u1 A ) + USE SIGNAL
    + ROUTED metal1 ( 0 1200 ) ( 400 * ) ;
  - n_mid ( u1 Y ) ( u2 A ) ( u3 A ) + USE SIGNAL
    + ROUTED metal1 ( 1600 1200 ) via1_one ( * 5000 ) ( 40400 * ) ( * 1200 ) via1_one
      NEW metal2 ( 40400 5000 ) ( * 11200 ) via1_one ;
  - n_out ( u2 Y ) ( PIN out ) + USE SIGNAL
    + ROUTED metal1 ( 41600 1200 ) ( 50000 * ) ;
  - n_side ( u3 Y ) ( PIN side ) + USE SIGNAL
    + ROUTED metal1 ( 41600 11200 ) ( 50000 * ) ;
  - n_near ( PIN near_in ) ( PIN near_out ) + USE SIGNAL
    + ROUTED metal2 ( 10000 5800 ) ( 30000 * ) ;
END NETS

END DESIGN
