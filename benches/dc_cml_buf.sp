dc_cml_buf: cml_buf on bias_vcs, both input states and a sweep of the input differential

* supplies, the cell on its own source
Vsupply vcc 0 dc {vdd}
Vcell vcc_cell 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* L1 inputs about the middle of the level: A = cm + v(Va), A_N = cm - v(Va)
Vcm cm 0 dc {vdd - 0.18}
Va a cm dc 0.18
Ean a_n cm a cm -1

Xdut a a_n y y_n vcs vbb vcc_cell 0 cml_buf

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

* input states, A low then A high
dc va -0.18 0.18 0.36
let swing = abs(v(y) - v(y_n)) * 1000
let cell_ma = -i(vcell) * 1000
let input_ma = -i(vcm) * 1000
let tail = cell_ma + input_ma
let vce_q1 = v(y_n) - v(xdut.ce)
let vce_q2 = v(y) - v(xdut.ce)
let vce_q3 = v(xdut.tc) - v(xdut.te)
let vbe_rev_q1 = v(xdut.ce) - v(a)
let vbe_rev_q2 = v(xdut.ce) - v(a_n)
let vbe_rev_q3 = v(xdut.te) - v(vcs)
foreach state 0 1
  let swing_mv = swing[$state]
  let tail_ma = tail[$state]
  echo "swing_mv = $&swing_mv"
  echo "tail_ma = $&tail_ma"
end

let supply_ma = vecmax(cell_ma)
let vce_q1_v = vecmax(vce_q1)
let vce_q2_v = vecmax(vce_q2)
let vce_q3_v = vecmax(vce_q3)
let vce_max_v = max(max(vce_q1_v, vce_q2_v), vce_q3_v)
let vbe_rev_q1_v = vecmax(vbe_rev_q1)
let vbe_rev_q2_v = vecmax(vbe_rev_q2)
let vbe_rev_q3_v = vecmax(vbe_rev_q3)
let vbe_rev_max_v = max(max(vbe_rev_q1_v, vbe_rev_q2_v), vbe_rev_q3_v)
let tail_vce_min_v = vecmin(vce_q3)
let least_swing_mv = vecmin(swing)
echo "supply_ma = $&supply_ma"
echo "vce_q1_v = $&vce_q1_v"
echo "vce_q2_v = $&vce_q2_v"
echo "vce_q3_v = $&vce_q3_v"
echo "vce_max_v = $&vce_max_v"
echo "vbe_rev_q1_v = $&vbe_rev_q1_v"
echo "vbe_rev_q2_v = $&vbe_rev_q2_v"
echo "vbe_rev_q3_v = $&vbe_rev_q3_v"
echo "vbe_rev_max_v = $&vbe_rev_max_v"
echo "tail_vce_min_v = $&tail_vce_min_v"
set least_swing = $&least_swing_mv

* full switching: 98 % of the load current on one side, 1 mV steps of the differential
dc va -0.25 0.25 0.0005
let differential_mv = (v(a) - v(a_n)) * 1000
let side_a = v(vcc_cell) - v(y_n)
let side_an = v(vcc_cell) - v(y)
let share_a = side_a / (side_a + side_an)
meas dc full_a_mv find differential_mv when share_a=0.98
meas dc full_an_mv find differential_mv when share_a=0.02
let full_switch_mv = max(abs(full_a_mv), abs(full_an_mv))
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
