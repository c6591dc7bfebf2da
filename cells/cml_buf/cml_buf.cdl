* cml_buf: Y = A, two unit tails
.SUBCKT cml_buf A A_N Y Y_N VCS VBB VCC VEE
* switch pair
XQ1 Y_N A CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
* loads
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
* fill for the two missing levels
XR3 CE F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 F3 VEE rppd w=2u l=1.12u b=0
XR6 F3 TC VEE rppd w=2u l=1.12u b=0
* tail
XQ3 TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR7 TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS
