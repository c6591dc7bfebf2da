#!/bin/sh
# usage: make_deck.sh typ|wcs TEMP VCC NCLIENTS
corner=$1; temp=$2; vcc=$3; n=$4
cat <<DECK
* bias_vcs loop gain, opened at the Q2 base, $corner $temp $vcc, $n clients
.lib cornerHBT.lib hbt_$corner
.lib cornerRES.lib res_$corner
.lib cornerCAP.lib cap_$corner
.include bias_vcs_open.cdl
.include ../cells/cml_buf.cdl
.temp $temp

VCC VCC 0 $vcc
XB VCS VBB VCC 0 sense sb bias_vcs_open
RVBB VBB 0 1meg
LBRK sense sb 1g
CINJ inj sb 1
VINJ inj 0 dc 0 ac 1
VLO INL 0 {$vcc-0.36}
DECK
i=1
while [ $i -le $n ]; do
  echo "XC$i VCC INL c$i c${i}n VCS VBB VCC 0 cml_buf"
  i=$((i+1))
done
cat <<DECK

.control
set num_threads = 1
ac dec 40 1e5 1e11
let t = -v(sense)/v(sb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
meas ac t0 find tdb at=1e5
let f180 = 0
print fu phu pm t0 > out.txt
wrdata tf.txt tdb tph
.endc
.end
DECK
