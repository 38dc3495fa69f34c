# nokit: a made-up tech LEF of the tests' own, for the layers of nokit.itf

VERSION 5.7 ;
BUSBITCHARS "[]" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER poly
  TYPE MASTERSLICE ;
END poly

LAYER cont
  TYPE CUT ;
  SPACING 0.2 ;
  WIDTH 0.2 ;
  RESISTANCE 12 ;
END cont

LAYER metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.22 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00        0.24 0.24
  WIDTH 1.00        0.24 0.50 ;
  SPACING 0.30 ;
  HEIGHT 1.0 ;
  THICKNESS 0.4 ;
  RESISTANCE RPERSQ 0.12 ;
  CAPACITANCE CPERSQDIST 3.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ; # pF/um
END metal1

LAYER via1
  TYPE CUT ;
  SPACING 0.25 ;
  SPACING 0.3 ADJACENTCUTS 3 WITHIN 0.35 ;
  RESISTANCE 6 ;
END via1

LAYER metal2
  TYPE ROUTING ;
  WIDTH 0.3 ;
  SPACING 0.32 ;
  RESISTANCE RPERSQ 0.07 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 4.5E-05 ;
END metal2

LAYER via2
  TYPE CUT ;
  RESISTANCE 3 ;
END via2

LAYER metal3
  TYPE ROUTING ;
  WIDTH 0.5 ;
  SPACING 0.45 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00
  WIDTH 0.00 0.5 ;
  RESISTANCE RPERSQ 0.025 ;
END metal3

Via via1_single DEFAULT
  RESISTANCE 6 ;
  LAYER metal1 ;
    RECT -0.15 -0.15 0.15 0.15 ;
  LAYER via1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER metal2 ;
    RECT -0.15 -0.15 0.15 0.15 ;
END via1_single

END LIBRARY
