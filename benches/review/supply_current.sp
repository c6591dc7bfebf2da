apexcml review S3: tail current against supply current of a unit two-level switch
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 27

.param vcc = 3.3
.param vsw = 0.36

vcc vcc 0 {vcc}
vbias vccb 0 {vcc}

* L1 inputs
va a 0 {vcc}
van an 0 {vcc - vsw}
vb b 0 {vcc}
vbn bn 0 {vcc - vsw}

* VCS stand-in on a supply of its own, so the cell supply is read alone
iref vccb x 1m
xqr x vcs er 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrr er 0 0 rppd w=1u l=1.12u b=0
rcol vccb fc 2k
xqf fc x vcs 0 npn13G2 Nx=1 le=0.9u we=0.07u
rpull vcs 0 4k

* level-2 followers, about 0.3 mA each
vfb vcc fb 0
xfb fb b b2 0 npn13G2 Nx=1 le=0.9u we=0.07u
rfb b2 0 8.2k
vfbn vcc fbn 0
xfbn fbn bn bn2 0 npn13G2 Nx=1 le=0.9u we=0.07u
rfbn bn2 0 8.2k

* loads
xry vcc y 0 rppd w=1u l=1.12u b=0
xryn vcc yn 0 rppd w=1u l=1.12u b=0

* A on top, B on level 2, B_N returns to Y through a cascode on VCC
xqa yn a ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqan y an ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqb ce1 b2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqbn cascode bn2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
xqc y vcc cascode 0 npn13G2 Nx=1 le=0.9u we=0.07u

* unit tail
vtail ce2 tc 0
xqt tc vcs et 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrt et 0 0 rppd w=1u l=1.12u b=0

.control
set num_threads=1
set rndseed=1
let high = 3.3
let low = 3.3 - 0.36
let supply_max = 0
let tail_max = 0
foreach state 00 01 10 11
  if $state = 00
    alter va dc = $&low
    alter van dc = $&high
    alter vb dc = $&low
    alter vbn dc = $&high
  end
  if $state = 01
    alter va dc = $&low
    alter van dc = $&high
    alter vb dc = $&high
    alter vbn dc = $&low
  end
  if $state = 10
    alter va dc = $&high
    alter van dc = $&low
    alter vb dc = $&low
    alter vbn dc = $&high
  end
  if $state = 11
    alter va dc = $&high
    alter van dc = $&low
    alter vb dc = $&high
    alter vbn dc = $&low
  end
  op
  let tail_ma = i(vtail) * 1e3
  let followers_ma = (i(vfb) + i(vfbn)) * 1e3
  let supply_ma = -i(vcc) * 1e3
  let swing_mv = abs(v(y) - v(yn)) * 1e3
  echo "state_{$state}_tail_ma = $&tail_ma"
  echo "state_{$state}_followers_ma = $&followers_ma"
  echo "state_{$state}_supply_ma = $&supply_ma"
  echo "state_{$state}_swing_mv = $&swing_mv"
  if supply_ma > supply_max
    let supply_max = supply_ma
    let tail_max = tail_ma
  end
  destroy all
end

let supply_over_tail = supply_max / tail_max
let group_droop_5_mv = 5 * supply_over_tail
let row_droop_33_mv = 33 * supply_over_tail
echo "worst_supply_ma = $&supply_max"
echo "supply_over_tail = $&supply_over_tail"
echo "group_droop_5_mv = $&group_droop_5_mv"
echo "row_droop_33_mv = $&row_droop_33_mv"
.endc
.end
