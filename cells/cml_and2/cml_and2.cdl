* cml_and2: Y = A & B, one unit tail, B on level 2 through followers
.SUBCKT cml_and2 A A_N B B_N Y Y_N VCS VBB VCC VEE
* level 1
XQ1 Y_N A CE1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y A_N CE1 VEE npn13G2 Nx=1 le=0.9u we=0.07u
* level 2, and the cascode that returns B_N's current to Y
XQ3 CE1 B2 CE2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 CB BN2 CE2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 Y VCC CB VEE npn13G2 Nx=1 le=0.9u we=0.07u
* level-2 followers and their pull-downs, two segments each
XQ6 VCC B B2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 VCC B_N BN2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR7 B2 PB VEE rppd w=0.5u l=7.5u b=0
XR8 PB VEE VEE rppd w=0.5u l=7.5u b=0
XR9 BN2 PBN VEE rppd w=0.5u l=7.5u b=0
XR10 PBN VEE VEE rppd w=0.5u l=7.5u b=0
* loads
XR1 VCC Y_N VEE rppd w=1u l=1.12u b=0
XR2 VCC Y VEE rppd w=1u l=1.12u b=0
* fill of 1.5 Runit, three half-unit segments
XR3 CE2 F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 TC VEE rppd w=2u l=1.12u b=0
* tail
XQ8 TC VCS TE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR6 TE VEE VEE rppd w=1u l=1.12u b=0
.ENDS
