dc_bias_vcs: bias_vcs with a unit tail and sixteen client cells on VCS

* A ramp time in ns above zero adds a start-up run under the stress_ names (--at stress_ramp_ns=1).
* Vstress carries it to the control block, which cannot read a parameter.
.param stress_ramp_ns = 0

* op_only = 1 stops after the operating point and its figures, leaving out the AC run, the load
* step and the ramps. The mismatch rows set it, since they read only the unit tail. Vop_only
* carries it as Vstress does.
.param op_only = 0

* client cell with two unit tails
.subckt load_cell vcs vcc
XQ c vcs e 0 npn13G2 Nx=2 le=0.9u we=0.07u
XRE e 0 0 rppd w=2u l=1.12u b=0
XRC vcc c 0 rppd w=2u l=6.72u b=0
.ends

* supplies
Vsupply vcc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vbias vcc vcc_bias 0
Vbias_idle vcc vcc_idle 0
Vstress stress 0 {stress_ramp_ns}
Vop_only op_only 0 {op_only}
Rvbb vbb 0 1meg

* loaded copy: unit tail and 16 client cells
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

* operating point
op
let vdeg_mv = v(te) * 1000
let unit_ma = i(vtail) * 1000
let vcs_v = v(vcs)
let vcs_shift_mv = (v(vcs_idle) - v(vcs)) * 1000
let icc_ma = i(vbias) * 1000
let icc_idle_ma = i(vbias_idle) * 1000
let supply_v = @vsupply[dc]
let stress_end = 1n + v(stress) * 1n
let whole_deck = v(op_only) lt 0.5
set supply = $&supply_v
set stress_end = $&stress_end
echo "vdeg_mv = $&vdeg_mv"
echo "unit_ma = $&unit_ma"
echo "vcs_v = $&vcs_v"
echo "vcs_shift_mv = $&vcs_shift_mv"
echo "icc_ma = $&icc_ma"
echo "icc_idle_ma = $&icc_idle_ma"

* each device, worse of the loaded and idle copies
let vce_q1_v = max(v(xbias.fcol) - v(vcs), v(xbias_idle.fcol) - v(vcs_idle))
let vce_q2_v = max(v(xbias.sink), v(xbias_idle.sink))
let vce_q3_v = max(v(xbias.sense) - v(xbias.delta), v(xbias_idle.sense) - v(xbias_idle.delta))
let vce_q4_v = max(v(xbias.drive) - v(xbias.sink), v(xbias_idle.drive) - v(xbias_idle.sink))
let vbe_rev_q1_v = max(v(vcs) - v(xbias.drive), v(vcs_idle) - v(xbias_idle.drive))
let vbe_rev_q2_v = max(-v(xbias.sense), -v(xbias_idle.sense))
let vbe_rev_q3_v = max(v(xbias.delta) - v(xbias.sense), v(xbias_idle.delta) - v(xbias_idle.sense))
let vbe_rev_q4_v = max(v(xbias.sink) - v(xbias.drive), v(xbias_idle.sink) - v(xbias_idle.drive))
let vce_max_v = max(max(vce_q1_v, vce_q2_v), max(vce_q3_v, vce_q4_v))
let vbe_rev_max_v = max(max(vbe_rev_q1_v, vbe_rev_q2_v), max(vbe_rev_q3_v, vbe_rev_q4_v))
echo "vce_q1_v = $&vce_q1_v"
echo "vce_q2_v = $&vce_q2_v"
echo "vce_q3_v = $&vce_q3_v"
echo "vce_q4_v = $&vce_q4_v"
echo "vce_max_v = $&vce_max_v"
echo "vbe_rev_q1_v = $&vbe_rev_q1_v"
echo "vbe_rev_q2_v = $&vbe_rev_q2_v"
echo "vbe_rev_q3_v = $&vbe_rev_q3_v"
echo "vbe_rev_q4_v = $&vbe_rev_q4_v"
echo "vbe_rev_max_v = $&vbe_rev_max_v"

if whole_deck

* output impedance
ac dec 20 1meg 100g
let zout = mag(v(vcs))
meas ac zout_dc_ohm find zout at=1meg
meas ac zout_peak_ohm max zout
meas ac zout_10g_ohm find zout at=10g

* A failed measure only leaves its vector undefined, so each result is used once to make that an error.
let zout_measured = zout_dc_ohm + zout_peak_ohm + zout_10g_ohm

* 100 uA load step
alter @iprobe[pulse] = [ 0 100u 1n 20p 20p 1 2 ]
tran 2p 6n
let shift_mv = (v(vcs) - v(vcs)[0]) * 1000
meas tran step_dip_mv min shift_mv from=1n to=6n
meas tran step_final_mv find shift_mv at=6n
let step_error_mv = abs(shift_mv - step_final_mv)
meas tran step_settled_s when step_error_mv=0.5 cross=last
let step_measured = step_dip_mv + step_final_mv + step_settled_s
let step_settle_ns = (step_settled_s - 1n) * 1e9
echo "step_settle_ns = $&step_settle_ns"
alter @iprobe[pulse] = [ 0 0 1n 20p 20p 1 2 ]

* start-up from 0 V over a 10 ns and a 1 us supply ramp
set ramp_names = ( startup startup_slow stress )
set ramp_ends = ( 11e-9 1.001e-6 $stress_end )
set ramp_steps = ( 5p 200p 5p )
set ramp_stops = ( 150n 2u 150n )
* Largest steps: against 5 ps and 200 ps throughout, the settling times moved by 12 ps and 38 ps
* and the Vce figures by 10 uV at most (ss, 3.465 V), in a fifth of the time.
set ramp_largest = ( 25p 2n 25p )
set ramps = ( 1 2 )
if $stress_end > 1n
  set ramps = ( 1 2 3 )
end
foreach r $ramps
  set name = $ramp_names[$r]
  set ramp_end = $ramp_ends[$r]
  alter @vsupply[pwl] = [ 0 0 1n 0 $ramp_end $supply ]
  tran $ramp_steps[$r] $ramp_stops[$r] 0 $ramp_largest[$r]
  let vcs_end = v(vcs)[length(v(vcs)) - 1]
  let vcs_error = abs(v(vcs) - vcs_end)
  meas tran {$name}_settled_s when vcs_error=2m cross=last
  let settle_ns = ({$name}_settled_s - 1n) * 1e9
  let end_vdeg_mv = v(te)[length(v(te)) - 1] * 1000
  let q1 = max(vecmax(v(xbias.fcol) - v(vcs)), vecmax(v(xbias_idle.fcol) - v(vcs_idle)))
  let q2 = max(vecmax(v(xbias.sink)), vecmax(v(xbias_idle.sink)))
  let q3 = max(vecmax(v(xbias.sense) - v(xbias.delta)), vecmax(v(xbias_idle.sense) - v(xbias_idle.delta)))
  let q4 = max(vecmax(v(xbias.drive) - v(xbias.sink)), vecmax(v(xbias_idle.drive) - v(xbias_idle.sink)))
  let worst = max(max(q1, q2), max(q3, q4))
  echo "{$name}_vdeg_mv = $&end_vdeg_mv"
  echo "{$name}_settle_ns = $&settle_ns"
  echo "{$name}_vce_q1_v = $&q1"
  echo "{$name}_vce_q2_v = $&q2"
  echo "{$name}_vce_q3_v = $&q3"
  echo "{$name}_vce_q4_v = $&q4"
  echo "{$name}_vce_max_v = $&worst"
end

end
.endc
.end
