# Small routed design for the DEF reader tests
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 15000 ) ;

VIAS 2 ;
  - via1_square
    + RECT Metal1 ( -130 -130 ) ( 130 130 )
    + RECT Via1 ( -95 -95 ) ( 95 95 )
    + RECT Metal2 ( 145 145 ) ( -145 -145 ) ;
  - via2_square + RECT Metal2 ( -145 -145 ) ( 145 145 ) + RECT Via2 ( -95 -95 ) ( 95 95 )
    + RECT Metal3 ( -145 -145 ) ( 145 145 ) ;
END VIAS

COMPONENTS 2 ;
  - u1 sg13g2_buf_1 + PLACED ( 1920 3780 ) N ;
  - u2 sg13g2_inv_1
    + FIXED ( 9600 3780 ) FS ;
END COMPONENTS

PINS 1 ;
  - in + NET n_in + DIRECTION INPUT + USE SIGNAL
    + LAYER Metal2 ( -100 0 ) ( 100 200 ) + PLACED ( 0 5000 ) E ;
END PINS

NETS 2 ;
  - n_in ( PIN in ) ( u1 A ) + USE SIGNAL
    + ROUTED Metal2 ( 0 5000 ) ( 2400 * ) via1_square ( * 5500 ) ( 2600 * ) ;   # Metal2 down to Metal1
  - n_mid ( u1 X )
      ( u2 A )
    + ROUTED Metal1 ( 3000 5000 ) via1_square ( 3000 6000 ) ( 9800 * ) via1_square ( * 5200 )
      NEW Metal2 ( 9800 6000 ) via2_square ;
END NETS

END DESIGN
