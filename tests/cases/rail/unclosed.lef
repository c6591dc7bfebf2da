VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER TopMetal2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 2 ;
  RESISTANCE RPERSQ 0.0145 ;
  DCCURRENTDENSITY AVERAGE 16 ;

LAYER TopMetal1
  TYPE ROUTING ;
  WIDTH 1.64 ;
  RESISTANCE RPERSQ 0.021 ;
END TopMetal1

END LIBRARY
