demo: three extracted cml_buf in a chain, biased by an extracted bias_vcs, tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../extracted/cml_buf.spice
.include ../extracted/bias_vcs.spice
.temp 27
.options method=gear

* supply ramps in 10 ns, the shortest ramp the plan allows
Vcc VCC 0 pwl(0 0 10n 3.3)
Xbias VCS VBB VCC 0 bias_vcs

* 5 GHz differential clock at level 1 with 20 ps edges, from 13 ns.
* The sources ride on VCC, so the inputs never rise above the supply during the ramp.
Va A VCC pulse(-0.36 0 13n 20p 20p 80p 200p)
Van A_N VCC pulse(0 -0.36 13n 20p 20p 80p 200p)

* stage 2 has a supply of its own, to read its current
Vstage VCC2 VCC 0
X1 A A_N Y1 Y1_N VCS VBB VCC 0 cml_buf
X2 Y1 Y1_N Y2 Y2_N VCS VBB VCC2 0 cml_buf
X3 Y2 Y2_N Y3 Y3_N VCS VBB VCC 0 cml_buf

.control
set num_threads = 1
* 0.5 ps steps: halving them moved the delays by less than 0.5 %
tran 0.5p 16n
let d1 = v(Y1) - v(Y1_N)
let d2 = v(Y2) - v(Y2_N)
let half_period_ps = 100

* bias and currents over the last 2 ns
meas tran vcs_v avg v(VCS) from=14n to=16n
meas tran supply_a avg i(Vcc) from=14n to=16n
meas tran stage_a avg i(Vstage) from=14n to=16n
let supply_ma = -1000 * supply_a
let stage_ma = -1000 * stage_a

* settled differential output of the middle stage, 2 ps before each input edge
let high_sum = 0
let low_sum = 0
foreach n 0 1 2 3 4 5
  let t_high = 14.1n + $n * 200p - 2p
  let t_low = t_high + 100p
  unlet y_high y_low
  meas tran y_high find d2 at=$&t_high
  meas tran y_low find d2 at=$&t_low
  let high_sum = high_sum + y_high
  let low_sum = low_sum + y_low
end
let swing_mv = 1000 * (high_sum - low_sum) / 12

* stage 2 delay, zero crossing of its input to that of its output, six edges each way
let rise_sum = 0
let fall_sum = 0
foreach k 1 2 3 4 5 6
  unlet rise_s fall_s
  meas tran rise_s trig d1 val=0 td=14n rise=$k targ d2 val=0 td=14n rise=$k
  meas tran fall_s trig d1 val=0 td=14n fall=$k targ d2 val=0 td=14n fall=$k
  let rise_sum = rise_sum + rise_s
  let fall_sum = fall_sum + fall_s
end
let delay_rise_ps = 1e12 * rise_sum / 6
let delay_fall_ps = 1e12 * fall_sum / 6

* 20 % to 80 % of the settled output, for the check against the delay
let high_mark = 0.6 * swing_mv / 1000
let low_mark = -0.6 * swing_mv / 1000
meas tran trans_rise_s trig d2 val=$&low_mark td=14n rise=1 targ d2 val=$&high_mark td=14n rise=1
meas tran trans_fall_s trig d2 val=$&high_mark td=14n fall=1 targ d2 val=$&low_mark td=14n fall=1
let trans_rise_ps = 1e12 * trans_rise_s
let trans_fall_ps = 1e12 * trans_fall_s

echo "demo.vcs_v = $&vcs_v"
echo "demo.supply_ma = $&supply_ma"
echo "demo.stage_ma = $&stage_ma"
echo "demo.swing_mv = $&swing_mv"
echo "demo.delay_rise_ps = $&delay_rise_ps"
echo "demo.delay_fall_ps = $&delay_fall_ps"
echo "demo.trans_rise_ps = $&trans_rise_ps"
echo "demo.trans_fall_ps = $&trans_fall_ps"
echo "demo.half_period_ps = $&half_period_ps"
.endc
.end
