* loop: open-loop gain, loop-gain crossover and phase margin of the loaded unity-gain follower at three output levels
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* PROBE
* Middlebrook's double injection. In each follower a 0 V source VI from fb (the inn pin) to out breaks
* the feedback path, and a current source II feeds out beside it. One AC run drives VI alone (voltage
* injection), the other II alone (1 A into out, current injection). The first gives Tv = -v(out) / v(fb).
* In the second, with i = i(VI), -i flows from out into the inn pin and 1 + i into the amplifier's output
* and the load, and Ti = (1 + i) / -i. The loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) is written below
* multiplied through by -i, so that an inn pin that draws no current gives T = Tv, not a division by zero.

* LEVELS
* Each output level is set through the input; the load returns to VDD/2 in all three, so at 0.3 V
* the output sinks and at VDD - 0.3 V it sources the load current.

* LOW, output at 0.3 V
VIN_LOW inp_low 0 0.3
Xlow inp_low fb_low out_low vdd 0 laven_opamp
VI_LOW fb_low out_low dc 0 ac 0
II_LOW 0 out_low dc 0 ac 0
RL_LOW out_low mid 10k
CL_LOW out_low mid 10p

* MID, output at VDD/2
VIN_MID inp_mid 0 {vdd/2}
Xmid inp_mid fb_mid out_mid vdd 0 laven_opamp
VI_MID fb_mid out_mid dc 0 ac 0
II_MID 0 out_mid dc 0 ac 0
RL_MID out_mid mid 10k
CL_MID out_mid mid 10p

* HIGH, output at VDD - 0.3 V
VIN_HIGH inp_high 0 {vdd-0.3}
Xhigh inp_high fb_high out_high vdd 0 laven_opamp
VI_HIGH fb_high out_high dc 0 ac 0
II_HIGH 0 out_high dc 0 ac 0
RL_HIGH out_high mid 10k
CL_HIGH out_high mid 10p

.control
op
set op_plot = $curplot

* VOLTAGE INJECTION
alter @vi_low[acmag] = 1
alter @vi_mid[acmag] = 1
alter @vi_high[acmag] = 1
ac dec 20 1 1g
set voltage_plot = $curplot
let tv_low = -v(out_low) / v(fb_low)
let tv_mid = -v(out_mid) / v(fb_mid)
let tv_high = -v(out_high) / v(fb_high)

* CURRENT INJECTION
alter @vi_low[acmag] = 0
alter @vi_mid[acmag] = 0
alter @vi_high[acmag] = 0
alter @ii_low[acmag] = 1
alter @ii_mid[acmag] = 1
alter @ii_high[acmag] = 1
ac dec 20 1 1g
let tv_low = {$voltage_plot}.tv_low
let tv_mid = {$voltage_plot}.tv_mid
let tv_high = {$voltage_plot}.tv_high
let loop_low = (tv_low * (1 + i(vi_low)) + i(vi_low)) / (1 - i(vi_low) * (1 + tv_low))
let loop_mid = (tv_mid * (1 + i(vi_mid)) + i(vi_mid)) / (1 - i(vi_mid) * (1 + tv_mid))
let loop_high = (tv_high * (1 + i(vi_high)) + i(vi_high)) / (1 - i(vi_high) * (1 + tv_high))

* FIGURES AT EACH LEVEL
* A level counts only where its output sits within 50 mV of its input at the operating point, the
* loop gain is positive at 1 Hz (negative feedback, so that the phase starts near 0 and the margin
* is 180 degrees plus the phase at the crossover) and the loop gain falls through 0 dB.
let counted = 0

let gain_low_db = db(loop_low)
let phase_low = 180 / pi * cph(loop_low)
let crossover_low_hz = -1
let held = abs({$op_plot}.v(out_low) - {$op_plot}.v(inp_low))
if held < 0.05 and real(loop_low[0]) > 0
  meas ac crossover_low_hz when gain_low_db = 0 fall = 1
end
if crossover_low_hz > 0
  meas ac phase_low_deg find phase_low at = $&crossover_low_hz
  let ugb_low_mhz = crossover_low_hz / 1e6
  let pm_low_deg = 180 + phase_low_deg
  echo "ugb_low_mhz = $&ugb_low_mhz"
  echo "pm_low_deg = $&pm_low_deg"
  let counted = counted + 1
else
  echo "loop: the follower at 0.3 V is off its level, lacks negative feedback at 1 Hz or never falls through 0 dB, not measured"
end

let gain_mid_db = db(loop_mid)
let phase_mid = 180 / pi * cph(loop_mid)
let crossover_mid_hz = -1
let held = abs({$op_plot}.v(out_mid) - {$op_plot}.v(inp_mid))
if held < 0.05 and real(loop_mid[0]) > 0
  meas ac crossover_mid_hz when gain_mid_db = 0 fall = 1
end
if crossover_mid_hz > 0
  meas ac phase_mid_deg find phase_mid at = $&crossover_mid_hz
  meas ac gain_10hz_db find gain_mid_db at = 10
  let ugb_mid_mhz = crossover_mid_hz / 1e6
  let pm_mid_deg = 180 + phase_mid_deg
  echo "dc_gain_db = $&gain_10hz_db"
  echo "ugb_mid_mhz = $&ugb_mid_mhz"
  echo "pm_mid_deg = $&pm_mid_deg"
  let counted = counted + 1
else
  echo "loop: the follower at VDD/2 is off its level, lacks negative feedback at 1 Hz or never falls through 0 dB, not measured"
end

let gain_high_db = db(loop_high)
let phase_high = 180 / pi * cph(loop_high)
let crossover_high_hz = -1
let held = abs({$op_plot}.v(out_high) - {$op_plot}.v(inp_high))
if held < 0.05 and real(loop_high[0]) > 0
  meas ac crossover_high_hz when gain_high_db = 0 fall = 1
end
if crossover_high_hz > 0
  meas ac phase_high_deg find phase_high at = $&crossover_high_hz
  let ugb_high_mhz = crossover_high_hz / 1e6
  let pm_high_deg = 180 + phase_high_deg
  echo "ugb_high_mhz = $&ugb_high_mhz"
  echo "pm_high_deg = $&pm_high_deg"
  let counted = counted + 1
else
  echo "loop: the follower at VDD - 0.3 V is off its level, lacks negative feedback at 1 Hz or never falls through 0 dB, not measured"
end

* LEAST OF THE THREE
if counted = 3
  let ugb_mhz = ugb_low_mhz
  if ugb_mid_mhz < ugb_mhz
    let ugb_mhz = ugb_mid_mhz
  end
  if ugb_high_mhz < ugb_mhz
    let ugb_mhz = ugb_high_mhz
  end
  let pm_deg = pm_low_deg
  if pm_mid_deg < pm_deg
    let pm_deg = pm_mid_deg
  end
  if pm_high_deg < pm_deg
    let pm_deg = pm_high_deg
  end
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "loop: only $&counted of 3 levels measured, no ugb_mhz or pm_deg"
end
.endc

.end
