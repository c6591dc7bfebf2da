#!/bin/sh
# usage: make_deck.sh typ|wcs TEMP VCC NODESET
corner=$1; temp=$2; vcc=$3; ns=$4
cat <<DECK
* bias_vcs operating point from a forced start, $corner $temp $vcc, nodeset $ns
.lib cornerHBT.lib hbt_$corner
.lib cornerRES.lib res_$corner
.lib cornerCAP.lib cap_$corner
.include ../../cells/bias_vcs.cdl
.include ../../cells/cml_buf.cdl
.temp $temp

VCC VCC 0 $vcc
XB VCS VBB VCC 0 bias_vcs
RVBB VBB 0 1meg
VLO INL 0 {$vcc-0.36}
DECK
i=1
while [ $i -le 16 ]; do
  echo "XC$i VCC INL c$i c${i}n VCS VBB VCC 0 cml_buf"
  i=$((i+1))
done
case $ns in
  low) echo ".nodeset v(vcs)=0 v(xb.sense)=0 v(xb.drive)=0 v(xb.sink)=0" ;;
  high) echo ".nodeset v(vcs)=2.4 v(xb.sense)=1.8 v(xb.drive)=$vcc v(xb.sink)=0.05" ;;
  sat) echo ".nodeset v(vcs)=1.0 v(xb.sense)=0.95 v(xb.drive)=0.9 v(xb.sink)=0.05 v(xb.fcol)=1.0" ;;
esac
cat <<DECK

.control
set num_threads = 1
op
print v(vcs) v(xb.sense) v(xb.drive) v(xb.sink) v(xb.fcol) > out.txt
dc VCC $vcc 0 -0.005
wrdata down.txt v(vcs)
dc VCC 0 $vcc 0.005
wrdata up.txt v(vcs)
.endc
.end
DECK
