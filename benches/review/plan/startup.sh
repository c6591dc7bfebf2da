#!/bin/sh
# usage: make_deck.sh typ|wcs TEMP VCC RISE
corner=$1; temp=$2; vcc=$3; rise=$4
t0=$(python3 -c "import sys;print(float(sys.argv[1].rstrip('nu'))*(1e-9 if sys.argv[1].endswith('n') else 1e-6)+200e-9)" $rise)
tend=$(python3 -c "print($t0+200e-9)")
tpre=$(python3 -c "print($t0-1e-9)")
twin=$(python3 -c "print($t0+100e-9)")
tlate=$(python3 -c "print($t0+99e-9)")
cat <<DECK
* bias_vcs power-up, load step and DC sweep with 16 cml_buf clients, $corner $temp $vcc $rise
.lib cornerHBT.lib hbt_$corner
.lib cornerRES.lib res_$corner
.lib cornerCAP.lib cap_$corner
.include ../cells/bias_vcs.cdl
.include ../cells/cml_buf.cdl
.temp $temp

VCC VCC 0 pwl(0 0 $rise $vcc)
XB VCS VBB VCC 0 bias_vcs
RVBB VBB 0 1meg
* load step on VCS after settling
ISTEP VCS 0 pulse(0 50u $t0 20p 20p 100n 1)
ELO INL 0 VOL='v(vcc)-0.36*v(vcc)/$vcc'
DECK
i=1
while [ $i -le 16 ]; do
  echo "XC$i VCC INL c$i c${i}n VCS VBB VCC 0 cml_buf"
  i=$((i+1))
done
cat <<DECK

.control
set num_threads = 1
tran 5p $tend
let vce_q1 = v(xb.fcol)-v(vcs)
let vce_q2 = v(xb.sink)
let vce_q4 = v(xb.drive)-v(xb.sink)
let vce_tail = v(xc1.tc)-v(xc1.te)
let vce_off = v(c1)-v(xc1.ce)
let vce_on = v(c1n)-v(xc1.ce)
meas tran q1max max vce_q1
meas tran q2max max vce_q2
meas tran q4max max vce_q4
meas tran tailmax max vce_tail
meas tran offmax max vce_off
meas tran onmax max vce_on
meas tran vcs_end find v(vcs) at=$tpre
meas tran vcs_stepmin min v(vcs) from=$t0 to=$twin
meas tran vcs_stepmax max v(vcs) from=$t0 to=$twin
meas tran vcs_after find v(vcs) at=$tlate
print q1max q2max q4max tailmax offmax onmax vcs_end vcs_stepmin vcs_stepmax vcs_after > out.txt
wrdata vcs.txt v(vcs)
dc VCC 0 $vcc 0.005
let vcsup = v(vcs)
wrdata sweep.txt v(vcs)
.endc
.end
DECK
