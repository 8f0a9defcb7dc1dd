* dc: quiescent current and output offset of the loaded unity-gain follower at mid-supply
* written by hand

* SUPPLY
* VDD feeds the cell alone, so its current is the cell's, bias included.
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* FOLLOWER
VIN inp 0 dc {vdd/2} ac 1
Xdut inp out out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

.control
* FOLLOWING
* A follower that is absent or dead leaves out at VDD/2 through the load, which reads as no offset and
* little current. So the figures count only where an input step reaches the output: the gain from inp
* to out at 10 Hz must lie within 10 % of 1.
ac lin 1 10 10
let gain = mag(v(out))
set check_plot = $curplot

* FIGURES
op
let gain = {$check_plot}.gain
let iq_ua = -1e6 * i(vdd)
let vos_mv = 1000 * (v(out) - v(inp))
if gain > 0.9 and gain < 1.1
  echo "iq_ua = $&iq_ua"
  echo "vos_mv = $&vos_mv"
else
  echo "dc: the follower does not follow its input, no figure"
end
.endc

.end
