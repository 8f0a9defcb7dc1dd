* slew: rising and falling slew rates of the loaded unity-gain follower, input steps between 0.65 and 2.65 V
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* FOLLOWER
* The input rises at 0.5 us and falls at 3 us, each in 1 ns.
VIN inp 0 pulse(0.65 2.65 0.5u 1n 1n 2.5u 10u)
Xdut inp out out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

.control
tran 2n 5.5u 0 2n

* FOLLOWING
* An absent or dead follower leaves out at VDD/2 through the load, between the 20 and 80 % levels. So
* the slopes count only where out sits within 20 mV of the input just before each edge and at the end.
meas tran before_rise_v find v(out) at = 0.49u
meas tran before_fall_v find v(out) at = 2.99u
meas tran end_v find v(out) at = 5.5u
let low_miss = abs(before_rise_v - 0.65)
let high_miss = abs(before_fall_v - 2.65)
let end_miss = abs(end_v - 0.65)

* SLOPES
* The 20 and 80 % levels of the 2 V step are 1.05 and 2.25 V; each edge is taken after its own input edge.
if low_miss < 0.02 and high_miss < 0.02 and end_miss < 0.02
  meas tran rise_s trig v(out) val = 1.05 td = 0.5u rise = 1 targ v(out) val = 2.25 td = 0.5u rise = 1
  meas tran fall_s trig v(out) val = 2.25 td = 3u fall = 1 targ v(out) val = 1.05 td = 3u fall = 1
  let rise_vus = 1.2 / rise_s / 1e6
  let fall_vus = 1.2 / fall_s / 1e6
  let rate_vus = rise_vus
  if fall_vus < rate_vus
    let rate_vus = fall_vus
  end
  echo "rise_vus = $&rise_vus"
  echo "fall_vus = $&fall_vus"
  echo "rate_vus = $&rate_vus"
else
  echo "slew: the follower does not follow its input, no figure"
end
.endc

.end
