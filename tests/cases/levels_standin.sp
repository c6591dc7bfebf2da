* stand-ins for the levels bench: VCS fixed, an ideal 1 mA unit tail, and a stack whose level-3
* common emitter sits h0 to h7 mV above the tail's 0.3 V and its degeneration, by input state

.subckt bias_vcs VCS VBB VCC VEE
Vcs VCS VEE 1.25
Rvbb VBB VEE 1meg
.ends

.subckt unit_tail c b e width=1u
Itail c e 1m
Rdeg e 0 {360 * 1u / width}
Rbase b 0 1meg
.ends

.subckt stack3 vcc a an b bn c cn ce3
Bstate state 0 V = (v(a) > v(an) ? 4 : 0) + (v(b) > v(bn) ? 2 : 0) + (v(c) > v(cn) ? 1 : 0)
Bce3 ce3 0 V = v(vcc) - min(v(a), v(an)) + 0.3 + 0.001 * (v(state) < 0.5 ? {h0} : v(state) < 1.5 ? {h1} :
+ v(state) < 2.5 ? {h2} : v(state) < 3.5 ? {h3} : v(state) < 4.5 ? {h4} : v(state) < 5.5 ? {h5} :
+ v(state) < 6.5 ? {h6} : {h7})
Bb2 b2 0 V = v(b) - 0.85
Bbn2 bn2 0 V = v(bn) - 0.85
Bc2 c2 0 V = v(c) - 0.85
Bcn2 cn2 0 V = v(cn) - 0.85
.ends
