* cmrr: common-mode rejection at 10 Hz of the loaded unity-gain follower at mid-supply
* written by hand

* SUPPLY
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* FOLLOWER
* VCM_P and VCM_N put the same AC voltage in series with both inputs, VCM_N in the feedback path from
* out to inn. With a differential gain A and a common-mode gain Acm, the output is Acm / (1 + A - Acm / 2)
* of the common-mode voltage, near Acm / A, so the rejection is the common-mode voltage over the output.
VIN source 0 dc {vdd/2} ac 0
VCM_P inp source dc 0 ac 0
VCM_N inn out dc 0 ac 0
Xdut inp inn out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p

.control
* FOLLOWING
* An absent or dead follower passes no common mode either and would read as perfect rejection. So the
* figure counts only where the follower passes its input: the gain from VIN to out at 10 Hz must lie
* within 10 % of 1.
alter @vin[acmag] = 1
ac lin 1 10 10
let gain = mag(v(out))
set check_plot = $curplot

* COMMON MODE
alter @vin[acmag] = 0
alter @vcm_p[acmag] = 1
alter @vcm_n[acmag] = 1
ac lin 1 10 10
let gain = {$check_plot}.gain
if gain > 0.9 and gain < 1.1
  let dc_db = -db(v(out))
  echo "dc_db = $&dc_db"
else
  echo "cmrr: the follower does not follow its input, no figure"
end
.endc

.end
