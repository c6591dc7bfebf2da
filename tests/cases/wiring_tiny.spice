* wiring study case: two pieces of Q, one of Q_N, a continuation line and a cap inside Q
.subckt tiny A Q Q_N VCS VCC VEE
X0 VCC Q__label1xt0 VEE rppd l=1.12u w=1u b=0
X1 VCC Q_N VEE rppd l=1.12u w=1u b=0
XQ1 Q A ce VEE npn13g2 nx=1
Rw0 Q Q__label1xt0 3.1
Cw0 Q VEE 1.5e-15
Cw1 Q__label1xt0 VEE__label0xt2 0.25f
Cw2 q VCC 0.5e-15
Cw3 Q Q_N 0.75e-15
Cw4 Q_N__a_1_2t0 Q__label1xt0
+ 0.25e-15
Cw5 Q A 0.4e-15
Cw6 Q__label1xt0 Q 9e-15
Cw7 Q_N VCS 2e-16
Cw8 ce A 1e-15
.ends tiny
