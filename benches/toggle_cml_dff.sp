toggle_cml_dff: cml_dff as a divide-by-two under a sine clock, its highest passing frequency found by bisection

* supplies and bias
Vsupply vcc 0 dc {vdd}
Vvbb vbb 0 dc {vdd - 0.18}
Xbias vcs vbb vcc 0 bias_vcs

* Differential sine clock at L1, each side VCC - 0.18 V +- 0.18 V. It starts at its low peak, so the
* operating point is a settled divider state; the sweep alters its frequency.
Vcm cm 0 dc {vdd - 0.18}
Vclk clk cm dc -0.18 sin(0 0.18 20g 0 0 -90)
Eclk_n clk_n cm clk cm -1

* The divider feeds Q back into D_N and Q_N into D. Its load is the next stage of a divider
* chain, as in the divide-by-16 of the demonstrator: a second divider clocked by Q and Q_N.
Xdut q_n q clk clk_n q q_n vcs vbb vcc 0 cml_dff
Xnext next_n next q q_n next next_n vcs vbb vcc 0 cml_dff

* The receiver for rule 1 is a pair like the one the divider drives, the clock or data pair of a
* next stage: one-unit switches on two unit tails (2 mA), the densest receiving pair of the
* library. It is built from kit devices with the fill of a one-level switch, unloaded, on the
* same VCS, where a load's base current would tilt the side share.
.subckt receiver_pair vcc a an y yn vcs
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
Vreceiver receiver cm dc 0
Ereceiver_n receiver_n cm receiver cm -1
Xreceiver vcc receiver receiver_n receiver_y receiver_y_n vcs receiver_pair

* A divider has no reset and the circuit is symmetric in Q and Q_N, so each transient starts from
* both dividers held at Q low rather than from a balanced operating point.
.ic v(q)={vdd - 0.36} v(q_n)={vdd} v(next)={vdd - 0.36} v(next_n)={vdd}

.control
set num_threads = 1
save q q_n clk clk_n vcc receiver receiver_n receiver_y receiver_y_n
* the divider's inner nodes, for the collector-emitter voltage of every device while it toggles
save xdut.ck2 xdut.ckn2 xdut.mt xdut.mh xdut.me xdut.m xdut.m_n xdut.mtc xdut.mte
save xdut.st xdut.sh xdut.se xdut.stc xdut.ste

* full switching of the receiver: 98 % of its current on one side, 1 mV steps of the differential
dc vreceiver -0.3 0.3 0.5m
let differential_mv = (v(receiver) - v(receiver_n)) * 1000
let drop_y = v(vcc) - v(receiver_y)
let drop_y_n = v(vcc) - v(receiver_y_n)
let share = drop_y_n / (drop_y + drop_y_n)
meas dc full_up find differential_mv when share=0.98
meas dc full_down find differential_mv when share=0.02
let full_switch_mv = max(abs(full_up), abs(full_down))
let rule1_mv = 1.5 * full_switch_mv
echo "full_switch_mv = $&full_switch_mv"
echo "rule1_mv = $&rule1_mv"
set rule1 = $&rule1_mv

* Search the 2 GHz grid from 20 to 200 GHz for the highest passing point. The search climbs from
* 40 GHz in 16 GHz steps, or falls back in such steps, until a pass and a failure bracket the limit,
* and then halves the bracket on the grid until the two are one step apart. It takes the divider's
* pass to be monotonic in frequency. Each point runs 24 clock periods at 80 steps a period. A
* point passes when, over the last 8 periods, Q - Q_N crosses zero upward exactly 4 times, and in
* each of the 4 spans of two periods its highest value is at least the rule-1 swing and its lowest
* at most minus it. At 16 periods and 40 steps the two-unit divider read 0.7 mV under its settled
* amplitude at 70 GHz and tt, past the 0.2 mV by which it clears rule 1 there.
* Every transient makes a plot of its own, where the vectors of the last one are gone, so the
* search keeps its state in variables.
set grid_low = 20
set grid_high = 200
set grid_step = 2
set climb = 16
set most_points = 20
set ghz = 40
set passed = 0
set failed = 0
set points = 0
set searching = 1
set vce_worst = 0
while $searching > 0.5
  let period = 1e-9 / $ghz
  let step = period / 80
  let stop = 24 * period
  let hertz = $ghz * 1e9
  alter @vclk[sin] = [ 0 0.18 $&hertz 0 0 -90 ]
  tran $&step $&stop 0 $&step
  linearize
  let output = (v(q) - v(q_n)) * 1000
  let window = output[1280, 1920]

  * largest collector-emitter voltage of any device over the whole run
  let vce = vector(16)
  let vce[0] = vecmax(v(vcc) - v(xdut.ck2))
  let vce[1] = vecmax(v(vcc) - v(xdut.ckn2))
  let vce[2] = vecmax(v(xdut.mt) - v(xdut.me))
  let vce[3] = vecmax(v(xdut.mh) - v(xdut.me))
  let vce[4] = vecmax(v(xdut.m_n) - v(xdut.mt))
  let vce[5] = vecmax(v(xdut.m) - v(xdut.mt))
  let vce[6] = vecmax(v(xdut.m_n) - v(xdut.mh))
  let vce[7] = vecmax(v(xdut.m) - v(xdut.mh))
  let vce[8] = vecmax(v(xdut.mtc) - v(xdut.mte))
  let vce[9] = vecmax(v(xdut.st) - v(xdut.se))
  let vce[10] = vecmax(v(xdut.sh) - v(xdut.se))
  let vce[11] = vecmax(v(q_n) - v(xdut.st))
  let vce[12] = vecmax(v(q) - v(xdut.st))
  let vce[13] = vecmax(v(q_n) - v(xdut.sh))
  let vce[14] = vecmax(v(q) - v(xdut.sh))
  let vce[15] = vecmax(v(xdut.stc) - v(xdut.ste))
  let vce_now = max($vce_worst, vecmax(vce))
  set vce_worst = $&vce_now
  let above = window gt 0
  let rising = above[1, 640] - above[0, 639]
  let crossings = 0
  let index = 0
  while index < 640
    if rising[index] > 0.5
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  let amplitude_mv = 1e6
  let span = 0
  while span < 4
    let first = span * 160
    let last = first + 160
    let peak = vecmax(window[first, last])
    let trough = vecmin(window[first, last])
    let amplitude_mv = min(amplitude_mv, min(peak, -trough))
    let span = span + 1
  end
  echo "point_ghz = $ghz"
  echo "point_crossings = $&crossings"
  echo "point_amplitude_mv = $&amplitude_mv"
  if crossings eq 4 and amplitude_mv ge $rule1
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

* max_ghz is the highest passing point itself, not an interpolation, so it lies up to one step
* under the true limit. A search that finds no pass, no failure, or no two one step apart gives
* no figure: the failed measure below voids the run.
let pass_ghz = $passed
let fail_ghz = $failed
if pass_ghz eq 0 or fail_ghz eq 0 or fail_ghz - pass_ghz > $grid_step * 1.5
  echo "toggle_cml_dff: no pass and failure one step apart (last pass $passed GHz, failure $failed GHz)"
  meas tran no_limit when output=1e9
  let max_ghz = no_limit
else
  let max_ghz = pass_ghz
  echo "passed_ghz = $passed"
  echo "failed_ghz = $failed"
  echo "max_ghz = $&max_ghz"
  echo "vce_max_v = $vce_worst"
end
.endc
.end
