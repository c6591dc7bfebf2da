* stand-in for cml_dff: two tails of 1 mA, the slave's 0.75 mA more while CLK and D are both
* high, and 0.5 mA of followers, all drawn from VCC
.subckt cml_dff D D_N CLK CLK_N Q Q_N VCS VBB VCC VEE
Bdbit dbit VEE V = 0.5 + 0.5 * tanh(V(D, D_N) / 0.01)
Bcbit cbit VEE V = 0.5 + 0.5 * tanh(V(CLK, CLK_N) / 0.01)

* tails and followers
Btail_m tail_m VEE V = 1m
Btail_s tail_s VEE V = 1m + 0.75m * V(dbit) * V(cbit)
XQ9 VCC tail_m mte VEE standin_tail
XQ16 VCC tail_s ste VEE standin_tail
Ifollowers VCC VEE 0.5m

* outputs and bias pins carry no current
Rq VCC Q 1k
Rq_n VCC Q_N 1k
Rvcs VCS VEE 1meg
Rvbb VBB VEE 1meg
.ends

* A tail whose collector current is its base port's voltage in amperes. The emitter is pulled by
* that current and the gain is 1e9, so the base current is negligible.
.subckt standin_tail c b e bn
Vbase qb bn 0.774
Qnpn13G2 c qb e standin_npn
Bsink e bn I = V(b, bn)
.model standin_npn npn(is=1e-16 bf=1e9)
.ends
