dc_cml_dff: cml_dff on bias_vcs, every combination of D, CLK and stored state, and a sweep of the D differential

* supplies, the cell on its own source
Vsupply vcc 0 dc {vdd}
Vcell vcc_cell 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* L1 inputs about the middle of the level: D = cm + v(Vd), D_N = cm - v(Vd), CLK and CLK_N alike.
* Each state is held 2 ns and entered by 20 ps edges. A latch is bistable, so no DC solution
* chooses its stored state; a transient walks the states instead, the stored one set by the
* sequence, and every figure is read 100 ps before the state ends.
*   segment    0    1    2    3    4    5    6    7    8    9    10
*   D          0    0    1    0    0    1    1    0    1    1    0
*   CLK        0    1    1    1    0    0    1    1    1    0    0
*   stored Q   -    0    0    0    0    0    1    1    1    1    1
* Segment 0 starts from an operating point that may leave the slave between its states, so it is
* not read. Segments 3 and 8 return D to the held master state before CLK falls, so no clock edge
* meets a moving D, and they repeat states 1 and 6.
Vcm cm 0 dc {vdd - 0.18}
Vd d cm dc -0.18 pwl(0 -0.18 4n -0.18 4.02n 0.18 6n 0.18 6.02n -0.18 10n -0.18 10.02n 0.18 14n 0.18 14.02n -0.18
+ 16n -0.18 16.02n 0.18 20n 0.18 20.02n -0.18)
Edn d_n cm d cm -1
Vclk clk cm dc -0.18 pwl(0 -0.18 2n -0.18 2.02n 0.18 8n 0.18 8.02n -0.18 12n -0.18 12.02n 0.18 18n 0.18 18.02n -0.18)
Eclkn clk_n cm clk cm -1

Xdut d d_n clk clk_n q q_n vcs vbb vcc_cell 0 cml_dff

* The slave holds while CLK is low, so the first operating point has three solutions. With the
* latches on two unit tails, one mismatch sample of 30 found none without a hint; the nodeset
* only starts the search at Q low, and segment 0, which is not read, settles it.
.nodeset v(q)={vdd - 0.36} v(q_n)={vdd}

.control
set num_threads = 1
save all @q.xdut.xq9.qnpn13g2[ic] @q.xdut.xq16.qnpn13g2[ic]

* Full switching of the D pair with CLK low, where the master is a plain current switch: 98 % of
* its current on one side, 1 mV steps of the differential. The loads are equal, so each side's
* current is its load drop. The sweep comes before the transient: run after it, ngspice settled on
* a false operating point where the share never left 0.48 to 0.52.
dc vd -0.25 0.25 0.0005
let differential_mv = (v(d) - v(d_n)) * 1000
let drop_m = v(vcc_cell) - v(xdut.m)
let drop_m_n = v(vcc_cell) - v(xdut.m_n)
let share = drop_m_n / (drop_m + drop_m_n)
meas dc full_d_up find differential_mv when share=0.98
meas dc full_d_down find differential_mv when share=0.02
let full_switch_mv = max(abs(full_d_up), abs(full_d_down))
echo "full_switch_mv = $&full_switch_mv"
set full_switch = $&full_switch_mv

* Read on a 5 ps grid with at most 2.5 ps between solutions. With two unit tails a latch, a
* 5 ps largest step stopped the walk at a clock edge at ss ("timestep too small" in a follower);
* at 2.5 ps and at 1 ps every figure agreed to five places.
tran 5p 22n 0 2.5p
linearize

let swing = abs(v(q) - v(q_n)) * 1000
let tails = (@q.xdut.xq9.qnpn13g2[ic] + @q.xdut.xq16.qnpn13g2[ic]) * 1000
let cell_ma = -i(vcell) * 1000
let q_differential = v(q) - v(q_n)
let m_differential = v(xdut.m) - v(xdut.m_n)

* collector-emitter and reverse base-emitter voltage of every device
let vce_q1 = v(vcc_cell) - v(xdut.ck2)
let vce_q2 = v(vcc_cell) - v(xdut.ckn2)
let vce_q3 = v(xdut.mt) - v(xdut.me)
let vce_q4 = v(xdut.mh) - v(xdut.me)
let vce_q5 = v(xdut.m_n) - v(xdut.mt)
let vce_q6 = v(xdut.m) - v(xdut.mt)
let vce_q7 = v(xdut.m_n) - v(xdut.mh)
let vce_q8 = v(xdut.m) - v(xdut.mh)
let vce_q9 = v(xdut.mtc) - v(xdut.mte)
let vce_q10 = v(xdut.st) - v(xdut.se)
let vce_q11 = v(xdut.sh) - v(xdut.se)
let vce_q12 = v(q_n) - v(xdut.st)
let vce_q13 = v(q) - v(xdut.st)
let vce_q14 = v(q_n) - v(xdut.sh)
let vce_q15 = v(q) - v(xdut.sh)
let vce_q16 = v(xdut.stc) - v(xdut.ste)
let vbe_rev_q1 = v(xdut.ck2) - v(clk)
let vbe_rev_q2 = v(xdut.ckn2) - v(clk_n)
let vbe_rev_q3 = v(xdut.me) - v(xdut.ckn2)
let vbe_rev_q4 = v(xdut.me) - v(xdut.ck2)
let vbe_rev_q5 = v(xdut.mt) - v(d)
let vbe_rev_q6 = v(xdut.mt) - v(d_n)
let vbe_rev_q7 = v(xdut.mh) - v(xdut.m)
let vbe_rev_q8 = v(xdut.mh) - v(xdut.m_n)
let vbe_rev_q9 = v(xdut.mte) - v(vcs)
let vbe_rev_q10 = v(xdut.se) - v(xdut.ck2)
let vbe_rev_q11 = v(xdut.se) - v(xdut.ckn2)
let vbe_rev_q12 = v(xdut.st) - v(xdut.m)
let vbe_rev_q13 = v(xdut.st) - v(xdut.m_n)
let vbe_rev_q14 = v(xdut.sh) - v(q)
let vbe_rev_q15 = v(xdut.sh) - v(q_n)
let vbe_rev_q16 = v(xdut.ste) - v(vcs)

* Every state is read at its settled point, on the 5 ps grid of linearize: 1.9 ns into segment k is
* point 400 k + 380. A state is wrong when Q or the master has not the sign the sequence sets, or
* when the swing moved by more than 1 mV in the nanosecond before.
set expected_q = ( 0 0 0 0 0 1 1 1 1 1 )
set expected_m = ( 0 0 0 0 1 1 1 1 1 0 )
* Each worst and least starts from the first read point, so a missing vector leaves it unset.
foreach device 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vce_q{$device}_v = vce_q{$device}[780]
  let vbe_rev_q{$device}_v = vbe_rev_q{$device}[780]
end
let tail_vce_min_v = vce_q9[780]
let supply_ma = cell_ma[780]
let least_swing_mv = swing[780]
let wrong_states = 0
let index = 1
foreach segment 1 2 3 4 5 6 7 8 9 10
  set stored_q = $expected_q[$&index]
  set stored_m = $expected_m[$&index]
  let point = $segment * 400 + 380
  let swing_mv = swing[point]
  let tail_ma = tails[point]
  let q_v = q_differential[point]
  let m_v = m_differential[point]
  echo "swing_mv = $&swing_mv"
  echo "tail_ma = $&tail_ma"
  echo "q_v = $&q_v"
  echo "m_v = $&m_v"
  if q_v * (2 * $stored_q - 1) <= 0 or m_v * (2 * $stored_m - 1) <= 0 or abs(swing_mv - swing[point - 200]) > 1
    let wrong_states = wrong_states + 1
  end
  let least_swing_mv = min(least_swing_mv, swing_mv)
  let supply_ma = max(supply_ma, cell_ma[point])
  foreach device 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let vce_q{$device}_v = max(vce_q{$device}_v, vce_q{$device}[point])
    let vbe_rev_q{$device}_v = max(vbe_rev_q{$device}_v, vbe_rev_q{$device}[point])
  end
  let tail_vce_min_v = min(tail_vce_min_v, min(vce_q9[point], vce_q16[point]))
  let index = index + 1
end
echo "wrong_states = $&wrong_states"

* worst over the states, then over the devices
foreach device 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  print vce_q{$device}_v
  print vbe_rev_q{$device}_v
end
let vce_max_v = max(max(max(max(vce_q1_v, vce_q2_v), max(vce_q3_v, vce_q4_v)), max(max(vce_q5_v, vce_q6_v), max(vce_q7_v, vce_q8_v))), max(max(max(vce_q9_v, vce_q10_v), max(vce_q11_v, vce_q12_v)), max(max(vce_q13_v, vce_q14_v), max(vce_q15_v, vce_q16_v))))
let vbe_rev_max_v = max(max(max(max(vbe_rev_q1_v, vbe_rev_q2_v), max(vbe_rev_q3_v, vbe_rev_q4_v)), max(max(vbe_rev_q5_v, vbe_rev_q6_v), max(vbe_rev_q7_v, vbe_rev_q8_v))), max(max(max(vbe_rev_q9_v, vbe_rev_q10_v), max(vbe_rev_q11_v, vbe_rev_q12_v)), max(max(vbe_rev_q13_v, vbe_rev_q14_v), max(vbe_rev_q15_v, vbe_rev_q16_v))))
echo "vce_max_v = $&vce_max_v"
echo "vbe_rev_max_v = $&vbe_rev_max_v"
echo "tail_vce_min_v = $&tail_vce_min_v"
echo "supply_ma = $&supply_ma"
let margin = least_swing_mv / $full_switch
echo "margin = $&margin"

.endc
.end
