demo: three extracted cml_buf in a chain, biased by an extracted bias_vcs, tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../extracted/cml_buf.spice
.include ../extracted/bias_vcs.spice
.temp 27
.options method=gear

* supply ramps up, so bias_vcs starts itself
Vcc VCC 0 pwl(0 0 1n 3.3)
Xbias VCS VBB VCC 0 bias_vcs

* 5 GHz differential clock at level 1, 20 ps edges, from 1.5 ns
Va A 0 pulse(2.94 3.3 1.5n 20p 20p 80p 200p)
Van A_N 0 pulse(3.3 2.94 1.5n 20p 20p 80p 200p)

X1 A A_N Y1 Y1_N VCS VBB VCC 0 cml_buf
X2 Y1 Y1_N Y2 Y2_N VCS VBB VCC 0 cml_buf
X3 Y2 Y2_N Y3 Y3_N VCS VBB VCC 0 cml_buf

.control
set num_threads = 1
tran 0.5p 3n uic
meas tran vcs_v avg v(VCS) from=2.2n to=3n
meas tran supply_ma avg i(Vcc) from=2.2n to=3n
meas tran y2_high max v(Y2) from=2.2n to=3n
meas tran y2_low min v(Y2) from=2.2n to=3n
let d1 = v(Y1) - v(Y1_N)
let d2 = v(Y2) - v(Y2_N)
meas tran delay_rise_s trig d1 val=0 rise=4 targ d2 val=0 rise=4
meas tran delay_fall_s trig d1 val=0 fall=4 targ d2 val=0 fall=4
let swing_mv = 1000 * (y2_high - y2_low)
let supply = -1000 * supply_ma
let rise_ps = 1e12 * delay_rise_s
let fall_ps = 1e12 * delay_fall_s
echo "demo.vcs_v = $&vcs_v"
echo "demo.supply_ma = $&supply"
echo "demo.swing_mv = $&swing_mv"
echo "demo.delay_rise_ps = $&rise_ps"
echo "demo.delay_fall_ps = $&fall_ps"
.endc
.end
