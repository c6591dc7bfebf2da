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
.temp $temp
.options gmin=1e-15

VCC VCC 0 $vcc
VLO INL 0 {$vcc-0.36}

* bias group, sixteen cml_buf on VCS
XB VCS VBB VCC 0 bias_vcs
RVBB VBB 0 1meg
XBUF1 VCC INL Y1 Y1N VCS VBB VCC 0 cml_buf
XBUF2 Y1 Y1N Y2 Y2N VCS VBB VCC 0 cml_buf
XBUF3 Y2N Y2 Y3 Y3N VCS VBB VCC 0 cml_buf
XC4 VCC INL c4 c4n VCS VBB VCC 0 cml_buf
XC5 VCC INL c5 c5n VCS VBB VCC 0 cml_buf
XC6 VCC INL c6 c6n VCS VBB VCC 0 cml_buf
XC7 VCC INL c7 c7n VCS VBB VCC 0 cml_buf
XC8 VCC INL c8 c8n VCS VBB VCC 0 cml_buf
XC9 VCC INL c9 c9n VCS VBB VCC 0 cml_buf
XC10 VCC INL c10 c10n VCS VBB VCC 0 cml_buf
XC11 VCC INL c11 c11n VCS VBB VCC 0 cml_buf
XC12 VCC INL c12 c12n VCS VBB VCC 0 cml_buf
XC13 VCC INL c13 c13n VCS VBB VCC 0 cml_buf
XC14 VCC INL c14 c14n VCS VBB VCC 0 cml_buf
XC15 VCC INL c15 c15n VCS VBB VCC 0 cml_buf
XC16 VCC INL c16 c16n VCS VBB VCC 0 cml_buf

* probes on a buffered copy of VCS, so they do not load the group
EVCS VCSP 0 VCS 0 1
XEF Y1 Y1N EY EYN VCSP VCC 0 buf_ef_probe
XEF2 Y1 Y1N EY2 EY2N VCSP VCC 0 buf_ef_fill15

.control
set num_threads = 1
op
let vdeg = v(xbuf2.te)
let tvce_ef = v(xef.tc)-v(xef.te)
let swing_ef = abs(v(ey)-v(eyn))
let tvce_ef15 = v(xef2.tc)-v(xef2.te)
let swing_ef15 = abs(v(ey2)-v(ey2n))
let itail_ma = 1000*v(xef.te)/v(xbuf2.te)
let vce_casc_on = v(ey)-v(xef.c2)
let vce_casc_off = v(eyn)-v(xef.c1)
print vdeg tvce_ef swing_ef tvce_ef15 swing_ef15 itail_ma vce_casc_on vce_casc_off > out.txt
.endc
.end
DECK
