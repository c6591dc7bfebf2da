* stand-in for cml_dff as the toggle bench wires it: master and slave as states of +-1 that track
* or regenerate, and outputs that settle on cm +- (amplitude * envelope * slave + offset) / 2
* through an RC of output_tau
.subckt cml_dff D D_N CLK CLK_N Q Q_N VCS VBB VCC VEE
* The clock passes a low-pass of clock_tau and a Schmitt trigger at +-clock_threshold, so the
* latches stop once the filtered clock no longer reaches the threshold.
Bclock_in clock_in VEE V = V(CLK, CLK_N)
Rclock clock_in clock_filtered {clock_tau / 1e-15}
Cclock clock_filtered VEE 1f
Bwgoal wgoal VEE V = 0.5 + 0.5 * tanh((V(clock_filtered) - {clock_threshold} * (1 - 2 * V(wstate))) / 1e-4)
Rw wgoal wstate 1k
Cw wstate VEE 0.005f

* master tracks D while the clock is low, slave loads the master while it is high
Bmgoal mgoal VEE V = (1 - V(wstate)) * tanh(V(D, D_N) / 0.02) + V(wstate) * tanh(50 * V(mstate))
Rm mgoal mstate 1k
Cm mstate VEE 0.005f
Bsgoal sgoal VEE V = V(wstate) * tanh(50 * V(mstate)) + (1 - V(wstate)) * tanh(50 * V(sstate) + V(Q, Q_N) / 0.01)
Rs sgoal sstate 1k
Cs sstate VEE 0.005f

* envelope from 1 - envelope_start at 0 to 1 - envelope_end, with envelope_tau; glitch adds the clock
Benvelope envelope VEE V = 1 - {envelope_start} * exp(-time / {envelope_tau}) - {envelope_end} * (1 - exp(-time / {envelope_tau}))
Bq qgoal VEE V = V(VCC) - 0.18 + 0.5 * ({amplitude} * V(envelope) * tanh(20 * V(sstate)) + {offset} + {glitch} * tanh(V(CLK, CLK_N) / 0.01))
Bq_n q_ngoal VEE V = V(VCC) - 0.18 - 0.5 * ({amplitude} * V(envelope) * tanh(20 * V(sstate)) + {offset} + {glitch} * tanh(V(CLK, CLK_N) / 0.01))
Rq qgoal Q 1k
Cq Q VEE {output_tau / 1k}
Rq_n q_ngoal Q_N 1k
Cq_n Q_N VEE {output_tau / 1k}
Rvbb VBB VEE 1meg

* inner nets of the schematic at set voltages: each device's collector-emitter voltage is 1 V or
* less, but that of the CK2 follower (VCC - CK2) and of the master tail (MTC - MTE)
Bck2 ck2 VEE V = V(VCC) - {follower_vce}
Bckn2 ckn2 VEE V = V(VCC) - 0.9
Bmte mte VEE V = 0.4
Bmtc mtc VEE V = 0.4 + {tail_vce}
Bme me VEE V = V(mtc) + 0.3
Bmt mt VEE V = V(me) + 0.5
Bmh mh VEE V = V(me) + 0.5
Bm m VEE V = V(mt) + 0.6
Bm_n m_n VEE V = V(mt) + 0.6
Bste ste VEE V = 0.4
Bstc stc VEE V = 1.0
Bse se VEE V = 1.3
Bst st VEE V = 2.3
Bsh sh VEE V = 2.3
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
