# Metal2 whose only EDGECAPACITANCE is commented out.

VERSION 5.7 ;

LAYER Metal2
  TYPE ROUTING ;
  WIDTH 0.20 ;
  CAPACITANCE CPERSQDIST 1.81E-05 ;
  #EDGECAPACITANCE 4.47E-05 ;
END Metal2

END LIBRARY
