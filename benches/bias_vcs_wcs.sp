bias_vcs design bench, wcs models
* Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2.

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../cells/bias_vcs/bias_vcs.cdl

* client cell with two unit tails
.subckt load_cell vcs vcc
XQ c vcs e 0 npn13G2 Nx=2 le=0.9u we=0.07u
XRE e 0 0 rppd w=2u l=1.12u b=0
XRC vcc c 0 rppd w=2u l=6.72u b=0
.ends

* supplies
Vsupply vcc 0 dc 3.135 pwl(0 0 1n 0 2n 3.135)
Vbias vcc vcc_bias 0
Vbias_idle vcc vcc_idle 0
Rvbb vbb 0 1meg

* unit tail and 16 client cells
XBIAS vcs vbb vcc_bias 0 bias_vcs
XTAIL tc vcs te 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRDEG te 0 0 rppd w=1u l=1.12u b=0
Vtail tl tc 0
XRL1 vcc l1 0 rppd w=1u l=1.12u b=0
XRL2 l1 l2 0 rppd w=1u l=1.12u b=0
XRL3 l2 l3 0 rppd w=1u l=1.12u b=0
XRL4 l3 l4 0 rppd w=1u l=1.12u b=0
XRL5 l4 l5 0 rppd w=1u l=1.12u b=0
XRL6 l5 tl 0 rppd w=1u l=1.12u b=0
XCELL1 vcs vcc load_cell
XCELL2 vcs vcc load_cell
XCELL3 vcs vcc load_cell
XCELL4 vcs vcc load_cell
XCELL5 vcs vcc load_cell
XCELL6 vcs vcc load_cell
XCELL7 vcs vcc load_cell
XCELL8 vcs vcc load_cell
XCELL9 vcs vcc load_cell
XCELL10 vcs vcc load_cell
XCELL11 vcs vcc load_cell
XCELL12 vcs vcc load_cell
XCELL13 vcs vcc load_cell
XCELL14 vcs vcc load_cell
XCELL15 vcs vcc load_cell
XCELL16 vcs vcc load_cell
Iprobe vcs 0 dc 0 ac 1 pulse(0 0 1n 20p 20p 1 2)

* idle copy with the unit tail only
XBIAS_IDLE vcs_idle vbb vcc_idle 0 bias_vcs
XTAIL_IDLE tc_idle vcs_idle te_idle 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRDEG_IDLE te_idle 0 0 rppd w=1u l=1.12u b=0
XRL1_IDLE vcc l1_idle 0 rppd w=1u l=1.12u b=0
XRL2_IDLE l1_idle l2_idle 0 rppd w=1u l=1.12u b=0
XRL3_IDLE l2_idle l3_idle 0 rppd w=1u l=1.12u b=0
XRL4_IDLE l3_idle l4_idle 0 rppd w=1u l=1.12u b=0
XRL5_IDLE l4_idle l5_idle 0 rppd w=1u l=1.12u b=0
XRL6_IDLE l5_idle tc_idle 0 rppd w=1u l=1.12u b=0

.control
set num_threads = 1
set corner = wcs
set tnames = ( m40 27 125 )
set tvals = ( -40 27 125 )
set vnames = ( vcc3v135 vcc3v300 vcc3v465 )
set vvals = ( 3.135 3.3 3.465 )
set qnames = ( q1 q2 q3 q4 )

* DC over temperature and supply
let corner_vce_max = 0
let corner_rev_max = -10
let corner_vdeg_min = 1e3
let corner_vdeg_max = 0
foreach i 1 2 3
  foreach j 1 2 3
    set tn = $tnames[$i]
    set tv = $tvals[$i]
    set vn = $vnames[$j]
    set vv = $vvals[$j]
    set pt = {$corner}_{$tn}c_{$vn}
    option temp = $tv
    alter vsupply dc = $vv
    op

    let vdeg_mv = v(te) * 1000
    let unit_ma = i(vtail) * 1000
    let vcs_v = v(vcs)
    let shift_mv = (v(vcs_idle) - v(vcs)) * 1000
    let icc_ma = i(vbias) * 1000
    let icc_idle_ma = i(vbias_idle) * 1000
    echo "{$pt}.vdeg_mv = $&vdeg_mv"
    echo "{$pt}.unit_ma = $&unit_ma"
    echo "{$pt}.vcs_v = $&vcs_v"
    echo "{$pt}.vcs_shift_mv = $&shift_mv"
    echo "{$pt}.icc_ma = $&icc_ma"
    echo "{$pt}.icc_idle_ma = $&icc_idle_ma"

    * each device, worst of the loaded and idle copies
    let vce = unitvec(4)
    let rev = unitvec(4)
    let vce[0] = max(v(xbias.fcol) - v(vcs), v(xbias_idle.fcol) - v(vcs_idle))
    let vce[1] = max(v(xbias.sink), v(xbias_idle.sink))
    let vce[2] = max(v(xbias.sense) - v(xbias.delta), v(xbias_idle.sense) - v(xbias_idle.delta))
    let vce[3] = max(v(xbias.drive) - v(xbias.sink), v(xbias_idle.drive) - v(xbias_idle.sink))
    let rev[0] = max(v(vcs) - v(xbias.drive), v(vcs_idle) - v(xbias_idle.drive))
    let rev[1] = max(-v(xbias.sense), -v(xbias_idle.sense))
    let rev[2] = max(v(xbias.delta) - v(xbias.sense), v(xbias_idle.delta) - v(xbias_idle.sense))
    let rev[3] = max(v(xbias.sink) - v(xbias.drive), v(xbias_idle.sink) - v(xbias_idle.drive))
    foreach k 1 2 3 4
      set qn = $qnames[$k]
      let idx = $k - 1
      let x = vce[idx]
      let y = rev[idx]
      echo "{$pt}.vce_{$qn}_v = $&x"
      echo "{$pt}.vbe_rev_{$qn}_v = $&y"
    end
    let vce_max = vecmax(vce)
    let rev_max = vecmax(rev)
    echo "{$pt}.vce_max_v = $&vce_max"
    echo "{$pt}.vbe_rev_max_v = $&rev_max"

    let corner_vce_max = max(corner_vce_max, vce_max)
    let corner_rev_max = max(corner_rev_max, rev_max)
    let corner_vdeg_min = min(corner_vdeg_min, vdeg_mv)
    let corner_vdeg_max = max(corner_vdeg_max, vdeg_mv)
  end
end
echo "{$corner}.vce_max_v = $&corner_vce_max"
echo "{$corner}.vbe_rev_max_v = $&corner_rev_max"
echo "{$corner}.vdeg_min_mv = $&corner_vdeg_min"
echo "{$corner}.vdeg_max_mv = $&corner_vdeg_max"

* binding corner
set bc = ss
set bt = 125
set bv = 3.135
option temp = $bt
alter vsupply dc = $bv
op
let vdeg_mv = v(te) * 1000
let unit_ma = i(vtail) * 1000
echo "{$bc}.vdeg_mv = $&vdeg_mv"
echo "{$bc}.unit_ma = $&unit_ma"

* output impedance
ac dec 20 1meg 100g
let zout = mag(v(vcs))
meas ac zout_dc_ohm find zout at=1meg
meas ac zout_peak_ohm max zout
meas ac zout_10g_ohm find zout at=10g
echo "{$bc}.zout_dc_ohm = $&zout_dc_ohm"
echo "{$bc}.zout_peak_ohm = $&zout_peak_ohm"
echo "{$bc}.zout_10g_ohm = $&zout_10g_ohm"

* 100 uA load step
alter @iprobe[pulse] = [ 0 100u 1n 20p 20p 1 2 ]
alter @vsupply[pwl] = [ 0 $bv 1 $bv ]
tran 2p 6n
let dv = v(vcs) - v(vcs)[0]
meas tran dv_min min dv from=1n to=6n
meas tran dv_end find dv at=6n
let step_dip_mv = dv_min * 1000
let step_final_mv = dv_end * 1000
let err = abs(dv - dv_end)
meas tran t_step when err=0.5m cross=last
let step_settle_ns = (t_step - 1n) * 1e9
echo "{$bc}.step_dip_mv = $&step_dip_mv"
echo "{$bc}.step_final_mv = $&step_final_mv"
echo "{$bc}.step_settle_ns = $&step_settle_ns"
alter @iprobe[pulse] = [ 0 0 1n 20p 20p 1 2 ]

* start-up from 0 V
* The 1 ns ramp to 3.465 V at -40 C is a stress case, far faster than any on-chip supply.
set rnames = ( fast slow cold_high edge_cold_high )
set rtemps = ( $bt $bt -40 -40 )
set rvdd = ( $bv $bv 3.465 3.465 )
set rends = ( 11e-9 1.001e-6 11e-9 2e-9 )
set rsteps = ( 5p 200p 5p 5p )
set rstops = ( 150n 2u 150n 150n )
foreach r 1 2 3 4
  set rn = startup_$rnames[$r]
  set rt = $rtemps[$r]
  set rv = $rvdd[$r]
  set re = $rends[$r]
  option temp = $rt
  alter @vsupply[pwl] = [ 0 0 1n 0 $re $rv ]
  tran $rsteps[$r] $rstops[$r]
  let vcs_end = v(vcs)[length(v(vcs)) - 1]
  let err = abs(v(vcs) - vcs_end)
  meas tran t_settle when err=2m cross=last
  let settle_ns = (t_settle - 1n) * 1e9
  let vdeg_end = v(te)[length(v(te)) - 1] * 1000
  let vce = unitvec(4)
  let rev = unitvec(4)
  let vce[0] = max(vecmax(v(xbias.fcol) - v(vcs)), vecmax(v(xbias_idle.fcol) - v(vcs_idle)))
  let vce[1] = max(vecmax(v(xbias.sink)), vecmax(v(xbias_idle.sink)))
  let vce[2] = max(vecmax(v(xbias.sense) - v(xbias.delta)), vecmax(v(xbias_idle.sense) - v(xbias_idle.delta)))
  let vce[3] = max(vecmax(v(xbias.drive) - v(xbias.sink)), vecmax(v(xbias_idle.drive) - v(xbias_idle.sink)))
  let rev[0] = max(vecmax(v(vcs) - v(xbias.drive)), vecmax(v(vcs_idle) - v(xbias_idle.drive)))
  let rev[1] = max(vecmax(-v(xbias.sense)), vecmax(-v(xbias_idle.sense)))
  let rev[2] = max(vecmax(v(xbias.delta) - v(xbias.sense)), vecmax(v(xbias_idle.delta) - v(xbias_idle.sense)))
  let rev[3] = max(vecmax(v(xbias.sink) - v(xbias.drive)), vecmax(v(xbias_idle.sink) - v(xbias_idle.drive)))
  foreach k 1 2 3 4
    set qn = $qnames[$k]
    let idx = $k - 1
    let x = vce[idx]
    echo "{$rn}.vce_{$qn}_v = $&x"
  end
  let vce_max = vecmax(vce)
  let rev_max = vecmax(rev)
  echo "{$rn}.vdeg_mv = $&vdeg_end"
  echo "{$rn}.settle_from_ramp_start_ns = $&settle_ns"
  echo "{$rn}.vce_max_v = $&vce_max"
  echo "{$rn}.vbe_rev_max_v = $&rev_max"
end
.endc
.end
