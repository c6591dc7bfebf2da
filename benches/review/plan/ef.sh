#!/bin/sh
# usage: make_deck.sh typ|wcs TEMP VCC
corner=$1; temp=$2; vcc=$3
cat <<DECK
* apexcml plan review grid point, repeater probe $corner $temp $vcc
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
XEF Y1 Y1N EY EYN VCSP VCC 0 buf_ef_probe
XEF2 Y1 Y1N EY2 EY2N VCSP VCC 0 buf_ef_fill15

.control
set num_threads = 1
op
let vdeg = v(xg.xbuf2.te)
let tvce_ef = v(xef.tc)-v(xef.te)
let swing_ef = abs(v(ey)-v(eyn))
let tvce_ef15 = v(xef2.tc)-v(xef2.te)
let swing_ef15 = abs(v(ey2)-v(ey2n))
let itail_ma = 1000*v(xef.te)/v(xg.xbuf2.te)
let vce_casc_on = v(ey)-v(xef.c2)
let vce_casc_off = v(eyn)-v(xef.c1)
print vdeg tvce_ef swing_ef tvce_ef15 swing_ef15 itail_ma vce_casc_on vce_casc_off > out.txt
.endc
.end
DECK
