fanout-of-one study: a cml_buf variant between a cml_buf driver and a cml_buf load

* supplies, the variant on its own source
Vvcc vcc 0 {vdd}
Vcell vcc vcc_cell 0
Vvbb vbb 0 {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* An 8 ps (20 % to 80 %) ramp on the driver at 20 ps, back 150 ps after it ends, as char's chain.
Vin in 0 pwl(0 {vdd - 0.36} 20p {vdd - 0.36} 33.33p {vdd} 183.33p {vdd} 196.67p {vdd - 0.36} 1 {vdd - 0.36})
Vin_n in_n 0 pwl(0 {vdd} 20p {vdd} 33.33p {vdd - 0.36} 183.33p {vdd - 0.36} 196.67p {vdd} 1 {vdd})
Xdriver in in_n drive drive_n vcs vbb vcc 0 cml_buf
Xdut drive drive_n y y_n vcs vbb vcc_cell 0 cml_buf_variant
Xload y y_n far far_n vcs vbb vcc 0 cml_buf

.control
set num_threads = 1
op
let cell_mw = i(vcell) * v(vcc) * 1000
echo "study.power_mw = $&cell_mw"

tran 0.5p 350p 0 0.5p
let input = v(drive) - v(drive_n)
let output = v(y) - v(y_n)
meas tran rise trig input val=0 rise=1 targ output val=0 cross=1
meas tran fall trig input val=0 fall=1 targ output val=0 cross=2
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
echo "study.rise_ps = $&rise_ps"
echo "study.fall_ps = $&fall_ps"
.endc
.end
