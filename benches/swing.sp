* swing: distance from each rail to where the open-loop gain falls 6 dB below its mid-supply value
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* INVERTING AMPLIFIER OF GAIN -1
* inp is held at VDD/2, so the open-loop gain is -dVout / d(v(inn) - v(inp)) along the sweep.
VIN in 0 0
RIN in inn 100k
RFB inn out 100k
Xdut mid inn out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

.control
op
let rail = v(vdd)

* SWEEP
* Input steps of 1 mV move the output by 1 mV while the amplifier holds its gain, from VDD down to VSS.
dc vin 0 $&rail 1m
let top = v(vdd)[0]
let half = top / 2
let gain = -deriv(v(out)) / deriv(v(inn) - v(mid))
let closed = deriv(v(out))

* MID-SUPPLY GAIN
* A dead or absent amplifier also passes VDD/2 on the output, so the figures count only where the
* closed-loop gain at VDD/2 lies within 10 % of -1.
let vin_mid = -1
meas dc vin_mid when v(out) = $&half cross = 1
let closed_mid = 0
if vin_mid >= 0
  meas dc closed_mid find closed at = $&vin_mid
  meas dc gain_mid find gain at = $&vin_mid
end

* GAPS
* Going outward from VDD/2: the low side is the first 6 dB point above vin_mid in the sweep, the high
* side the last one below it. A side whose gain never falls 6 dB has no crossing and prints nothing.
if closed_mid < -0.9 and closed_mid > -1.1
  let floor = gain_mid * 10^(-6 / 20)
  let vin_low = -1
  let vin_high = -1
  meas dc vin_low when gain = $&floor cross = 1 from = $&vin_mid
  meas dc vin_high when gain = $&floor cross = last to = $&vin_mid
  if vin_low >= 0
    meas dc out_low find v(out) at = $&vin_low
    let low_gap_v = out_low
    echo "low_gap_v = $&low_gap_v"
  else
    echo "swing: the gain never falls 6 dB between VDD/2 and VSS, no low_gap_v"
  end
  if vin_high >= 0
    meas dc out_high find v(out) at = $&vin_high
    let high_gap_v = top - out_high
    echo "high_gap_v = $&high_gap_v"
  else
    echo "swing: the gain never falls 6 dB between VDD/2 and VDD, no high_gap_v"
  end
else
  echo "swing: the closed-loop gain at VDD/2 is not within 10 % of -1, no figure"
end
.endc

.end
