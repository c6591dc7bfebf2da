VERSION 5.7 ;

LAYER TopMetal2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 2 ;
  RESISTANCE RPERSQ low ;
  DCCURRENTDENSITY AVERAGE 16 ;
END TopMetal2

END LIBRARY
