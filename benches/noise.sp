* noise: input-referred noise density at 100 kHz of the loaded unity-gain follower at mid-supply
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* FOLLOWER
VIN inp 0 dc {vdd/2} ac 1
Xdut inp out out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

.control
* FOLLOWING
* An absent or dead follower gives no gain from inp to out, and the noise referred through it would be
* meaningless. So the figure counts only where the gain from inp to out at 100 kHz lies within 10 % of 1.
ac lin 1 100k 100k
let gain = mag(v(out))
set check_plot = $curplot

* NOISE
* ngspice prints the spectra as amplitude densities in V/sqrt(Hz); inoise_spectrum is the output
* density divided by the gain from VIN, taken here as it is.
noise v(out) vin lin 1 100k 100k
setplot noise1
let gain = {$check_plot}.gain
if gain > 0.9 and gain < 1.1
  let vn_100k_nv = 1e9 * inoise_spectrum
  echo "vn_100k_nv = $&vn_100k_nv"
else
  echo "noise: the follower does not follow its input, no figure"
end
.endc

.end
