* startup: time after a 100 us supply ramp until the loaded follower settles within 10 mV of its input
* written by hand

* SUPPLY
* Only the cell's vdd ramps, from 0 to {vdd} in 100 us; the load returns to a fixed VDD/2.
VDD vdd 0 pwl(0 0 100u {vdd})
VMID mid 0 {vdd/2}

* FOLLOWER
* inp sits at 1.0 V, away from the VDD/2 that the load alone would leave on the output.
VIN inp 0 1.0
Xdut inp out out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

* SOLVER
* At the default reltol of 1e-3 the transient stops on a too-small time step at the reference's node vna
* as it starts (ff_cold at this maximum step).
.option reltol=1e-4

.control
tran 0.1u 250u 0 0.1u
let ramp = 100u
let stop = 250u

* SETTLING
* The output counts as settled only if it is inside the band at the end of the run: a dead amplifier
* can pass through the band during the ramp. Then the figure is the time of the last entry into the
* band after the ramp, or 0 when that entry lies within the ramp. Outside the band at the end, the
* figure is the whole time after the ramp.
let error = abs(v(out) - v(inp))
let last = length(time) - 1
if time[last] < stop - 1n
  echo "startup: the transient stopped before the end of the run, no figure"
else
  let settle_us = 1e6 * (stop - ramp)
  if error[last] < 0.01
    let entered = 0
    meas tran entered when error = 0.01 fall = last
    let settle_us = 1e6 * (entered - ramp)
    if settle_us < 0
      let settle_us = 0
    end
  else
    echo "startup: v(out) is outside the 10 mV band around inp at the end of the run"
  end
  echo "settle_us = $&settle_us"
end
.endc

.end
