levels: three-level stack headroom and the tail headroom of one- and two-level fills, on VCS from bias_vcs

* three-level AND: A on level 1, B on level 2 through a follower, C on level 3 one diode below it
.subckt stack3 vcc a an b bn c cn ce3
Ifb b2 0 0.3m
Ifbn bn2 0 0.3m
Ifc c3 0 0.3m
Ifcn cn3 0 0.3m
XFB vcc b b2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XFBN vcc bn bn2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XFC vcc c c2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XDC c2 c2 c3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XFCN vcc cn cn2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XDCN cn2 cn2 cn3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRY vcc y 0 rppd w=1u l=1.12u b=0
XRYN vcc yn 0 rppd w=1u l=1.12u b=0
XQA yn a ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQAN y an ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQB ce1 b2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQBN cb bn2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XKB y vcc cb 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQC ce2 c3 ce3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQCN cc cn3 ce3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XKC y vcc cc 0 npn13G2 Nx=1 le=0.9u we=0.07u
.ends

* unit tail, degeneration Runit or Runit/2 (width 1u or 2u)
* Parameters of our own never take the names of rppd's (w, l, m), which would shadow ours.
.subckt unit_tail c b e width=1u
XQ c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XR e 0 0 rppd w={width} l=1.12u b=0
.ends

* one-level switch of two units with the 4 Runit/m fill, as cml_buf
.subckt fill1 vcc a an vcs tc te
XQ1 yn a ce 0 npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 y an ce 0 npn13G2 Nx=2 le=0.9u we=0.07u
XH1 vcc yn 0 rppd w=2u l=1.12u b=0
XH2 vcc y 0 rppd w=2u l=1.12u b=0
XR3 ce f1 0 rppd w=2u l=1.12u b=0
XR4 f1 f2 0 rppd w=2u l=1.12u b=0
XR5 f2 f3 0 rppd w=2u l=1.12u b=0
XR6 f3 tc 0 rppd w=2u l=1.12u b=0
XQT tc vcs te 0 npn13G2 Nx=2 le=0.9u we=0.07u
XRT te 0 0 rppd w=2u l=1.12u b=0
.ends

* two-level AND of one unit with the 1.5 Runit/m fill, B through a follower, return through a cascode
.subckt fill2 vcc a an b bn vcs tc te
Ifb b2 0 0.3m
Ifbn bn2 0 0.3m
XFB vcc b b2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XFBN vcc bn bn2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRY vcc y 0 rppd w=1u l=1.12u b=0
XRYN vcc yn 0 rppd w=1u l=1.12u b=0
XQA yn a ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQAN y an ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQB ce1 b2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQBN cb bn2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XKB y vcc cb 0 npn13G2 Nx=1 le=0.9u we=0.07u
XR3 ce2 f1 0 rppd w=2u l=1.12u b=0
XR4 f1 f2 0 rppd w=2u l=1.12u b=0
XR5 f2 tc 0 rppd w=2u l=1.12u b=0
XQT tc vcs te 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRT te 0 0 rppd w=1u l=1.12u b=0
.ends

* supply, VBB tied
Vsupply vcc 0 {vdd}
Rvbb vbb 0 1meg
Rvbb_fill vbb_fill 0 1meg

* replica unit tail, Vce near 1 V; its degeneration is the swing of every input
XBIAS vcs vbb vcc 0 bias_vcs
XREF tc_ref vcs te_ref unit_tail
Vref tl_ref tc_ref 0
XRL vcc tl_ref 0 rppd w=1u l=6.72u b=0
Elo lo 0 vcc te_ref 1

* three-level stack on a unit tail, state s = 4A + 2B + C
XS0 vcc lo vcc lo vcc lo vcc ce3_0 stack3
XS1 vcc lo vcc lo vcc vcc lo ce3_1 stack3
XS2 vcc lo vcc vcc lo lo vcc ce3_2 stack3
XS3 vcc lo vcc vcc lo vcc lo ce3_3 stack3
XS4 vcc vcc lo lo vcc lo vcc ce3_4 stack3
XS5 vcc vcc lo lo vcc vcc lo ce3_5 stack3
XS6 vcc vcc lo vcc lo lo vcc ce3_6 stack3
XS7 vcc vcc lo vcc lo vcc lo ce3_7 stack3
XT0 ce3_0 vcs te_0 unit_tail
XT1 ce3_1 vcs te_1 unit_tail
XT2 ce3_2 vcs te_2 unit_tail
XT3 ce3_3 vcs te_3 unit_tail
XT4 ce3_4 vcs te_4 unit_tail
XT5 ce3_5 vcs te_5 unit_tail
XT6 ce3_6 vcs te_6 unit_tail
XT7 ce3_7 vcs te_7 unit_tail

* same stack on a sink that copies the replica's current, so a saturated tail cannot hide the shortfall
XI0 vcc lo vcc lo vcc lo vcc ce3i_0 stack3
XI1 vcc lo vcc lo vcc vcc lo ce3i_1 stack3
XI2 vcc lo vcc vcc lo lo vcc ce3i_2 stack3
XI3 vcc lo vcc vcc lo vcc lo ce3i_3 stack3
XI4 vcc vcc lo lo vcc lo vcc ce3i_4 stack3
XI5 vcc vcc lo lo vcc vcc lo ce3i_5 stack3
XI6 vcc vcc lo vcc lo lo vcc ce3i_6 stack3
XI7 vcc vcc lo vcc lo vcc lo ce3i_7 stack3
FI0 ce3i_0 0 vref 1
FI1 ce3i_1 0 vref 1
FI2 ce3i_2 0 vref 1
FI3 ce3i_3 0 vref 1
FI4 ce3i_4 0 vref 1
FI5 ce3i_5 0 vref 1
FI6 ce3i_6 0 vref 1
FI7 ce3i_7 0 vref 1

* Load at twice the degeneration: no cell makes this VCS, so a servo holds a Runit/2 replica at
* half the replica's degeneration voltage, which gives it the same current.
Ehalf half 0 te_ref 0 0.5
Evcs2 vcs2 0 half te_ref2 1e4
XREF2 tc_ref2 vcs2 te_ref2 unit_tail width=2u
XRL2 vcc tc_ref2 0 rppd w=1u l=6.72u b=0
XH0 vcc lo vcc lo vcc lo vcc ce3r_0 stack3
XH1 vcc lo vcc lo vcc vcc lo ce3r_1 stack3
XH2 vcc lo vcc vcc lo lo vcc ce3r_2 stack3
XH3 vcc lo vcc vcc lo vcc lo ce3r_3 stack3
XH4 vcc vcc lo lo vcc lo vcc ce3r_4 stack3
XH5 vcc vcc lo lo vcc vcc lo ce3r_5 stack3
XH6 vcc vcc lo vcc lo lo vcc ce3r_6 stack3
XH7 vcc vcc lo vcc lo vcc lo ce3r_7 stack3
XT2_0 ce3r_0 vcs2 te2_0 unit_tail width=2u
XT2_1 ce3r_1 vcs2 te2_1 unit_tail width=2u
XT2_2 ce3r_2 vcs2 te2_2 unit_tail width=2u
XT2_3 ce3r_3 vcs2 te2_3 unit_tail width=2u
XT2_4 ce3r_4 vcs2 te2_4 unit_tail width=2u
XT2_5 ce3r_5 vcs2 te2_5 unit_tail width=2u
XT2_6 ce3r_6 vcs2 te2_6 unit_tail width=2u
XT2_7 ce3r_7 vcs2 te2_7 unit_tail width=2u

* fill probes on a bias group of their own, state s = 2A + B
XBIAS_FILL vcs_fill vbb_fill vcc 0 bias_vcs
XF1_0 vcc lo vcc vcs_fill tc1_0 te1_0 fill1
XF1_1 vcc vcc lo vcs_fill tc1_1 te1_1 fill1
XF2_0 vcc lo vcc lo vcc vcs_fill tc2_0 te2f_0 fill2
XF2_1 vcc lo vcc vcc lo vcs_fill tc2_1 te2f_1 fill2
XF2_2 vcc vcc lo lo vcc vcs_fill tc2_2 te2f_2 fill2
XF2_3 vcc vcc lo vcc lo vcs_fill tc2_3 te2f_3 fill2

.control
set num_threads = 1
op

let vdeg_mv = v(te_ref) * 1000
let unit_ma = i(vref) * 1000
echo "vdeg_mv = $&vdeg_mv"
echo "unit_ma = $&unit_ma"

* each input state of the stack
foreach s 0 1 2 3 4 5 6 7
  let head_{$s} = (v(ce3_{$s}) - v(te_{$s}) - 0.3) * 1000
  let ideal_{$s} = (v(ce3i_{$s}) - v(te_ref) - 0.3) * 1000
  let ratio2_{$s} = (v(ce3r_{$s}) - v(te2_{$s}) - 0.3) * 1000
  let floor_{$s} = v(ce3i_{$s})
  let follower_{$s} = v(vcc) - min(min(v(xs{$s}.b2), v(xs{$s}.bn2)), min(v(xs{$s}.c2), v(xs{$s}.cn2)))
end

* worst state
let headroom3_mv = min(min(min(head_0, head_1), min(head_2, head_3)), min(min(head_4, head_5), min(head_6, head_7)))
let headroom3_ideal_mv = min(min(min(ideal_0, ideal_1), min(ideal_2, ideal_3)), min(min(ideal_4, ideal_5), min(ideal_6, ideal_7)))
let headroom3_ratio2_mv = min(min(min(ratio2_0, ratio2_1), min(ratio2_2, ratio2_3)), min(min(ratio2_4, ratio2_5), min(ratio2_6, ratio2_7)))
let ce3_ideal_min_v = min(min(min(floor_0, floor_1), min(floor_2, floor_3)), min(min(floor_4, floor_5), min(floor_6, floor_7)))
let follower_vce_max_v = max(max(max(follower_0, follower_1), max(follower_2, follower_3)), max(max(follower_4, follower_5), max(follower_6, follower_7)))

* The lowest index wins a tie.
let headroom3_state = -1
foreach s 7 6 5 4 3 2 1 0
  let head = head_{$s}
  if head = headroom3_mv
    let headroom3_state = $s
  end
end

echo "headroom3_mv = $&headroom3_mv"
echo "headroom3_state = $&headroom3_state"
echo "headroom3_ideal_mv = $&headroom3_ideal_mv"
echo "headroom3_ratio2_mv = $&headroom3_ratio2_mv"
echo "ce3_ideal_min_v = $&ce3_ideal_min_v"
echo "follower_vce_max_v = $&follower_vce_max_v"

* fill probes
let fill1_0 = v(tc1_0) - v(te1_0)
let fill1_1 = v(tc1_1) - v(te1_1)
let fill2_0 = v(tc2_0) - v(te2f_0)
let fill2_1 = v(tc2_1) - v(te2f_1)
let fill2_2 = v(tc2_2) - v(te2f_2)
let fill2_3 = v(tc2_3) - v(te2f_3)
let fill1_tail_vce_min_v = min(fill1_0, fill1_1)
let fill1_tail_vce_max_v = max(fill1_0, fill1_1)
let fill2_tail_vce_min_v = min(min(fill2_0, fill2_1), min(fill2_2, fill2_3))
let fill2_tail_vce_max_v = max(max(fill2_0, fill2_1), max(fill2_2, fill2_3))
echo "fill1_tail_vce_min_v = $&fill1_tail_vce_min_v"
echo "fill1_tail_vce_max_v = $&fill1_tail_vce_max_v"
echo "fill2_tail_vce_min_v = $&fill2_tail_vce_min_v"
echo "fill2_tail_vce_max_v = $&fill2_tail_vce_max_v"
.endc
.end
