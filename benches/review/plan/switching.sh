#!/bin/sh
# usage: make_deck.sh typ|wcs TEMP VCC
corner=$1; temp=$2; vcc=$3
cat <<DECK
* full-switching differential of the cml_buf pair, $corner $temp $vcc
.lib cornerHBT.lib hbt_$corner
.lib cornerRES.lib res_$corner
.lib cornerCAP.lib cap_$corner
.include ../cells/bias_vcs.cdl
.include ../cells/cml_buf.cdl
.temp $temp

VCC VCC 0 $vcc
XB VCS VBB VCC 0 bias_vcs
RVBB VBB 0 1meg
XREF VCC INL R1 R1N VCS VBB VCC 0 cml_buf
VLO INL 0 {$vcc-0.36}

* input pair around the output common mode of a driving cml_buf
VD D 0 0
EP A 0 VOL='(v(r1)+v(r1n))/2 + v(d)/2'
EN A_N 0 VOL='(v(r1)+v(r1n))/2 - v(d)/2'
XDUT A A_N Y Y_N VCS VBB VCC 0 cml_buf

.control
set num_threads = 1
dc VD -0.3 0.3 0.0005
let iy = v(vcc)-v(y)
let iyn = v(vcc)-v(y_n)
let frac = iyn/(iy+iyn)
meas dc vhi when frac=0.98
meas dc vlo when frac=0.02
print vhi vlo > out_dc.txt
op
let swing = abs(v(r1)-v(r1n))
print swing > out.txt
.endc
.end
DECK
