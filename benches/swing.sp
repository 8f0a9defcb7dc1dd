* swing: distance from each rail to where the open-loop gain falls 6 dB below its mid-supply value
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* INVERTING AMPLIFIER OF GAIN -1
* inp is held at VDD/2, so the open-loop gain is -dVout / d(v(inn) - v(inp)) along the sweep.
VIN in 0 {vdd/2}
RIN in inn 100k
RFB inn out 100k
Xdut mid inn out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

.control
* OPERATING POINT
* VIN rests at VDD/2, where a working amplifier is linear and its operating point converges. Each sweep
* then steps outward from just inside mid-supply, one point from the last, so no operating point is
* sought with the amplifier driven into a rail.
op
let into_high = v(vdd) / 2 + 5m

* TOWARD VDD
* VIN falls in 1 mV steps from 5 mV above VDD/2 to VSS, and the output rises from VDD/2 to VDD.
dc vin $&into_high 0 -1m
let top = v(vdd)[0]
let half = top / 2
let gain = -deriv(v(out)) / deriv(v(inn) - v(mid))
let closed = deriv(v(out))

* A dead or absent amplifier also passes VDD/2 on the output, so the figures count only where the
* closed-loop gain at VDD/2 lies within 10 % of -1. The gap is the first 6 dB point going outward, and a
* side whose gain never falls 6 dB has no crossing and prints nothing.
* The gap is taken where the gain falls through the floor. On the extracted netlist the derivative at the
* first point of a sweep once read below the floor, and a crossing of either sense put the gap at VDD/2.
let closed_mid = 0
meas dc closed_mid find closed when v(out) = $&half cross = 1
if closed_mid < -0.9 and closed_mid > -1.1
  meas dc gain_mid find gain when v(out) = $&half cross = 1
  let floor = gain_mid * 10^(-6 / 20)
  let out_high = -1
  meas dc out_high find v(out) when gain = $&floor fall = 1
  if out_high >= 0
    let high_gap_v = top - out_high
    echo "high_gap_v = $&high_gap_v"
  else
    echo "swing: the gain never falls 6 dB between VDD/2 and VDD, no high_gap_v"
  end
else
  echo "swing: the closed-loop gain at VDD/2 is not within 10 % of -1, no high_gap_v"
end

* TOWARD VSS
* VIN rises in 1 mV steps from 5 mV below VDD/2 to VDD, and the output falls from VDD/2 to VSS.
let into_low = half - 5m
dc vin $&into_low $&top 1m
let top = v(vdd)[0]
let half = top / 2
let gain = -deriv(v(out)) / deriv(v(inn) - v(mid))
let closed = deriv(v(out))
let closed_mid_low = 0
meas dc closed_mid_low find closed when v(out) = $&half cross = 1
if closed_mid_low < -0.9 and closed_mid_low > -1.1
  meas dc gain_mid_low find gain when v(out) = $&half cross = 1
  let floor = gain_mid_low * 10^(-6 / 20)
  let out_low = -1
  meas dc out_low find v(out) when gain = $&floor fall = 1
  if out_low >= 0
    let low_gap_v = out_low
    echo "low_gap_v = $&low_gap_v"
  else
    echo "swing: the gain never falls 6 dB between VDD/2 and VSS, no low_gap_v"
  end
else
  echo "swing: the closed-loop gain at VDD/2 is not within 10 % of -1, no low_gap_v"
end
.endc

.end
