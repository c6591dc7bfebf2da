apexcml review S5: bias-group droop in a 40-cell row with current passing through

* trunk sized for one end-fed group of 16: 136 * 1 mA * rseg = 5 mV
.param rseg = {5e-3 / 136 / 1e-3}
.param icell = 1e-3

* eight slots, each drawing icell from VCC to VEE through its own segments
.subckt eight pin nin pout nout
rp1 pin p1 {rseg}
rn1 nin n1 {rseg}
i1 p1 n1 {icell}
rp2 p1 p2 {rseg}
rn2 n1 n2 {rseg}
i2 p2 n2 {icell}
rp3 p2 p3 {rseg}
rn3 n2 n3 {rseg}
i3 p3 n3 {icell}
rp4 p3 p4 {rseg}
rn4 n3 n4 {rseg}
i4 p4 n4 {icell}
rp5 p4 p5 {rseg}
rn5 n4 n5 {rseg}
i5 p5 n5 {icell}
rp6 p5 p6 {rseg}
rn6 n5 n6 {rseg}
i6 p6 n6 {icell}
rp7 p6 p7 {rseg}
rn7 n6 n7 {rseg}
i7 p7 n7 {icell}
rp8 p7 pout {rseg}
rn8 n7 nout {rseg}
i8 pout nout {icell}
.ends

vcc vcc 0 3.3

* one group of 16 on its own
xg1 vcc 0 g8p g8n eight
xg2 g8p g8n g16p g16n eight

* row of 40, both rails fed at the left end
xr1 vcc 0 r8p r8n eight
xr2 r8p r8n r16p r16n eight
xr3 r16p r16n r24p r24n eight
xr4 r24p r24n r32p r32n eight
xr5 r32p r32n r40p r40n eight

.control
set num_threads=1
set rndseed=1
op

let one_group_far_mv = v(g16n) * 1e3
let row_far_vee_mv = v(r40n) * 1e3
let row_far_vcc_mv = (3.3 - v(r40p)) * 1e3
echo "one_group_far_mv = $&one_group_far_mv"
echo "row_far_vee_mv = $&row_far_vee_mv"
echo "row_far_vcc_mv = $&row_far_vcc_mv"

* group 1: cells 1 to 16, bias_vcs in cell 8
let g1_vee_8_to_16_mv = (v(r16n) - v(r8n)) * 1e3
let g1_vee_8_to_1_mv = (v(r8n) - v(xr1.n1)) * 1e3
let g1_vcc_8_to_16_mv = (v(r8p) - v(r16p)) * 1e3
let g1_vcc_8_to_1_mv = (v(xr1.p1) - v(r8p)) * 1e3
echo "g1_vee_8_to_16_mv = $&g1_vee_8_to_16_mv"
echo "g1_vee_8_to_1_mv = $&g1_vee_8_to_1_mv"
echo "g1_vcc_8_to_16_mv = $&g1_vcc_8_to_16_mv"
echo "g1_vcc_8_to_1_mv = $&g1_vcc_8_to_1_mv"

* group 2: cells 17 to 32, bias_vcs in cell 24
let g2_vee_24_to_32_mv = (v(r32n) - v(r24n)) * 1e3
let g2_vee_24_to_17_mv = (v(r24n) - v(xr3.n1)) * 1e3
echo "g2_vee_24_to_32_mv = $&g2_vee_24_to_32_mv"
echo "g2_vee_24_to_17_mv = $&g2_vee_24_to_17_mv"

* group 3: cells 33 to 40, bias_vcs in cell 36
let g3_vee_36_to_40_mv = (v(r40n) - v(xr5.n4)) * 1e3
let g3_vee_36_to_33_mv = (v(xr5.n4) - v(xr5.n1)) * 1e3
echo "g3_vee_36_to_40_mv = $&g3_vee_36_to_40_mv"
echo "g3_vee_36_to_33_mv = $&g3_vee_36_to_33_mv"

let ir_mv = 5 / 136
let g1_worst_over_ir = max(g1_vee_8_to_16_mv, g1_vee_8_to_1_mv) / ir_mv
echo "g1_worst_over_ir = $&g1_worst_over_ir"
.endc
.end
