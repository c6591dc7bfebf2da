* stand-in for cml_buf in the line bench: a logistic share of a fixed swing on ideal outputs,
* gated off once the high-passed drive reaches a threshold, which it does above a set frequency
.subckt cml_buf A A_N Y Y_N VCS VBB VCC VEE
Bshare share VEE V = 1 / (1 + exp(-(V(A, A_N) - {offset}) / {slope}))

* High-pass of the drive and its negative peak, held. The sine starts at its low peak, so the
* high-pass starts with an offset that raises its first positive peaks and lowers the negative ones.
Bdrive drive VEE V = V(A, A_N)
Chigh drive high {corner_tau / 1k}
Rhigh high VEE 1k
Bcharge VEE peak I = 1e-3 * max(-V(high) - V(peak), 0)
Cpeak peak VEE 1f
Rpeak peak VEE 1g
Bgate gate VEE V = 0.5 * (1 - tanh((V(peak) - {threshold}) / 1e-4))

Bside_a y_n_ideal VEE V = V(VCC) - {swing} * (0.5 + (V(share) - 0.5) * V(gate)) - {out_offset} / 2
Bside_an y_ideal VEE V = V(VCC) - {swing} * (0.5 - (V(share) - 0.5) * V(gate)) + {out_offset} / 2
Ry y_ideal Y 1
Ry_n y_n_ideal Y_N 1
Rvbb VBB VEE 1meg
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
