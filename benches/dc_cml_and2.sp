dc_cml_and2: cml_and2 on bias_vcs, every input state and a sweep of each input differential

* supplies, the cell on its own source
Vsupply vcc 0 dc {vdd}
Vcell vcc_cell 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* L1 inputs about the middle of the level: A = cm + v(Va), A_N = cm - v(Va), B and B_N alike
Vcm cm 0 dc {vdd - 0.18}
Va a cm dc 0.18
Ean a_n cm a cm -1
Vb b cm dc 0.18
Ebn b_n cm b cm -1

Xdut a a_n b b_n y y_n vcs vbb vcc_cell 0 cml_and2

* The densest receiving pair of the library, one-unit switches on two unit tails (2 mA) as in the
* latches of cml_dff, on a bias cell of its own so that the cell's figures stay its own. Rule 1 of
* this cell as a driver of cml_dff is taken on it.
.subckt dff_pair vcc a an y yn vcs
XQ1 yn a ce 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 y an ce 0 npn13G2 Nx=1 le=0.9u we=0.07u
XR1 vcc yn 0 rppd w=2u l=1.12u b=0
XR2 vcc y 0 rppd w=2u l=1.12u b=0
XR3 ce f1 0 rppd w=2u l=1.12u b=0
XR4 f1 f2 0 rppd w=2u l=1.12u b=0
XR5 f2 f3 0 rppd w=2u l=1.12u b=0
XR6 f3 tc 0 rppd w=2u l=1.12u b=0
XQT tc vcs te 0 npn13G2 Nx=2 le=0.9u we=0.07u
XRT te 0 0 rppd w=2u l=1.12u b=0
.ends
Vdff_vbb dff_vbb 0 dc {vdd - 0.18}
Xdff_bias dff_vcs dff_vbb vcc 0 bias_vcs
Vdff_diff dff_diff 0 0
Bdff_a dff_a 0 V = v(vcc) - 0.18 + v(dff_diff) / 2
Bdff_an dff_an 0 V = v(vcc) - 0.18 - v(dff_diff) / 2
Xdff_pair vcc dff_a dff_an dff_y dff_yn dff_vcs dff_pair

.control
set num_threads = 1
save all @q.xdut.xq8.qnpn13g2[ic]

* input states A + 2B: 00, 10, 01, 11
dc va -0.18 0.18 0.36 vb -0.18 0.18 0.36
let swing = abs(v(y) - v(y_n)) * 1000
let tail = @q.xdut.xq8.qnpn13g2[ic] * 1000
let cell_ma = -i(vcell) * 1000

* collector-emitter and reverse base-emitter voltage of every device
let vce_q1 = v(y_n) - v(xdut.ce1)
let vce_q2 = v(y) - v(xdut.ce1)
let vce_q3 = v(xdut.ce1) - v(xdut.ce2)
let vce_q4 = v(xdut.cb) - v(xdut.ce2)
let vce_q5 = v(y) - v(xdut.cb)
let vce_q6 = v(vcc_cell) - v(xdut.b2)
let vce_q7 = v(vcc_cell) - v(xdut.bn2)
let vce_q8 = v(xdut.tc) - v(xdut.te)
let vbe_rev_q1 = v(xdut.ce1) - v(a)
let vbe_rev_q2 = v(xdut.ce1) - v(a_n)
let vbe_rev_q3 = v(xdut.ce2) - v(xdut.b2)
let vbe_rev_q4 = v(xdut.ce2) - v(xdut.bn2)
let vbe_rev_q5 = v(xdut.cb) - v(vcc_cell)
let vbe_rev_q6 = v(xdut.b2) - v(b)
let vbe_rev_q7 = v(xdut.bn2) - v(b_n)
let vbe_rev_q8 = v(xdut.te) - v(vcs)

foreach state 0 1 2 3
  let swing_mv = swing[$state]
  let tail_ma = tail[$state]
  let return_vce_v = vce_q4[$state]
  echo "swing_mv = $&swing_mv"
  echo "tail_ma = $&tail_ma"
  echo "return_vce_v = $&return_vce_v"
end

* worst over the states, then over the devices
foreach device 1 2 3 4 5 6 7 8
  let vce_q{$device}_v = vecmax(vce_q{$device})
  let vbe_rev_q{$device}_v = vecmax(vbe_rev_q{$device})
  let vce = vce_q{$device}_v
  let rev = vbe_rev_q{$device}_v
  echo "vce_q{$device}_v = $&vce"
  echo "vbe_rev_q{$device}_v = $&rev"
end
let vce_max_v = max(max(max(vce_q1_v, vce_q2_v), max(vce_q3_v, vce_q4_v)), max(max(vce_q5_v, vce_q6_v), max(vce_q7_v, vce_q8_v)))
let vbe_rev_max_v = max(max(max(vbe_rev_q1_v, vbe_rev_q2_v), max(vbe_rev_q3_v, vbe_rev_q4_v)), max(max(vbe_rev_q5_v, vbe_rev_q6_v), max(vbe_rev_q7_v, vbe_rev_q8_v)))
let supply_ma = vecmax(cell_ma)
let tail_vce_min_v = vecmin(vce_q8)
let least_swing_mv = vecmin(swing)
echo "vce_max_v = $&vce_max_v"
echo "vbe_rev_max_v = $&vbe_rev_max_v"
echo "tail_vce_min_v = $&tail_vce_min_v"
echo "supply_ma = $&supply_ma"
set least_swing = $&least_swing_mv

* Full switching: 98 % of the load current on one side, 1 mV steps of each differential
* with the other input high. The loads are equal, so each side's current is its load drop.
alter vb = 0.18
dc va -0.25 0.25 0.0005
let differential_mv = (v(a) - v(a_n)) * 1000
let share = (v(vcc_cell) - v(y_n)) / ((v(vcc_cell) - v(y_n)) + (v(vcc_cell) - v(y)))
meas dc full_a_up find differential_mv when share=0.98
meas dc full_a_down find differential_mv when share=0.02
let full_switch_a_mv = max(abs(full_a_up), abs(full_a_down))
echo "full_switch_a_mv = $&full_switch_a_mv"
set full_switch_a = $&full_switch_a_mv

alter va = 0.18
dc vb -0.25 0.25 0.0005
let differential_mv = (v(b) - v(b_n)) * 1000
let share = (v(vcc_cell) - v(y_n)) / ((v(vcc_cell) - v(y_n)) + (v(vcc_cell) - v(y)))
meas dc full_b_up find differential_mv when share=0.98
meas dc full_b_down find differential_mv when share=0.02
let full_switch_b_mv = max(abs(full_b_up), abs(full_b_down))

echo "full_switch_b_mv = $&full_switch_b_mv"
let full_switch_mv = max($full_switch_a, full_switch_b_mv)
let margin = $least_swing / full_switch_mv
echo "full_switch_mv = $&full_switch_mv"
echo "margin = $&margin"

* full switching of the dff_pair and this cell's margin as a driver of cml_dff
dc vdff_diff -0.4 0.4 0.0005
let dff_differential_mv = v(dff_diff) * 1000
let dff_share = (v(vcc) - v(dff_yn)) / ((v(vcc) - v(dff_yn)) + (v(vcc) - v(dff_y)))
meas dc full_dff_up find dff_differential_mv when dff_share=0.98
meas dc full_dff_down find dff_differential_mv when dff_share=0.02
let full_switch_dff_mv = max(abs(full_dff_up), abs(full_dff_down))
let margin_dff = $least_swing / full_switch_dff_mv
echo "full_switch_dff_mv = $&full_switch_dff_mv"
echo "margin_dff = $&margin_dff"
.endc
.end
