# Metal2 with a garbled EDGECAPACITANCE.

VERSION 5.7 ;

LAYER Metal2
  TYPE ROUTING ;
  WIDTH 0.20 ;
  CAPACITANCE CPERSQDIST 1.81E-05 ;
  EDGECAPACITANCE 4.47E-0.5 ;
END Metal2

END LIBRARY
