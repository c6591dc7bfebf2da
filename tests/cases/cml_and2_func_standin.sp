* stand-in for cml_and2 in the wiring bench: Y - Y_N = swing * (2 share - 1), share of an AND, or of an OR with or_fault = 1
.subckt cml_and2 A A_N B B_N Y Y_N VCS VBB VCC VEE
Ba abit VEE V = 0.5 + 0.5 * tanh(V(A, A_N) / 0.01)
Bb bbit VEE V = 0.5 + 0.5 * tanh(V(B, B_N) / 0.01)
Bshare share VEE V = V(abit) * V(bbit) * (1 - {or_fault}) + {or_fault} * (V(abit) + V(bbit) - V(abit) * V(bbit))
BY_N Y_N VEE V = V(VCC) - {swing} * V(share)
BY Y VEE V = V(VCC) - {swing} * (1 - V(share))
Rvbb VBB VEE 1meg
.ends

* stand-in for the cml_buf load
.subckt cml_buf A A_N Y Y_N VCS VBB VCC VEE
Rin A A_N 1meg
Ry VCC Y 360
Ry_n VCC Y_N 360
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
