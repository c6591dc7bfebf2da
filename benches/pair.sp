pair: full-switching input differential of npn13G2 switch pairs of two units and one unit, and of one-unit switches on two unit tails, on VCS from bias_vcs

* one-level switch of m units with the 4 Runit/m fill, as cml_buf, on switch devices of Nx = switches
* The parameter is not called m, because rppd has an m of its own and the expression would take that one.
.subckt pair vcc a an y yn vcs te units=1 switches=1
XQ1 yn a ce 0 npn13G2 Nx={switches} le=0.9u we=0.07u
XQ2 y an ce 0 npn13G2 Nx={switches} le=0.9u we=0.07u
XR1 vcc yn 0 rppd w={units*1u} l=1.12u b=0
XR2 vcc y 0 rppd w={units*1u} l=1.12u b=0
XR3 ce f1 0 rppd w={units*1u} l=1.12u b=0
XR4 f1 f2 0 rppd w={units*1u} l=1.12u b=0
XR5 f2 f3 0 rppd w={units*1u} l=1.12u b=0
XR6 f3 tc 0 rppd w={units*1u} l=1.12u b=0
XQT tc vcs te 0 npn13G2 Nx={units} le=0.9u we=0.07u
XRT te 0 0 rppd w={units*1u} l=1.12u b=0
.ends

* supply, VBB tied
Vsupply vcc 0 {vdd}
Rvbb vbb 0 1meg
XBIAS vcs vbb vcc 0 bias_vcs

* Inputs sit around the output common mode of a driver with the same swing, VCC - Vdeg/2.
Vdiff diff 0 0
Ba2 a2 0 V = v(vcc) - v(te2) / 2 + v(diff) / 2
Ban2 an2 0 V = v(vcc) - v(te2) / 2 - v(diff) / 2
Ba1 a1 0 V = v(vcc) - v(te1) / 2 + v(diff) / 2
Ban1 an1 0 V = v(vcc) - v(te1) / 2 - v(diff) / 2
XP2 vcc a2 an2 y2 yn2 vcs te2 pair units=2 switches=2
XP1 vcc a1 an1 y1 yn1 vcs te1 pair units=1 switches=1

* The densest receiving pair of the library: one-unit switches on two unit tails, 2 mA, as the
* latches of cml_dff. Rule 1 for every driver of cml_dff is taken here.
Ba3 a3 0 V = v(vcc) - v(te3) / 2 + v(diff) / 2
Ban3 an3 0 V = v(vcc) - v(te3) / 2 - v(diff) / 2
XP3 vcc a3 an3 y3 yn3 vcs te3 pair units=2 switches=1

.control
set num_threads = 1

* share of the tail on the Y_N side
dc vdiff -0.4 0.4 0.5m
let share2 = (v(vcc) - v(yn2)) / ((v(vcc) - v(y2)) + (v(vcc) - v(yn2)))
let share1 = (v(vcc) - v(yn1)) / ((v(vcc) - v(y1)) + (v(vcc) - v(yn1)))
meas dc share98_nx2_v when share2=0.98
meas dc share02_nx2_v when share2=0.02
let share3 = (v(vcc) - v(yn3)) / ((v(vcc) - v(y3)) + (v(vcc) - v(yn3)))
meas dc share98_nx1_v when share1=0.98
meas dc share02_nx1_v when share1=0.02
meas dc share98_nx1_2ma_v when share3=0.98
meas dc share02_nx1_2ma_v when share3=0.02
let full_switch_nx2_mv = max(share98_nx2_v, -share02_nx2_v) * 1000
let full_switch_nx1_mv = max(share98_nx1_v, -share02_nx1_v) * 1000
let full_switch_nx1_2ma_mv = max(share98_nx1_2ma_v, -share02_nx1_2ma_v) * 1000
echo "full_switch_nx2_mv = $&full_switch_nx2_mv"
echo "full_switch_nx1_mv = $&full_switch_nx1_mv"
echo "full_switch_nx1_2ma_mv = $&full_switch_nx1_2ma_mv"
set full_switch_nx2 = $&full_switch_nx2_mv
set full_switch_nx1 = $&full_switch_nx1_mv

* Switched state: the on-side base sits at VCC, so its collector's load drop is the base-collector forward bias.
op
let vdeg_v = v(te2)
alter vdiff = $&vdeg_v
op
let vdeg_mv = v(te2) * 1000
let swing_nx2_mv = (v(y2) - v(yn2)) * 1000
let swing_nx1_mv = (v(y1) - v(yn1)) * 1000
let vbc_on_nx2_v = v(vcc) - v(yn2)
let vbc_on_nx1_v = v(vcc) - v(yn1)
let margin_nx2 = swing_nx2_mv / $full_switch_nx2
let margin_nx1 = swing_nx1_mv / $full_switch_nx1
echo "vdeg_mv = $&vdeg_mv"
echo "swing_nx2_mv = $&swing_nx2_mv"
echo "swing_nx1_mv = $&swing_nx1_mv"
echo "margin_nx2 = $&margin_nx2"
echo "margin_nx1 = $&margin_nx1"
echo "vbc_on_nx2_v = $&vbc_on_nx2_v"
echo "vbc_on_nx1_v = $&vbc_on_nx1_v"
.endc
.end
