* ecl_nor4: Y = !(A | B | C | D), single-ended inputs against VBB, one unit tail
.SUBCKT ecl_nor4 A B C D Y Y_N VCS VBB VCC VEE
* inputs
XQ1 Y A CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y B CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 Y C CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 Y D CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
* reference
XQ5 Y_N VBB CE VEE npn13G2 Nx=4 le=0.9u we=0.07u
* loads
XR1 VCC Y VEE rppd w=1u l=1.12u b=0
XR2 VCC Y_N VEE rppd w=1u l=1.12u b=0
* fill of 3.5 Runit: three units and a half
XR3 CE F1 VEE rppd w=1u l=1.12u b=0
XR4 F1 F2 VEE rppd w=1u l=1.12u b=0
XR5 F2 F3 VEE rppd w=1u l=1.12u b=0
XR6 F3 TC VEE rppd w=2u l=1.12u b=0
* tail
XQ6 TC VCS TE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR7 TE VEE VEE rppd w=1u l=1.12u b=0
.ENDS
