* psrr: rejection of a ripple on VDD and on VSS at 100 kHz, loaded unity-gain follower at mid-supply
* written by hand

* SUPPLIES
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VIN inp 0 dc {vdd/2} ac 0

* VDD RIPPLE
* Only the cell's vdd pin moves; the input and the load return to the clean sources.
VDD_RIPPLE vdd_ripple 0 dc {vdd} ac 0
Xvdd inp out_vdd out_vdd vdd_ripple 0 laven_opamp
RL_VDD out_vdd mid 10k
CL_VDD out_vdd mid 10p

* VSS RIPPLE
* Only the cell's vss pin moves; the input and the load stay on the clean ground.
VSS_RIPPLE vss_ripple 0 dc 0 ac 0
Xvss inp out_vss out_vss vdd vss_ripple laven_opamp
RL_VSS out_vss mid 10k
CL_VSS out_vss mid 10p

.control
* FOLLOWING
* An absent or dead follower passes no ripple and would read as perfect rejection. So each figure
* counts only where the follower passes its input: the gain from inp to out at 100 kHz must lie
* within 10 % of 1.
alter @vin[acmag] = 1
ac lin 1 100k 100k
let gain_vdd = mag(v(out_vdd))
let gain_vss = mag(v(out_vss))
set check_plot = $curplot

* RIPPLE
alter @vin[acmag] = 0
alter @vdd_ripple[acmag] = 1
alter @vss_ripple[acmag] = 1
ac lin 1 100k 100k
let gain_vdd = {$check_plot}.gain_vdd
let gain_vss = {$check_plot}.gain_vss
if gain_vdd > 0.9 and gain_vdd < 1.1
  let vdd_100k_db = db(v(vdd_ripple) / v(out_vdd))
  echo "vdd_100k_db = $&vdd_100k_db"
else
  echo "psrr: the follower on the VDD ripple does not follow its input, no figure"
end
if gain_vss > 0.9 and gain_vss < 1.1
  let vss_100k_db = db(v(vss_ripple) / v(out_vss))
  echo "vss_100k_db = $&vss_100k_db"
else
  echo "psrr: the follower on the VSS ripple does not follow its input, no figure"
end
.endc

.end
