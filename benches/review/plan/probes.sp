* two-level probe cells and the planted tail faults

* series-gated AND, B on level 2 through a follower, fill of two segments
.SUBCKT and2_fill2 A A_N B B_N Y Y_N VCS VCC VEE
XF1 VCC B B2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XF2 VCC B_N B2N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRF1 B2 VEE VEE rppd w=1u l=30u b=0
XRF2 B2N VEE VEE rppd w=1u l=30u b=0
XQ1 Y_N A CE1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N CE1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ3 CE1 B2 CE2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ4 CC B2N CE2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ5 Y VCC CC VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
XR3 CE2 F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 TC VEE rppd w=2u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS

* same with three fill segments
.SUBCKT and2_fill3 A A_N B B_N Y Y_N VCS VCC VEE
XF1 VCC B B2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XF2 VCC B_N B2N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRF1 B2 VEE VEE rppd w=1u l=30u b=0
XRF2 B2N VEE VEE rppd w=1u l=30u b=0
XQ1 Y_N A CE1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N CE1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ3 CE1 B2 CE2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ4 CC B2N CE2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ5 Y VCC CC VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
XR3 CE2 F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 TC VEE rppd w=2u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS

* planted fault: tail of cml_buf at three units, loads and fill unchanged
.SUBCKT buf_tail3 A A_N Y Y_N VCS VCC VEE
XQ1 Y_N A CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
XR3 CE F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 F3 VEE rppd w=2u l=1.12u b=0
XR6 F3 TC VEE rppd w=2u l=1.12u b=0
XQ3 TC VCS TE VEE npn13G2 Nx=3 le=0.9u we=0.07u
XR7 TE VEE VEE rppd w=3u l=1.12u b=0
.ENDS

* unit replica tail
.SUBCKT unit_tail VCS VCC VEE
XQ TC VCS TE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRC VCC TC VEE rppd w=1u l=1.12u b=0
XR TE VEE VEE rppd w=1u l=1.12u b=0
.ENDS

* ECL NOR4, inputs Nx = 1, reference Nx = 4, one-level fill 4 Runit/m
.SUBCKT ecl_nor4_probe A B C D Y Y_N VBB VCS VCC VEE
XQA Y A CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQB Y B CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQC Y C CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQD Y D CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQR Y_N VBB CE VEE npn13G2 Nx=4 le=0.9u we=0.07u
XR1 VCC Y VEE rppd w=2u l=1.12u b=0
XR2 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR3 CE F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 F3 VEE rppd w=2u l=1.12u b=0
XR6 F3 TC VEE rppd w=2u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS

* two-level AND with a fill of 1.5 Runit/m (three segments of Runit/2m)
.SUBCKT and2_fill15 A A_N B B_N Y Y_N VCS VCC VEE
XF1 VCC B B2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XF2 VCC B_N B2N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRF1 B2 VEE VEE rppd w=1u l=30u b=0
XRF2 B2N VEE VEE rppd w=1u l=30u b=0
XQ1 Y_N A CE1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N CE1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ3 CE1 B2 CE2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ4 CC B2N CE2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ5 Y VCC CC VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
XR3 CE2 F1 VEE rppd w=4u l=1.12u b=0
XR4 F1 F2 VEE rppd w=4u l=1.12u b=0
XR5 F2 TC VEE rppd w=4u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS

* repeater with input followers and a cascoded switch, one-level fill 4 Runit/m
.SUBCKT buf_ef_probe A A_N Y Y_N VCS VCC VEE
XF1 VCC A AF VEE npn13G2 Nx=1 le=0.9u we=0.07u
XF2 VCC A_N AFN VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRF1 AF VEE VEE rppd w=1u l=30u b=0
XRF2 AFN VEE VEE rppd w=1u l=30u b=0
XQ1 C1 AF CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 C2 AFN CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XK1 Y_N VCC C1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XK2 Y VCC C2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
XR3 CE F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 F3 VEE rppd w=2u l=1.12u b=0
XR6 F3 TC VEE rppd w=2u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS

* repeater with the two-level fill of 1.5 Runit/m
.SUBCKT buf_ef_fill15 A A_N Y Y_N VCS VCC VEE
XF1 VCC A AF VEE npn13G2 Nx=1 le=0.9u we=0.07u
XF2 VCC A_N AFN VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRF1 AF VEE VEE rppd w=1u l=30u b=0
XRF2 AFN VEE VEE rppd w=1u l=30u b=0
XQ1 C1 AF CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 C2 AFN CE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XK1 Y_N VCC C1 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XK2 Y VCC C2 VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR1 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR2 VCC Y VEE rppd w=2u l=1.12u b=0
XR3 CE F1 VEE rppd w=4u l=1.12u b=0
XR4 F1 F2 VEE rppd w=4u l=1.12u b=0
XR5 F2 TC VEE rppd w=4u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS

* ECL NOR4 with a fill of 3.5 Runit/m
.SUBCKT ecl_nor4_fill35 A B C D Y Y_N VBB VCS VCC VEE
XQA Y A CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQB Y B CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQC Y C CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQD Y D CE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQR Y_N VBB CE VEE npn13G2 Nx=4 le=0.9u we=0.07u
XR1 VCC Y VEE rppd w=2u l=1.12u b=0
XR2 VCC Y_N VEE rppd w=2u l=1.12u b=0
XR3 CE F1 VEE rppd w=2u l=1.12u b=0
XR4 F1 F2 VEE rppd w=2u l=1.12u b=0
XR5 F2 F3 VEE rppd w=2u l=1.12u b=0
XR6 F3 TC VEE rppd w=4u l=1.12u b=0
XQT TC VCS TE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRT TE VEE VEE rppd w=2u l=1.12u b=0
.ENDS
