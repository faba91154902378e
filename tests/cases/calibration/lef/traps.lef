# Metal2 behind the traps of the kit's technology LEF: a via layer with a
# commented-out resistance, a via that names Metal2, spacing-table WIDTH rows
# before the layer's own WIDTH, and commented-out capacitance lines.

VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  CAPACITANCE CPERSQDIST 3.49E-05 ;
  EDGECAPACITANCE 3.16E-05 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  WIDTH 0.19 ;
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
END Via1

VIA Via1_test DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal1 ;
    RECT -0.19 -0.005 0.19 0.005 ;
  LAYER Metal2 ;
    RECT -0.005 -0.19 0.005 0.19 ;
END Via1_test

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 0.39        0.21    0.24    0.24
  WIDTH 10.0        0.21    0.24    0.60 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  WIDTH		0.30 ;
  #RESISTANCE RPERSQ 0.5 ;
  #CAPACITANCE  CPERSQDIST 9.00E-05 ;
  #EDGECAPACITANCE  9.00E-05 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 2.00E-05 ; # CPERSQDIST 8.00E-05
  EDGECAPACITANCE  5.00E-05 ;
END Metal2

END LIBRARY
