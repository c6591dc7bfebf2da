* stand-in for cml_dff as the toggle bench wires it: master and slave as states of +-1 that track
* or regenerate, and outputs that settle on cm +- (amplitude * envelope * slave + offset) / 2
* through an RC of output_tau
.subckt cml_dff D D_N CLK CLK_N Q Q_N VCS VBB VCC VEE
* The clock passes a low-pass of clock_tau and a Schmitt trigger at +-clock_threshold, so the
* latches stop once the filtered clock no longer reaches the threshold.
Bclock_in clock_in VEE V = V(CLK, CLK_N)
Rclock clock_in clock_filtered {clock_tau / 1e-15}
Cclock clock_filtered VEE 1f
Bwgoal wgoal VEE V = 0.5 + 0.5 * tanh((V(clock_filtered) - {clock_threshold} * (1 - 2 * V(w))) / 1e-4)
Rw wgoal w 1k
Cw w VEE 0.005f

* master tracks D while the clock is low, slave loads the master while it is high
Bmgoal mgoal VEE V = (1 - V(w)) * tanh(V(D, D_N) / 0.02) + V(w) * tanh(50 * V(m))
Rm mgoal m 1k
Cm m VEE 0.005f
Bsgoal sgoal VEE V = V(w) * tanh(50 * V(m)) + (1 - V(w)) * tanh(50 * V(s) + V(Q, Q_N) / 0.01)
Rs sgoal s 1k
Cs s VEE 0.005f

* envelope from 1 - envelope_start at 0 to 1 - envelope_end, with envelope_tau; glitch adds the clock
Benvelope envelope VEE V = 1 - {envelope_start} * exp(-time / {envelope_tau}) - {envelope_end} * (1 - exp(-time / {envelope_tau}))
Bq qgoal VEE V = V(VCC) - 0.18 + 0.5 * ({amplitude} * V(envelope) * tanh(20 * V(s)) + {offset} + {glitch} * tanh(V(CLK, CLK_N) / 0.01))
Bq_n q_ngoal VEE V = V(VCC) - 0.18 - 0.5 * ({amplitude} * V(envelope) * tanh(20 * V(s)) + {offset} + {glitch} * tanh(V(CLK, CLK_N) / 0.01))
Rq qgoal Q 1k
Cq Q VEE {output_tau / 1k}
Rq_n q_ngoal Q_N 1k
Cq_n Q_N VEE {output_tau / 1k}
Rvbb VBB VEE 1meg
.ends

* stand-in for cml_buf: a logistic current split on equal loads
.subckt cml_buf A A_N Y Y_N VCS VBB VCC VEE
Bshare share VEE V = 1 / (1 + exp(-(V(A, A_N) - {receiver_offset}) / {receiver_slope}))
Rload_y_n VCC Y_N 360
Rload_y VCC Y 360
Bside_a Y_N VEE I = 1m * V(share)
Bside_a_n Y VEE I = 1m * (1 - V(share))
Rvbb VBB VEE 1meg
.ends

* stand-in for bias_vcs: VCS at 38 % of VCC
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rvbb VBB VEE 1meg
.ends
