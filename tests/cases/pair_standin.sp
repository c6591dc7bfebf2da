* stand-in pair: units mA of tail, a tanh share around an input offset, peak share (1 + reach) / 2,
* and loads that drop 0.36 V with the whole tail
.subckt pair vcc a an y yn vcs te units=1
Bshare share 0 V = 0.5 * (1 + {reach} * tanh((v(a) - v(an) - {offset}) / (2 * {vt} * {units})))
Byn yn 0 V = v(vcc) - 0.36 * v(share)
By y 0 V = v(vcc) - 0.36 * (1 - v(share))
Bte te 0 V = 0.36
.ends

.subckt bias_vcs VCS VBB VCC VEE
Vcs VCS VEE 1.25
Rvbb VBB VEE 1meg
.ends
