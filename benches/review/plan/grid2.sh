#!/bin/sh
# usage: grid2.sh typ|wcs TEMP VCC [ECL_PROBE]
corner=$1; temp=$2; vcc=$3; ecl=${4:-ecl_nor4_probe}
cat <<DECK
* apexcml plan review grid point, ECL and fill variants, $ecl $corner $temp $vcc
.lib cornerHBT.lib hbt_$corner
.lib cornerRES.lib res_$corner
.lib cornerCAP.lib cap_$corner
.include ../cells/bias_vcs.cdl
.include ../cells/cml_buf.cdl
.include ../cells/probes.sp
.include ../cells/group.sp
.temp $temp
.options gmin=1e-15

VCC VCC 0 $vcc
VLO INL 0 {$vcc-0.36}

* bias group, sixteen cml_buf on VCS
XG VCS VCC INL Y1 Y1N Y2 Y2N Y3 Y3N bias_group

* probes on a buffered copy of VCS, so they do not load the group
EVCS VCSP 0 VCS 0 1
VBBI VBBR VCC -0.235
XE0 LO LO LO LO E0 E0N VBBR VCSP VCC 0 $ecl
XE1 VCC LO LO LO E1 E1N VBBR VCSP VCC 0 $ecl
VLO2 LO 0 {$vcc-0.36}
XH11 Y1 Y1N Y1 Y1N H11 H11N VCSP VCC 0 and2_fill15
XH00 Y1N Y1 Y1N Y1 H00 H00N VCSP VCC 0 and2_fill15

.control
set num_threads = 1
op
let vdeg = v(xg.xbuf2.te)
let tvce_ecl_lo = v(xe0.tc)-v(xe0.te)
let tvce_ecl_hi = v(xe1.tc)-v(xe1.te)
let steer_lo = (v(vcc)-v(e0n))/((v(vcc)-v(e0n))+(v(vcc)-v(e0)))
let steer_hi = (v(vcc)-v(e1))/((v(vcc)-v(e1))+(v(vcc)-v(e1n)))
let tvce_and15 = v(xh11.tc)-v(xh11.te)
let tvce_and15b = v(xh00.tc)-v(xh00.te)
let swing_and15 = abs(v(h11)-v(h00))
print vdeg tvce_ecl_lo tvce_ecl_hi steer_lo steer_hi tvce_and15 tvce_and15b swing_and15 > out.txt
.endc
.end
DECK
