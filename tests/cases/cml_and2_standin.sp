* stand-in for cml_and2: logistic current splits and inner nets at set voltages; abit and bbit are 1 with A or B high
.subckt cml_and2 A A_N B B_N Y Y_N VCS VBB VCC VEE
Rbits abit VEE 1meg
Ba abit VEE V = 0.5 + 0.5 * tanh(V(A, A_N) / 0.01)
Bb bbit VEE V = 0.5 + 0.5 * tanh(V(B, B_N) / 0.01)
Bshare share VEE V = 1 / (1 + exp(-(V(A, A_N) - {offset_a}) / {slope_a})) / (1 + exp(-(V(B, B_N) - {offset_b}) / {slope_b}))
Btail tail VEE V = {itail} * (1 + {tail_a} * V(abit) + {tail_b} * V(bbit))
Rload_yn VCC Y_N {rload}
Rload_y VCC Y {rload}
Bside_yn Y_N VEE I = V(tail) * V(share)
Bside_y Y VEE I = V(tail) * (1 - V(share))
Bfollowers VCC VEE I = {follower} * (1 + {follower_a} * V(abit))
Bce1 ce1 VEE V = {ce1_v} + {ce1_a} * V(abit) + {ce1_b} * V(bbit)
Bce2 ce2 VEE V = {ce2_v} + {ce2_a} * V(abit) + {ce2_b} * V(bbit)
Bcb cb VEE V = {cb_v} + {cb_a} * V(abit) + {cb_b} * V(bbit)
Bb2 b2 VEE V = {b2_v} + {b2_a} * V(abit) + {b2_b} * V(bbit)
Bbn2 bn2 VEE V = {bn2_v} + {bn2_a} * V(abit) + {bn2_b} * V(bbit)
Btc tc VEE V = {tc_v} + {tc_a} * V(abit) + {tc_b} * V(bbit)
Bte te VEE V = {te_v}
* The tail device carries the tail current, so the bench can probe its collector. Its
* subcircuit has a name of its own, to leave the kit's npn13G2 to the bench's own devices.
XQ8 tc tail te VEE standin_tail
Rvbb VBB VEE 1meg
.ends

* An emitter pulled by a current equal to the base port's voltage and a gain of 1e9: the
* collector current is that voltage in amperes. The base sits one Vbe at 1 mA above bn,
* so the emitter settles near 0 V, where ngspice's voltage tolerance is tightest.
.subckt standin_tail c b e bn
Vbase qb bn 0.774
Qnpn13G2 c qb qe standin_npn
Bsink qe bn I = V(b, bn)
.model standin_npn npn(is=1e-16 bf=1e9)
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
