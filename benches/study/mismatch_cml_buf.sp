mismatch study: cml_buf on bias_vcs, swing and tail in both input states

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

.control
set num_threads = 1

* input states, A low then A high
dc va -0.18 0.18 0.36
let swing = abs(v(y) - v(y_n)) * 1000
let tail = (-i(vcell) - i(vcm)) * 1000
let vdeg = v(xdut.te) * 1000
let vcs = v(vcs) * 1000
let swing_low = swing[0]
let swing_high = swing[1]
let tail_low = tail[0]
let tail_high = tail[1]
let vdeg_low = vdeg[0]
let vcs_low = vcs[0]
echo "study.swing_low_mv = $&swing_low"
echo "study.swing_high_mv = $&swing_high"
echo "study.tail_low_ma = $&tail_low"
echo "study.tail_high_ma = $&tail_high"
echo "study.vdeg_mv = $&vdeg_low"
echo "study.vcs_mv = $&vcs_low"
.endc
.end
