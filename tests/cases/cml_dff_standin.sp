* stand-in for cml_dff: each latch a side share that tracks its input or regenerates, and inner nets
* at set voltages; dbit, cbit and qbit are 1 with D, CLK and Q high
.subckt cml_dff D D_N CLK CLK_N Q Q_N VCS VBB VCC VEE
Rbits dbit VEE 1meg
Bdbit dbit VEE V = 0.5 + 0.5 * tanh(V(D, D_N) / 0.01)
Bcbit cbit VEE V = 0.5 + 0.5 * tanh(V(CLK, CLK_N) / 0.01)
Bqbit qbit VEE V = 0.5 + 0.5 * tanh(V(Q, Q_N) / 0.01)

* master share on the M_N side (M high): a logistic of D while CLK is low, regenerating while high
Bmaster mgoal VEE V = (1 - V(cbit)) / (1 + exp(-(V(D, D_N) - {offset}) / {slope})) + V(cbit) * (0.5 + 0.5 * tanh((V(mshare) - 0.5) / 0.05))
Rmaster mgoal mshare 1k
Cmaster mshare VEE 1f

* slave share on the Q_N side (Q high): follows M while CLK is high; while low it regenerates, or with
* slave_stuck = 1 goes to Q high while D is high
Bslave sgoal VEE V = V(cbit) * (0.5 + 0.5 * tanh(V(M, M_N) / 0.01)) + (1 - V(cbit)) * ((1 - {slave_stuck} * V(dbit)) * (0.5 + 0.5 * tanh((V(sshare) - 0.5) / 0.05)) + {slave_stuck} * V(dbit))
Rslave sgoal sshare {slave_r}
Cslave sshare VEE 1f

* tails, loads and followers
Btail_m tail_m VEE V = {itail_m} * (1 + {tail_m_d} * V(dbit) + {tail_m_c} * V(cbit) + {tail_m_q} * V(qbit))
Btail_s tail_s VEE V = {itail_s} * (1 + {tail_s_d} * V(dbit) + {tail_s_c} * V(cbit) + {tail_s_q} * V(qbit))
Rload_m VCC M {rload}
Rload_m_n VCC M_N {rload}
Rload_q VCC Q {rload}
Rload_q_n VCC Q_N {rload}
Bside_m_n M_N VEE I = V(tail_m) * V(mshare)
Bside_m M VEE I = V(tail_m) * (1 - V(mshare))
Bside_q_n Q_N VEE I = V(tail_s) * V(sshare)
Bside_q Q VEE I = V(tail_s) * (1 - V(sshare))
Bfollowers VCC VEE I = {follower} * (1 + {follower_c} * V(cbit))

* inner nets
Bck2 ck2 VEE V = {ck2_v} + {ck2_d} * V(dbit) + {ck2_c} * V(cbit) + {ck2_q} * V(qbit)
Bckn2 ckn2 VEE V = {ckn2_v} + {ckn2_d} * V(dbit) + {ckn2_c} * V(cbit) + {ckn2_q} * V(qbit)
Bmt mt VEE V = {mt_v} + {mt_d} * V(dbit) + {mt_c} * V(cbit) + {mt_q} * V(qbit)
Bme me VEE V = {me_v} + {me_d} * V(dbit) + {me_c} * V(cbit) + {me_q} * V(qbit)
Bmh mh VEE V = {mh_v} + {mh_d} * V(dbit) + {mh_c} * V(cbit) + {mh_q} * V(qbit)
Bmtc mtc VEE V = {mtc_v} + {mtc_d} * V(dbit) + {mtc_c} * V(cbit) + {mtc_q} * V(qbit)
Bmte mte VEE V = {mte_v} + {mte_d} * V(dbit) + {mte_c} * V(cbit) + {mte_q} * V(qbit)
Bst st VEE V = {st_v} + {st_d} * V(dbit) + {st_c} * V(cbit) + {st_q} * V(qbit)
Bse se VEE V = {se_v} + {se_d} * V(dbit) + {se_c} * V(cbit) + {se_q} * V(qbit)
Bsh sh VEE V = {sh_v} + {sh_d} * V(dbit) + {sh_c} * V(cbit) + {sh_q} * V(qbit)
Bstc stc VEE V = {stc_v} + {stc_d} * V(dbit) + {stc_c} * V(cbit) + {stc_q} * V(qbit)
Bste ste VEE V = {ste_v} + {ste_d} * V(dbit) + {ste_c} * V(cbit) + {ste_q} * V(qbit)

* The tail devices carry the tail currents, so the bench can probe their collectors.
XQ9 mtc tail_m mte VEE npn13G2
XQ16 stc tail_s ste VEE npn13G2
Rvbb VBB VEE 1meg
.ends

* An emitter pulled by a current equal to the base port's voltage and a gain of 1e9: the
* collector current is that voltage in amperes. The base sits one Vbe at 1 mA above bn,
* so the emitter settles near 0 V, where ngspice's voltage tolerance is tightest.
.subckt npn13G2 c b e bn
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
