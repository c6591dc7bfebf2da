* stand-in for ecl_nor4: exponential device currents against the reference, inner nets set by the count of high inputs
* The steep exponentials settle only within ngspice's default 0.1 % per step, which is
* coarser than the figures the tests compare.
.options reltol=1e-9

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
Bbase_reference VBB VEE I = {base_reference}
Bce ce VEE V = {ce_v} + {ce_step} * V(count)
Btc tc VEE V = {tc_v} + {tc_step} * V(count)
Bte te VEE V = {te_v}
.ends

* stand-in for the cml_buf receiver: a logistic current split
.subckt cml_buf A A_N Y Y_N VCS VBB VCC VEE
Rshare share VEE 1meg
Bshare share VEE V = 1 / (1 + exp(-(V(A, A_N) - {receiver_offset}) / {receiver_slope}))
Rload_yn VCC Y_N 180
Rload_y VCC Y 180
Bside_a Y_N VEE I = 2m * V(share)
Bside_an Y VEE I = 2m * (1 - V(share))
Rvbb VBB VEE 1meg
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
