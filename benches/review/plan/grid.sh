#!/bin/sh
# usage: make_deck.sh typ|wcs TEMP VCC
corner=$1; temp=$2; vcc=$3
cat <<DECK
* apexcml plan review grid point $corner $temp $vcc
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
XA11 Y1 Y1N Y1 Y1N A11 A11N VCSP VCC 0 and2_fill2
XA10 Y1 Y1N Y1N Y1 A10 A10N VCSP VCC 0 and2_fill2
XA01 Y1N Y1 Y1 Y1N A01 A01N VCSP VCC 0 and2_fill2
XA00 Y1N Y1 Y1N Y1 A00 A00N VCSP VCC 0 and2_fill2
XA3 Y1 Y1N Y1 Y1N A3Y A3YN VCSP VCC 0 and2_fill3
XF3 Y1 Y1N F3Y F3YN VCSP VCC 0 buf_tail3

.control
set num_threads = 1
op
let vdeg = v(xg.xbuf2.te)
let swing2 = abs(v(y2)-v(y2n))
let swing3 = abs(v(y3)-v(y3n))
let tvce_buf = v(xg.xbuf2.tc)-v(xg.xbuf2.te)
let tvce_and11 = v(xa11.tc)-v(xa11.te)
let tvce_and10 = v(xa10.tc)-v(xa10.te)
let tvce_and01 = v(xa01.tc)-v(xa01.te)
let tvce_and00 = v(xa00.tc)-v(xa00.te)
let swing_and = abs(v(a11)-v(a00))
let tvce_and3 = v(xa3.tc)-v(xa3.te)
let tvce_f3 = v(xf3.tc)-v(xf3.te)
let swing_f3 = abs(v(f3y)-v(f3yn))
let vce_q1 = v(xg.xb.fcol)-v(vcs)
let vce_q2 = v(xg.xb.sink)
let vce_casc = v(a01)-v(xa01.cc)
let vce_l2off = v(xa11.ce1)-v(xa11.ce2)
let vce_l2offb = v(xa00.ce1)-v(xa00.ce2)
let vce_bufoff = v(vcc)-v(xg.xbuf2.ce)
print vdeg swing2 swing3 tvce_buf tvce_and11 tvce_and10 tvce_and01 tvce_and00 swing_and tvce_and3 tvce_f3 swing_f3 v(vcs) vce_q1 vce_q2 vce_casc vce_l2off vce_l2offb vce_bufoff > out.txt
.endc
.end
DECK
