toggle_cml_dff: cml_dff as a divide-by-two under a sine clock, swept upward in frequency to its first failure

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

* The receiver for rule 1, an unloaded cml_buf on the same VCS, where a load's base current
* would tilt the side share
Vreceiver receiver cm dc 0
Ereceiver_n receiver_n cm receiver cm -1
Xreceiver receiver receiver_n receiver_y receiver_y_n vcs vbb vcc 0 cml_buf

* A divider has no reset and the circuit is symmetric in Q and Q_N, so each transient starts from
* both dividers held at Q low rather than from a balanced operating point.
.ic v(q)={vdd - 0.36} v(q_n)={vdd} v(next)={vdd - 0.36} v(next_n)={vdd}

.control
set num_threads = 1
save q q_n vcc receiver receiver_n receiver_y receiver_y_n

* full switching of the receiver: 98 % of its current on one side, 1 mV steps of the differential
dc vreceiver -0.2 0.2 0.5m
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

* Sweep from 20 GHz upward in 2 GHz steps to 200 GHz at most. Each point runs 16 clock periods
* at 40 steps a period. A point passes when, over the last
* 8 periods, Q - Q_N crosses zero upward exactly 4 times, and in each of the 4 spans of two
* periods its highest value is at least the rule-1 swing and its lowest at most minus it.
set passed_ghz = 0
set failed_ghz = 0
foreach ghz 20 22 24 26 28 30 32 34 36 38 40 42 44 46 48 50 52 54 56 58 60 62 64 66 68 70 72 74 76 78 80 82 84 86 88 90 92 94 96 98 100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 130 132 134 136 138 140 142 144 146 148 150 152 154 156 158 160 162 164 166 168 170 172 174 176 178 180 182 184 186 188 190 192 194 196 198 200
  let period = 1e-9 / $ghz
  let step = period / 40
  let stop = 16 * period
  let hertz = $ghz * 1e9
  alter @vclk[sin] = [ 0 0.18 $&hertz 0 0 -90 ]
  tran $&step $&stop 0 $&step
  linearize
  let output = (v(q) - v(q_n)) * 1000
  let window = output[320, 640]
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
  while span < 4
    let first = span * 80
    let last = first + 80
    let peak = vecmax(window[first, last])
    let trough = vecmin(window[first, last])
    let amplitude_mv = min(amplitude_mv, min(peak, -trough))
    let span = span + 1
  end
  echo "point_ghz = $ghz"
  echo "point_crossings = $&crossings"
  echo "point_amplitude_mv = $&amplitude_mv"
  if crossings eq 4 and amplitude_mv ge $rule1
    set passed_ghz = $ghz
  else
    set failed_ghz = $ghz
    break
  end
end

* max_ghz is the last passing point itself, not an interpolation, so it lies up to one step
* under the true limit. A sweep that fails at its first point or never fails gives no figure:
* the failed measure below voids the run.
if $passed_ghz eq 0 or $failed_ghz eq 0
  echo "toggle_cml_dff: no pass and failure one step apart (last pass $passed_ghz GHz, failure $failed_ghz GHz)"
  meas tran no_limit when output=1e9
  let max_ghz = no_limit
else
  let max_ghz = $passed_ghz
  echo "max_ghz = $&max_ghz"
end
.endc
.end
