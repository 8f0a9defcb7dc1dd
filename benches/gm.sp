* gm: variation of the input-stage gm over the common mode from VSS to VDD at both rails and across the takeover, loaded unity-gain follower with its output held at mid-supply
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* FOLLOWER
* VCM sets both inputs to the common mode. ESHIFT in the feedback path from out to fb (the inn pin) adds
* the common mode minus VDD/2, so the loop keeps inn at the common mode and out at VDD/2, and the output
* stage and the load stay at one operating point over the whole sweep. VI and II inject the probe's
* signals; ESHIFT carries no AC, since VCM and VMID carry none.
VCM inp 0 dc {vdd/2}
Xdut inp fb out vdd 0 laven_opamp
VI fb shifted dc 0 ac 0
ESHIFT shifted out inp mid 1
II 0 out dc 0 ac 0
RL out mid 10k
CL out mid 10p

* METHOD
* The figure is read from the loop-gain crossover. With the output stage fixed, the crossover is set by
* the input-stage gm over the Miller capacitance, so its spread over the common mode stands for the spread
* of gm. The second pole near the crossover makes the crossover move less than gm does, so the figure
* reads a little below the spread of the pairs' own gm. The loop gain comes from Middlebrook's double
* injection, as in the loop bench: VI injects a voltage, II a current into out, and
* T = (Tv Ti - 1) / (Tv + Ti + 2) is written multiplied through by -i(VI).

* RAILS
* VCM takes inp to exactly 0 V at the first step and to VDD at the last (the corners' VDD of 3.0 and
* 3.3 V are whole steps), and ESHIFT takes inn with it, while out stays at VDD/2. At 0 V the NMOS pair is
* cut off, its gates at VSS, and at VDD the PMOS pair, its gates at VDD, so each end point is the gm of
* the one pair left, with the tail current the current switch gives it. An amplifier whose input stage
* gives out before a rail loses its loop there, and the bench prints no figure.

* POINTS
* This short form measures the two rails and the band from VDD - 1.9 V to VDD - 0.9 V in 0.1 V steps, 13
* of the 34 points of gm_full.sp at 3.3 V. The current switch's gate is referenced to VDD, so the band
* follows VDD. Between the band and each rail one pair works alone and its crossover runs monotonically,
* so the least and the most lie in the band or at a rail. Each point is the same analysis as in
* gm_full.sp, so the short form can only miss an extreme, and then it reads low.

* SOLVER
* KLU ran this bench 2.3 times faster on the extracted groups. It is set here rather than for every
* bench because ngspice 45 refuses .noise under KLU.
.option klu

.control
* The sweep's own vectors live in the const plot, which every analysis plot reads. They are made there
* first, because let writes const.NAME only when NAME already exists in it.
setplot const
let supply = 0
let steps = 0
let step = 0
let common_mode = 0
let held = 0
let counted = 0
let least_hz = 0
let most_hz = 0
let least_at_v = 0
let most_at_v = 0
let band_first = 0
let band_last = 0
let wanted = 0
op
let const.supply = v(vdd)
let const.steps = floor(supply / 0.1 + 0.5)
let top = steps * 0.1
let const.band_first = steps - 19
let const.band_last = steps - 9
let const.wanted = band_last - band_first + 3
if band_first < 1
  echo "gm: VDD of $&supply V leaves no room for the band below it"
  let const.steps = -2
end

* OPERATING POINTS
* One DC sweep gives out at every common mode; a step counts only where out sits within 50 mV of VDD/2.
dc vcm 0 $&top 0.1
set sweep_plot = $curplot
let points = length(v(out))
if points <> steps + 1
  echo "gm: the DC sweep gave $&points points, not one a step"
  let const.steps = -2
end

* SWEEP
* A step counts only where out is held, the loop gain is positive at 1 Hz and it falls through 0 dB.
while step <= steps
  let const.common_mode = step * 0.1
  let const.held = abs({$sweep_plot}.v(out)[step] - supply / 2)
  alter @vcm[dc] = $&common_mode

  * VOLTAGE INJECTION
  alter @ii[acmag] = 0
  alter @vi[acmag] = 1
  ac dec 20 1 1g
  set voltage_plot = $curplot
  let tv = -v(out) / v(fb)

  * CURRENT INJECTION
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 20 1 1g
  let tv = {$voltage_plot}.tv
  let loop = (tv * (1 + i(vi)) + i(vi)) / (1 - i(vi) * (1 + tv))
  let gain_db = db(loop)
  let crossover_hz = -1
  if held < 0.05 and real(loop[0]) > 0
    meas ac crossover_hz when gain_db = 0 fall = 1
  end
  if crossover_hz > 0
    if counted = 0 or crossover_hz < least_hz
      let const.least_hz = crossover_hz
      let const.least_at_v = common_mode
    end
    if counted = 0 or crossover_hz > most_hz
      let const.most_hz = crossover_hz
      let const.most_at_v = common_mode
    end
    let const.counted = counted + 1
  else
    echo "gm: the follower with its inputs at $&common_mode V is off its level, lacks negative feedback at 1 Hz or never falls through 0 dB"
  end
  destroy $voltage_plot
  destroy $curplot
  if step = 0
    let const.step = band_first
  else
    if step = band_last
      let const.step = steps
    else
      let const.step = step + 1
    end
  end
end

* FIGURES
if counted = wanted
  let least_mhz = least_hz / 1e6
  let most_mhz = most_hz / 1e6
  let variation_pct = 100 * (most_hz - least_hz) / least_hz
  echo "least_mhz = $&least_mhz"
  echo "least_at_v = $&least_at_v"
  echo "most_mhz = $&most_mhz"
  echo "most_at_v = $&most_at_v"
  echo "variation_pct = $&variation_pct"
else
  echo "gm: $&counted of $&wanted common modes measured, no variation_pct"
end
.endc

.end
