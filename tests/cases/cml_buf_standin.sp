* stand-in for cml_buf: a logistic current split and inner nets at set voltages; node state is +1 with A high and -1 with A low
.subckt cml_buf A A_N Y Y_N VCS VBB VCC VEE
Rstate state VEE 1meg
Bstate state VEE V = tanh(V(A, A_N) / 0.01)
Bshare share VEE V = 1 / (1 + exp(-(V(A, A_N) - {offset}) / {slope}))
Btail tail VEE V = {itail} * (1 + {tail_step} * V(state))
Rload_yn VCC Y_N {rload}
Rload_y VCC Y {rload}
Bside_a Y_N VEE I = V(tail) * V(share)
Bside_an Y VEE I = V(tail) * (1 - V(share))
Bbase_a A VEE I = {base_a}
Bbase_an A_N VEE I = {base_an}
Bce ce VEE V = {ce_v} + {ce_step} * V(state)
Btc tc VEE V = {tc_v} + {tc_step} * V(state)
Bte te VEE V = {te_v}
Rvbb VBB VEE 1meg
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
