apexcml review S2: three-level stack headroom at 3.135 V, 27 C, wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.temp 27

.param vcc = 3.135
.param vsw = 0.36
.param vdeg = 0.36

vcc vcc 0 {vcc}
vbias vccb 0 {vdeg + 1}

* L1 inputs, all high
va a 0 {vcc}
van an 0 {vcc - vsw}
vb b 0 {vcc}
vbn bn 0 {vcc - vsw}
vc c 0 {vcc}
vcn cn 0 {vcc - vsw}

* VCS stand-in: holds a unit replica's degeneration at vdeg, replica Vce near 1 V
xqr vccb vcs er 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrr er 0 0 rppd w=1u l=1.12u b=0
vref ref 0 {vdeg}
evcs vcs 0 ref er 1e4

* the stack as a subcircuit, once on the unit tail and once on an ideal 1 mA
.subckt stack vcc a an b bn c cn ce3
* B to level 2 through followers at 0.3 mA
xfb vcc b b2 0 npn13G2 Nx=1 le=0.9u we=0.07u
ifb b2 0 0.3m
xfbn vcc bn bn2 0 npn13G2 Nx=1 le=0.9u we=0.07u
ifbn bn2 0 0.3m
* C to level 3: follower, then one diode below
xfc vcc c c2 0 npn13G2 Nx=1 le=0.9u we=0.07u
xdc c2 c2 c3 0 npn13G2 Nx=1 le=0.9u we=0.07u
ifc c3 0 0.3m
xfcn vcc cn cn2 0 npn13G2 Nx=1 le=0.9u we=0.07u
xdcn cn2 cn2 cn3 0 npn13G2 Nx=1 le=0.9u we=0.07u
ifcn cn3 0 0.3m
* loads
xry vcc y 0 rppd w=1u l=1.12u b=0
xryn vcc yn 0 rppd w=1u l=1.12u b=0
* switches, returns through cascodes on VCC
xqa yn a ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqan y an ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqb ce1 b2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqbn cb bn2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
xcb y vcc cb 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqc ce2 c3 ce3 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqcn cc cn3 ce3 0 npn13G2 Nx=1 le=0.9u we=0.07u
xcc y vcc cc 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends

xunit vcc a an b bn c cn tc stack
vtail tc tcs 0
xqt tcs vcs et 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrt et 0 0 rppd w=1u l=1.12u b=0

xideal vcc a an b bn c cn ce3 stack
isink ce3 0 1m

.control
set num_threads=1
set rndseed=1
op

let replica_ma = -i(vbias) * 1e3
let tail_ma = i(vtail) * 1e3
let replica_vdeg_v = v(er)
let common_emitter_ideal_v = v(ce3)
let headroom3_mv = (v(ce3) - 0.3 - 0.36) * 1e3
let tail_vce_v = v(tcs) - v(et)
let tail_vbc_v = v(vcs) - v(tcs)
let tail_vdeg_v = v(et)
let tail_loss_pct = (1 - tail_ma / replica_ma) * 100
echo "common_emitter_ideal_v = $&common_emitter_ideal_v"
echo "headroom3_mv = $&headroom3_mv"
echo "tail_vce_v = $&tail_vce_v"
echo "tail_vbc_v = $&tail_vbc_v"
echo "tail_vdeg_v = $&tail_vdeg_v"
echo "replica_vdeg_v = $&replica_vdeg_v"
echo "replica_ma = $&replica_ma"
echo "tail_ma = $&tail_ma"
echo "tail_loss_pct = $&tail_loss_pct"
.endc
.end
