dc_ecl_nor4: ecl_nor4 on bias_vcs with VBB at its target, all sixteen input states, and the receiver it drives

* supplies; the cell has its own VCC and VBB sources, the bias cell a VBB of its own
Vsupply vcc 0 dc {vdd}
Vcell vcc_cell 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.219}
Vvbb_bias vbb_bias 0 dc {vdd - 0.219}
Xbias vcs vbb_bias vcc 0 bias_vcs

* Inputs ride on the L1 low level. State s puts bit 3 of s on A, bit 2 on B, bit 1 on C
* and bit 0 on D.
Vstate state 0 dc 0
Vlow low 0 dc {vdd - 0.36}
Ba a_source low V = 0.36 * (floor(V(state) / 8 + 1/64) - 2 * floor(V(state) / 16 + 1/64))
Bb b_source low V = 0.36 * (floor(V(state) / 4 + 1/64) - 2 * floor(V(state) / 8 + 1/64))
Bc c_source low V = 0.36 * (floor(V(state) / 2 + 1/64) - 2 * floor(V(state) / 4 + 1/64))
Bd d_source low V = 0.36 * (floor(V(state) + 1/64) - 2 * floor(V(state) / 2 + 1/64))
Vin_a a_source a dc 0
Vin_b b_source b dc 0
Vin_c c_source c dc 0
Vin_d d_source d dc 0

Xdut a b c d y y_n vcs vbb vcc_cell 0 ecl_nor4

* The outputs drive differential inputs, so the switching margin is taken against a cml_buf
* as receiver, unloaded, on its own supply and with its inputs about the middle of L1.
Vreceiver vcc_receiver 0 dc {vdd}
Vcm cm 0 dc {vdd - 0.18}
Vdiff ra cm dc 0
Eran ra_n cm ra cm -1
Xreceiver ra ra_n ry ry_n vcs vbb_bias vcc_receiver 0 cml_buf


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

* input states 0000 to 1111, ABCD
dc vstate 0 15 1
let swing = abs(v(y) - v(y_n)) * 1000
let cell_ma = -i(vcell) * 1000
let base_ma = (i(vin_a) + i(vin_b) + i(vin_c) + i(vin_d) - i(vvbb)) * 1000
let tail = cell_ma + base_ma
let drop_y = v(vcc_cell) - v(y)
let drop_y_n = v(vcc_cell) - v(y_n)
let reference_state = v(state) lt 0.5
let steer = (reference_state * drop_y_n + (1 - reference_state) * drop_y) / (drop_y + drop_y_n)
let vce_inputs = v(y) - v(xdut.ce)
let vce_q5 = v(y_n) - v(xdut.ce)
let vce_q6 = v(xdut.tc) - v(xdut.te)
let vbe_rev_q1 = v(xdut.ce) - v(a)
let vbe_rev_q2 = v(xdut.ce) - v(b)
let vbe_rev_q3 = v(xdut.ce) - v(c)
let vbe_rev_q4 = v(xdut.ce) - v(d)
let vbe_rev_q5 = v(xdut.ce) - v(vbb)
let vbe_rev_q6 = v(xdut.te) - v(vcs)
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let swing_mv = swing[$state]
  let tail_ma = tail[$state]
  let steer_state = steer[$state]
  echo "swing_mv = $&swing_mv"
  echo "tail_ma = $&tail_ma"
  echo "steer = $&steer_state"
end

* The four inputs share their collector and emitter nets, so one Vce stands for Q1 to Q4.
let supply_ma = vecmax(cell_ma)
let steer_min = vecmin(steer)
let vce_inputs_v = vecmax(vce_inputs)
let vce_q5_v = vecmax(vce_q5)
let vce_q6_v = vecmax(vce_q6)
let vce_max_v = max(max(vce_inputs_v, vce_q5_v), vce_q6_v)
let vbe_rev_q1_v = vecmax(vbe_rev_q1)
let vbe_rev_q2_v = vecmax(vbe_rev_q2)
let vbe_rev_q3_v = vecmax(vbe_rev_q3)
let vbe_rev_q4_v = vecmax(vbe_rev_q4)
let vbe_rev_q5_v = vecmax(vbe_rev_q5)
let vbe_rev_q6_v = vecmax(vbe_rev_q6)
let vbe_rev_inputs_v = max(max(vbe_rev_q1_v, vbe_rev_q2_v), max(vbe_rev_q3_v, vbe_rev_q4_v))
let vbe_rev_max_v = max(max(vbe_rev_inputs_v, vbe_rev_q5_v), vbe_rev_q6_v)
let tail_vce_min_v = vecmin(vce_q6)
let least_swing_mv = vecmin(swing)
echo "supply_ma = $&supply_ma"
echo "steer_min = $&steer_min"
echo "vce_inputs_v = $&vce_inputs_v"
echo "vce_q5_v = $&vce_q5_v"
echo "vce_q6_v = $&vce_q6_v"
echo "vce_max_v = $&vce_max_v"
echo "vbe_rev_inputs_v = $&vbe_rev_inputs_v"
echo "vbe_rev_q5_v = $&vbe_rev_q5_v"
echo "vbe_rev_q6_v = $&vbe_rev_q6_v"
echo "vbe_rev_max_v = $&vbe_rev_max_v"
echo "tail_vce_min_v = $&tail_vce_min_v"
set least_swing = $&least_swing_mv

* full switching of the receiver: 98 % of its load current on one side, 1 mV steps of the differential
dc vdiff -0.25 0.25 0.0005
let differential_mv = (v(ra) - v(ra_n)) * 1000
let side_a = v(vcc_receiver) - v(ry_n)
let side_an = v(vcc_receiver) - v(ry)
let share_a = side_a / (side_a + side_an)
meas dc full_a_mv find differential_mv when share_a=0.98
meas dc full_an_mv find differential_mv when share_a=0.02
let full_switch_mv = max(abs(full_a_mv), abs(full_an_mv))
let margin = $least_swing / full_switch_mv
echo "full_switch_mv = $&full_switch_mv"
echo "margin = $&margin"

* full switching of the dff_pair and this cell's margin as a driver of cml_dff. From -0.4 V the
* sweep found no first operating point at ss and 3.465 V; the pair switches fully within 0.22 V.
dc vdff_diff -0.3 0.3 0.0005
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
