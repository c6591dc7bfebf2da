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
XA11 Y1 Y1N Y1 Y1N A11 A11N VCSP VCC 0 and2_fill2
XA10 Y1 Y1N Y1N Y1 A10 A10N VCSP VCC 0 and2_fill2
XA01 Y1N Y1 Y1 Y1N A01 A01N VCSP VCC 0 and2_fill2
XA00 Y1N Y1 Y1N Y1 A00 A00N VCSP VCC 0 and2_fill2
XA3 Y1 Y1N Y1 Y1N A3Y A3YN VCSP VCC 0 and2_fill3
XF3 Y1 Y1N F3Y F3YN VCSP VCC 0 buf_tail3

.control
set num_threads = 1
op
let vdeg = v(xbuf2.te)
let swing2 = abs(v(y2)-v(y2n))
let swing3 = abs(v(y3)-v(y3n))
let tvce_buf = v(xbuf2.tc)-v(xbuf2.te)
let tvce_and11 = v(xa11.tc)-v(xa11.te)
let tvce_and10 = v(xa10.tc)-v(xa10.te)
let tvce_and01 = v(xa01.tc)-v(xa01.te)
let tvce_and00 = v(xa00.tc)-v(xa00.te)
let swing_and = abs(v(a11)-v(a00))
let tvce_and3 = v(xa3.tc)-v(xa3.te)
let tvce_f3 = v(xf3.tc)-v(xf3.te)
let swing_f3 = abs(v(f3y)-v(f3yn))
let vce_q1 = v(xb.fcol)-v(vcs)
let vce_q2 = v(xb.sink)
let vce_casc = v(a01)-v(xa01.cc)
let vce_l2off = v(xa11.ce1)-v(xa11.ce2)
let vce_l2offb = v(xa00.ce1)-v(xa00.ce2)
let vce_bufoff = v(vcc)-v(xbuf2.ce)
print vdeg swing2 swing3 tvce_buf tvce_and11 tvce_and10 tvce_and01 tvce_and00 swing_and tvce_and3 tvce_f3 swing_f3 v(vcs) vce_q1 vce_q2 vce_casc vce_l2off vce_l2offb vce_bufoff > out.txt
.endc
.end
DECK
