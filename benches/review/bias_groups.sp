apexcml review S1: four abutted bias groups on one continuous VCS track
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 27

* trunk segment sized so group 1 just meets 5 mV: 420 * 1 mA * rseg = 5 mV
.param rseg = {5m / 420 / 1m}

* Self-heating is off in every device (selft=0). With it on, the shared rows
* find no operating point.

* client: unit tail, the switch and loads lumped into one resistor
.subckt client vcc vcs vee
rload vcc col 1.8k
vsense col c 0
xq c vcs e vee npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xr e vee vee rppd w=1u l=1.12u b=0
.ends

* bias_vcs stand-in: beta-helper mirror against its own VEE, follower output
.subckt bias vcc vcs vee rcol=2k
iref vcc x 1m
xqr x vcs er vee npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xrr er vee vee rppd w=1u l=1.12u b=0
* rcol is the follower's collector resistor, taking up the rest of the supply
rcol vcc fc {rcol}
vfollow fc fcs 0
xqf fcs x vcs vee npn13G2 Nx=1 le=0.9u we=0.07u selft=0
rpull vcs vee 4k
.ends

* sixteen slots, bias_vcs in slot 8
.subckt group vcc vcs vin vout rcol=2k
r1 vin n1 {rseg}
xc1 vcc vcs n1 client
r2 n1 n2 {rseg}
xc2 vcc vcs n2 client
r3 n2 n3 {rseg}
xc3 vcc vcs n3 client
r4 n3 n4 {rseg}
xc4 vcc vcs n4 client
r5 n4 n5 {rseg}
xc5 vcc vcs n5 client
r6 n5 n6 {rseg}
xc6 vcc vcs n6 client
r7 n6 n7 {rseg}
xc7 vcc vcs n7 client
r8 n7 n8 {rseg}
xb8 vcc vcs n8 bias rcol={rcol}
r9 n8 n9 {rseg}
xc9 vcc vcs n9 client
r10 n9 n10 {rseg}
xc10 vcc vcs n10 client
r11 n10 n11 {rseg}
xc11 vcc vcs n11 client
r12 n11 n12 {rseg}
xc12 vcc vcs n12 client
r13 n12 n13 {rseg}
xc13 vcc vcs n13 client
r14 n13 n14 {rseg}
xc14 vcc vcs n14 client
r15 n14 n15 {rseg}
xc15 vcc vcs n15 client
r16 n15 vout {rseg}
xc16 vcc vcs vout client
.ends

vcc vcc 0 3.3

* row as planned: VCS continuous across all 64 slots, VEE fed from the left
xs1 vcc vcs_s 0 vs16 group
xs2 vcc vcs_s vs16 vs32 group
xs3 vcc vcs_s vs32 vs48 group
xs4 vcc vcs_s vs48 vs64 group

* shared row again, follower collectors straight on VCC
xd1 vcc vcs_d 0 vd16 group rcol=1
xd2 vcc vcs_d vd16 vd32 group rcol=1
xd3 vcc vcs_d vd32 vd48 group rcol=1
xd4 vcc vcs_d vd48 vd64 group rcol=1

* same row with VCS broken between groups
xb1 vcc vcs_b1 0 vb16 group
xb2 vcc vcs_b2 vb16 vb32 group
xb3 vcc vcs_b3 vb32 vb48 group
xb4 vcc vcs_b4 vb48 vb64 group

* one bias cell and one client on an ideal VEE, for the nominal tail
xbn vcc vcs_n 0 bias
xcn vcc vcs_n 0 client

.control
set num_threads=1
set rndseed=1
op

let nominal = i(v.xcn.vsense)
let vee_56_minus_1_mv = (v(xs4.n8) - v(xs1.n1)) * 1e3
let vee_56_minus_1_over_ir = vee_56_minus_1_mv / (5 / 420)
let nominal_tail_ma = nominal * 1e3
echo "vee_56_minus_1_mv = $&vee_56_minus_1_mv"
echo "vee_56_minus_1_over_ir = $&vee_56_minus_1_over_ir"
echo "nominal_tail_ma = $&nominal_tail_ma"

* which follower feeds the shared track
foreach g 1 2 3 4
  let follower_ma = i(v.xs{$g}.xb8.vfollow) * 1e3
  let direct_follower_ma = i(v.xd{$g}.xb8.vfollow) * 1e3
  echo "follower_group{$g}_ma = $&follower_ma"
  echo "direct_follower_group{$g}_ma = $&direct_follower_ma"
end
let follower_group4_vce_v = v(xs4.xb8.fcs) - v(vcs_s)
echo "follower_group4_vce_v = $&follower_group4_vce_v"

let shared_cell1_error_pct = (i(v.xs1.xc1.vsense) / nominal - 1) * 100
let direct_cell1_error_pct = (i(v.xd1.xc1.vsense) / nominal - 1) * 100
let broken_cell1_error_pct = (i(v.xb1.xc1.vsense) / nominal - 1) * 100
let broken_cell1_difference_mv = (v(xb1.n8) - v(xb1.n1)) * 1e3
echo "shared_cell1_error_pct = $&shared_cell1_error_pct"
echo "direct_cell1_error_pct = $&direct_cell1_error_pct"
echo "broken_cell1_error_pct = $&broken_cell1_error_pct"
echo "broken_cell1_difference_mv = $&broken_cell1_difference_mv"

* worst client over the row
foreach row s d b
  let worst = 0
  foreach g 1 2 3 4
    foreach c 1 2 3 4 5 6 7 9 10 11 12 13 14 15 16
      let error = abs(i(v.x{$row}{$g}.xc{$c}.vsense) / nominal - 1) * 100
      if error > worst
        let worst = error
      end
    end
  end
  echo "row_{$row}_worst_error_pct = $&worst"
end
.endc
.end
