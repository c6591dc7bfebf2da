apexcml review S4: VBB from a resistive replica under the base current of 16 ECL clients
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.temp 125

.param vcc = 3.135
.param vsw = 0.36
.param vdeg = 0.36
.param vbb_drop = 0.235
.param ireplica = 0.25m

vcc vcc 0 {vcc}
vbias vccb 0 {vdeg + 1}

* L1 input levels
vlow low 0 {vcc - vsw}
vhigh high 0 {vcc}

* VCS stand-in: holds a unit replica's degeneration at vdeg, replica Vce near 1 V
xqr vccb vcs er 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrr er 0 0 rppd w=1u l=1.12u b=0
vref ref 0 {vdeg}
evcs vcs 0 ref er 1e4

* ecl_nor4 stand-in: four inputs against a reference of Nx = 4, fill of four units
.subckt nor4 vcc vbb vcs in
vsense vbb refbase 0
xry vcc y 0 rppd w=1u l=1.12u b=0
xryn vcc yn 0 rppd w=1u l=1.12u b=0
vinputs y yi 0
xq1 yi in ce 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq2 yi in ce 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq3 yi in ce 0 npn13G2 Nx=1 le=0.9u we=0.07u
xq4 yi in ce 0 npn13G2 Nx=1 le=0.9u we=0.07u
vreference yn yr 0
xqref yr refbase ce 0 npn13G2 Nx=4 le=0.9u we=0.07u
xf1 ce f1 0 rppd w=1u l=1.12u b=0
xf2 f1 f2 0 rppd w=1u l=1.12u b=0
xf3 f2 f3 0 rppd w=1u l=1.12u b=0
xf4 f3 tc 0 rppd w=1u l=1.12u b=0
xqt tc vcs et 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrt et 0 0 rppd w=1u l=1.12u b=0
.ends

* sixteen clients on one VBB
.subckt sixteen vcc vbb vcs in
x1 vcc vbb vcs in nor4
x2 vcc vbb vcs in nor4
x3 vcc vbb vcs in nor4
x4 vcc vbb vcs in nor4
x5 vcc vbb vcs in nor4
x6 vcc vbb vcs in nor4
x7 vcc vbb vcs in nor4
x8 vcc vbb vcs in nor4
x9 vcc vbb vcs in nor4
x10 vcc vbb vcs in nor4
x11 vcc vbb vcs in nor4
x12 vcc vbb vcs in nor4
x13 vcc vbb vcs in nor4
x14 vcc vbb vcs in nor4
x15 vcc vbb vcs in nor4
x16 vcc vbb vcs in nor4
.ends

* replica as in the case: ireplica into vbb_drop / ireplica
.subckt replica vcc vbb current=0.25m
rload vcc vbb {vbb_drop / current}
isink vbb 0 {current}
.ends

* unloaded, all inputs low, all inputs high
xrep0 vcc vbb0 replica current={ireplica}
xrep1 vcc vbb1 replica current={ireplica}
xlow vcc vbb1 vcs low sixteen
xrep2 vcc vbb2 replica current={ireplica}
xhigh vcc vbb2 vcs high sixteen

* one client on an ideal VBB at the target
vtarget vbbt vcc {-vbb_drop}
xalone vcc vbbt vcs low nor4

* the same load on a replica of four times the current
xrep3 vcc vbb3 replica current={4 * ireplica}
xlow4 vcc vbb3 vcs low sixteen
xrep4 vcc vbb4 replica current={4 * ireplica}

.control
set num_threads=1
set rndseed=1
op

let target = v(vcc) - 0.235
let unloaded_error_mv = (v(vbb0) - target) * 1e3
let low_error_mv = (v(vbb1) - target) * 1e3
let high_error_mv = (v(vbb2) - target) * 1e3
let base_ua = i(v.xlow.x1.vsense) * 1e6
let load_ua = base_ua * 16
echo "unloaded_error_mv = $&unloaded_error_mv"
echo "inputs_low_error_mv = $&low_error_mv"
echo "inputs_high_error_mv = $&high_error_mv"
echo "reference_base_ua = $&base_ua"
echo "sixteen_base_ua = $&load_ua"

* steering with inputs low, on the loaded replica and on the ideal VBB
let steer_loaded = i(v.xlow.x1.vreference) / (i(v.xlow.x1.vreference) + i(v.xlow.x1.vinputs))
let steer_ideal = i(v.xalone.vreference) / (i(v.xalone.vreference) + i(v.xalone.vinputs))
let low_below_vbb_mv = (v(vbb1) - v(low)) * 1e3
echo "low_below_vbb_mv = $&low_below_vbb_mv"
echo "steer_loaded = $&steer_loaded"
echo "steer_ideal = $&steer_ideal"

* four times the replica current
let low4_error_mv = (v(vbb3) - target) * 1e3
let unloaded4_error_mv = (v(vbb4) - target) * 1e3
let steer_loaded4 = i(v.xlow4.x1.vreference) / (i(v.xlow4.x1.vreference) + i(v.xlow4.x1.vinputs))
echo "replica4_unloaded_error_mv = $&unloaded4_error_mv"
echo "replica4_inputs_low_error_mv = $&low4_error_mv"
echo "replica4_steer_loaded = $&steer_loaded4"
.endc
.end
