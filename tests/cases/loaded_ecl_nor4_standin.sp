* stand-ins for the loaded ecl_nor4 bench: ecl_nor4, cml_buf as driver and as load, and bias_vcs
* At the default reltol the steep exponentials stop within 0.1 %, which left the swings about
* 0.7 mV off the hand calculation, so we tighten it.
.options reltol=1e-9

* exponential input currents against the reference, constant base current on each input
.subckt ecl_nor4 A B C D Y Y_N VCS VBB VCC VEE
Rcount count VEE 1meg
Bcount count VEE V = (V(A) + V(B) + V(C) + V(D) - 4 * (V(VCC) - 0.36)) / 0.36
Rshare share VEE 1meg
Bshare share VEE V = 1 / (1 + {reference} / (exp((V(A) - V(VBB) + {offset_a}) / {slope}) + exp((V(B) - V(VBB) + {offset_b}) / {slope})
+ + exp((V(C) - V(VBB) + {offset_c}) / {slope}) + exp((V(D) - V(VBB) + {offset_d}) / {slope})))
Rtail tail VEE 1meg
Btail tail VEE V = {itail} * (1 + {tail_step} * V(count))
Rload_y VCC Y {rload}
Rload_yn VCC Y_N {rload}
Bside_inputs Y VEE I = V(tail) * V(share)
Bside_reference Y_N VEE I = V(tail) * (1 - V(share))
Bbase_a A VEE I = {base_input}
Bbase_b B VEE I = {base_input}
Bbase_c C VEE I = {base_input}
Bbase_d D VEE I = {base_input}
.ends

* logistic split of the tail, base current drawn by whichever input is on
.subckt cml_buf A A_N Y Y_N VCS VBB VCC VEE
Rshare share VEE 1meg
Bshare share VEE V = 1 / (1 + exp(-V(A, A_N) / {buf_slope}))
Rload_y VCC Y {buf_rload}
Rload_yn VCC Y_N {buf_rload}
Bside_a Y_N VEE I = {buf_itail} * V(share)
Bside_an Y VEE I = {buf_itail} * (1 - V(share))
Bbase_a A VEE I = {buf_base} * V(share)
Bbase_an A_N VEE I = {buf_base} * (1 - V(share))
Rvbb VBB VEE 1meg
.ends

* VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
