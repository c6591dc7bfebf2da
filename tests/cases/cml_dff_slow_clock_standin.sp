* stand-in for cml_dff under a slow clock: master and slave as states of +-1 that track or hold.
* The master tracks D while V(CLK, CLK_N) is under +overlap and the slave loads the master while
* it is over -overlap, so with overlap above 0 both are transparent while the clock crosses.
.subckt cml_dff D D_N CLK CLK_N Q Q_N VCS VBB VCC VEE
Bmaster_open mopen VEE V = 0.5 - 0.5 * tanh((V(CLK, CLK_N) - {overlap}) / 1e-3)
Bslave_open sopen VEE V = 0.5 + 0.5 * tanh((V(CLK, CLK_N) + {overlap}) / 1e-3)
Bmgoal mgoal VEE V = V(mopen) * tanh(V(D, D_N) / 0.02) + (1 - V(mopen)) * tanh(50 * V(mstate))
Rm mgoal mstate 1k
Cm mstate VEE 2f
Bsgoal sgoal VEE V = V(sopen) * tanh(50 * V(mstate)) + (1 - V(sopen)) * tanh(50 * V(sstate) + V(Q, Q_N) / 0.001)
Rs sgoal sstate 1k
Cs sstate VEE 2f
Bq qgoal VEE V = V(VCC) - 0.18 + 0.18 * tanh(20 * V(sstate))
Bq_n q_ngoal VEE V = V(VCC) - 0.18 - 0.18 * tanh(20 * V(sstate))
Rq qgoal Q 1k
Cq Q VEE 2f
Rq_n q_ngoal Q_N 1k
Cq_n Q_N VEE 2f
Rvbb VBB VEE 1meg
Rvcs VCS VEE 1meg
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
