* demo cell for the LEF writer and build tests
.SUBCKT demo A Y
+ VCS VCC VEE
R1 Y VCC 1k
R2 A VEE 1k
C1 VCS VEE 1p
.ENDS demo
