line_cml_buf: cml_buf drives a 700 um Metal5 line pair into a second cml_buf, highest passing frequency and delay

* supplies and bias
Vsupply vcc 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* Differential drive at L1 about VCC - 0.18 V, A = cm + v(a, cm) and A_N its mirror. Vsine carries
* the search and Vedge the delay run and the DC sweep; each is flat while the other one runs.
Vcm cm 0 dc {vdd - 0.18}
Vsine mid cm dc 0 sin(0 0 1g 0 0 -90)
Vedge a mid dc -0.18 pulse(-0.18 0.18 100p 30p 30p 470p 1n)
Ea_n a_n cm a cm -1

Xdriver a a_n y y_n vcs vbb vcc 0 cml_buf
Xline y y_n far far_n line_pair
Xreceiver far far_n r r_n vcs vbb vcc 0 cml_buf

* Metal5 pair from the kit's Magic extraction rules, nominal variant: 88 mohm/sq, 7.136 aF/um2
* to substrate, 27.527 aF/um fringe on each edge and a sidewall coupling of 53.129 aF / (s + 0.021 um).
* Both edges keep their full fringe to ground, although the partner line shields the inner one,
* so the ground capacitance is on the high side. The same values are used at every corner.
.subckt line_pair a a_n b b_n
.param length = 700
.param width = 2
.param space = 2
.param sections = 20
.param sheet_ohm = 0.088
.param area_f_um2 = 7.136e-18
.param fringe_f_um = 27.527e-18
.param sidewall_f = 53.129e-18
.param sidewall_offset_um = 0.021
.param r_section = {sheet_ohm * length / width / sections}
.param c_ground_section = {(area_f_um2 * width + 2 * fringe_f_um) * length / sections}
.param c_couple_section = {sidewall_f / (space + sidewall_offset_um) * length / sections}

Rp1 a p1 {r_section}
Cp1 p1 0 {c_ground_section}
Rp2 p1 p2 {r_section}
Cp2 p2 0 {c_ground_section}
Rp3 p2 p3 {r_section}
Cp3 p3 0 {c_ground_section}
Rp4 p3 p4 {r_section}
Cp4 p4 0 {c_ground_section}
Rp5 p4 p5 {r_section}
Cp5 p5 0 {c_ground_section}
Rp6 p5 p6 {r_section}
Cp6 p6 0 {c_ground_section}
Rp7 p6 p7 {r_section}
Cp7 p7 0 {c_ground_section}
Rp8 p7 p8 {r_section}
Cp8 p8 0 {c_ground_section}
Rp9 p8 p9 {r_section}
Cp9 p9 0 {c_ground_section}
Rp10 p9 p10 {r_section}
Cp10 p10 0 {c_ground_section}
Rp11 p10 p11 {r_section}
Cp11 p11 0 {c_ground_section}
Rp12 p11 p12 {r_section}
Cp12 p12 0 {c_ground_section}
Rp13 p12 p13 {r_section}
Cp13 p13 0 {c_ground_section}
Rp14 p13 p14 {r_section}
Cp14 p14 0 {c_ground_section}
Rp15 p14 p15 {r_section}
Cp15 p15 0 {c_ground_section}
Rp16 p15 p16 {r_section}
Cp16 p16 0 {c_ground_section}
Rp17 p16 p17 {r_section}
Cp17 p17 0 {c_ground_section}
Rp18 p17 p18 {r_section}
Cp18 p18 0 {c_ground_section}
Rp19 p18 p19 {r_section}
Cp19 p19 0 {c_ground_section}
Rp20 p19 b {r_section}
Cp20 b 0 {c_ground_section}

Rn1 a_n n1 {r_section}
Cn1 n1 0 {c_ground_section}
Rn2 n1 n2 {r_section}
Cn2 n2 0 {c_ground_section}
Rn3 n2 n3 {r_section}
Cn3 n3 0 {c_ground_section}
Rn4 n3 n4 {r_section}
Cn4 n4 0 {c_ground_section}
Rn5 n4 n5 {r_section}
Cn5 n5 0 {c_ground_section}
Rn6 n5 n6 {r_section}
Cn6 n6 0 {c_ground_section}
Rn7 n6 n7 {r_section}
Cn7 n7 0 {c_ground_section}
Rn8 n7 n8 {r_section}
Cn8 n8 0 {c_ground_section}
Rn9 n8 n9 {r_section}
Cn9 n9 0 {c_ground_section}
Rn10 n9 n10 {r_section}
Cn10 n10 0 {c_ground_section}
Rn11 n10 n11 {r_section}
Cn11 n11 0 {c_ground_section}
Rn12 n11 n12 {r_section}
Cn12 n12 0 {c_ground_section}
Rn13 n12 n13 {r_section}
Cn13 n13 0 {c_ground_section}
Rn14 n13 n14 {r_section}
Cn14 n14 0 {c_ground_section}
Rn15 n14 n15 {r_section}
Cn15 n15 0 {c_ground_section}
Rn16 n15 n16 {r_section}
Cn16 n16 0 {c_ground_section}
Rn17 n16 n17 {r_section}
Cn17 n17 0 {c_ground_section}
Rn18 n17 n18 {r_section}
Cn18 n18 0 {c_ground_section}
Rn19 n18 n19 {r_section}
Cn19 n19 0 {c_ground_section}
Rn20 n19 b_n {r_section}
Cn20 b_n 0 {c_ground_section}

Cc1 p1 n1 {c_couple_section}
Cc2 p2 n2 {c_couple_section}
Cc3 p3 n3 {c_couple_section}
Cc4 p4 n4 {c_couple_section}
Cc5 p5 n5 {c_couple_section}
Cc6 p6 n6 {c_couple_section}
Cc7 p7 n7 {c_couple_section}
Cc8 p8 n8 {c_couple_section}
Cc9 p9 n9 {c_couple_section}
Cc10 p10 n10 {c_couple_section}
Cc11 p11 n11 {c_couple_section}
Cc12 p12 n12 {c_couple_section}
Cc13 p13 n13 {c_couple_section}
Cc14 p14 n14 {c_couple_section}
Cc15 p15 n15 {c_couple_section}
Cc16 p16 n16 {c_couple_section}
Cc17 p17 n17 {c_couple_section}
Cc18 p18 n18 {c_couple_section}
Cc19 p19 n19 {c_couple_section}
Cc20 b b_n {c_couple_section}
.ends

.control
set num_threads = 1
save a a_n y y_n far far_n r r_n vcc

* full switching of the receiver: 98 % of its load current on one side, the far end swept through
* the driver in 0.2 mV steps of the drive
dc vedge -0.25 0.25 0.2m
let differential_mv = (v(far) - v(far_n)) * 1000
let side_far = v(vcc) - v(r_n)
let side_far_n = v(vcc) - v(r)
let share = side_far / (side_far + side_far_n)
meas dc full_up find differential_mv when share=0.98
meas dc full_down find differential_mv when share=0.02
let full_switch_mv = max(abs(full_up), abs(full_down))
let rule1_mv = 1.5 * full_switch_mv
echo "full_switch_mv = $&full_switch_mv"
echo "rule1_mv = $&rule1_mv"
set rule1 = $&rule1_mv

* delay at 1 GHz with 30 ps ramps, about the edges of a loaded cml_buf, rising then falling, each from the drive and from the driver's
* output to the far end
tran 0.2p 1.1n 0 0.2p
let drive = v(a) - v(a_n)
let driven = v(y) - v(y_n)
let arrived = v(far) - v(far_n)
meas tran rise_in trig drive val=0 rise=1 targ arrived val=0 rise=1
meas tran fall_in trig drive val=0 fall=1 targ arrived val=0 fall=1
meas tran rise_line trig driven val=0 rise=1 targ arrived val=0 rise=1
meas tran fall_line trig driven val=0 fall=1 targ arrived val=0 fall=1
let delay_rise_ps = rise_in * 1e12
let delay_fall_ps = fall_in * 1e12
let line_rise_ps = rise_line * 1e12
let line_fall_ps = fall_line * 1e12
echo "delay_ps = $&delay_rise_ps"
echo "delay_ps = $&delay_fall_ps"
echo "line_delay_ps = $&line_rise_ps"
echo "line_delay_ps = $&line_fall_ps"

* Search the 2 GHz grid from 2 to 120 GHz for the highest passing point. The search climbs from
* 20 GHz in 8 GHz steps, or falls back in such steps, until a pass and a failure bracket the limit,
* and then halves the bracket on the grid until the two are one step apart, which takes the pass
* to be monotonic in frequency. Each point runs 16 periods at 40 steps a period. A point passes
* when, over the last 8 periods, the far end crosses zero upward exactly 8 times, and in each
* period its highest value is at least the rule-1 swing and its lowest at most minus it.
* Every transient makes a plot of its own, so the search keeps its state in variables.
alter @vedge[pulse] = [ 0 0 0 1p 1p 1n 2n ]
set grid_low = 2
set grid_high = 120
set grid_step = 2
set climb = 8
set most_points = 24
set ghz = 20
set passed = 0
set failed = 0
set points = 0
set searching = 1
while $searching > 0.5
  let period = 1e-9 / $ghz
  let step = period / 40
  let stop = 16 * period
  let hertz = $ghz * 1e9
  alter @vsine[sin] = [ 0 0.18 $&hertz 0 0 -90 ]
  tran $&step $&stop 0 $&step
  linearize
  let far_mv = (v(far) - v(far_n)) * 1000
  let window = far_mv[320, 640]
  let above = window gt 0
  let rising = above[1, 320] - above[0, 319]
  let crossings = 0
  let index = 0
  while index < 320
    if rising[index] > 0.5
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  let amplitude_mv = 1e6
  let span = 0
  while span < 8
    let first = span * 40
    let last = first + 40
    let peak = vecmax(window[first, last])
    let trough = vecmin(window[first, last])
    let amplitude_mv = min(amplitude_mv, min(peak, -trough))
    let span = span + 1
  end
  echo "point_ghz = $ghz"
  echo "point_crossings = $&crossings"
  echo "point_amplitude_mv = $&amplitude_mv"
  if crossings eq 8 and amplitude_mv ge $rule1
    set passed = $ghz
  else
    set failed = $ghz
  end

  * next point: halve a bracket, or climb or fall back towards one
  let count = $points + 1
  set points = $&count
  let pass_ghz = $passed
  let fail_ghz = $failed
  let here = $ghz
  let next = 0
  if pass_ghz > 0 and fail_ghz > 0
    if fail_ghz - pass_ghz > $grid_step * 1.5
      let next = pass_ghz + $grid_step * floor((fail_ghz - pass_ghz) / (2 * $grid_step))
    end
  else
    if fail_ghz eq 0 and here lt $grid_high
      let next = min(here + $climb, $grid_high)
    end
    if pass_ghz eq 0 and here gt $grid_low
      let next = max(here - $climb, $grid_low)
    end
  end
  if count ge $most_points
    let next = 0
  end
  set ghz = $&next
  let going = next > 0
  set searching = $&going
end

* max_ghz is the highest passing point, up to one step under the true limit. A search without a
* pass and a failure one step apart gives no figure, and the failed measure voids the run.
let pass_ghz = $passed
let fail_ghz = $failed
if pass_ghz eq 0 or fail_ghz eq 0 or fail_ghz - pass_ghz > $grid_step * 1.5
  echo "line_cml_buf: no pass and failure one step apart (last pass $passed GHz, failure $failed GHz)"
  meas tran no_limit when far_mv=1e9
  let max_ghz = no_limit
else
  let max_ghz = pass_ghz
  echo "passed_ghz = $passed"
  echo "failed_ghz = $failed"
  echo "max_ghz = $&max_ghz"
end
.endc
.end
