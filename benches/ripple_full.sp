* ripple_full: output disturbance of the loaded unity-gain follower at mid-supply from 1.2 V logic current pulses on a shared ground, ten settled pulses
* written by hand

* SUPPLY
* VDD, the input and the load return to the clean ground 0; only the cell's vss pin sits on the shared one.
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* SHARED GROUND
* 0.5 ohm and 1 nH from the shared ground to the clean one, which also carry the current of the logic on
* its 1.2 V supply: 5 mA pulses, 0.2 ns edges, 1 ns wide at the top, every 10 ns.
RGND shared wire 0.5
LGND wire 0 1n
VLOGIC logic 0 1.2
ILOGIC logic shared pulse(0 5m 10n 0.2n 0.2n 1n 10n)

* FOLLOWER
VIN inp 0 dc {vdd/2} ac 0
Xdut inp out out vdd shared laven_opamp
RL out mid 10k
CL out mid 10p

* SOLVER
* KLU ran this bench 2.3 times faster on the extracted groups. It is set here rather than for every
* bench because ngspice 45 refuses .noise under KLU.
.option klu

.control
* FOLLOWING
* An absent or dead follower leaves out at VDD/2 through the load, which reads as no ripple. So the figure
* counts only where the follower passes its input: the gain from inp to out at 100 kHz must lie within
* 10 % of 1.
alter @vin[acmag] = 1
ac lin 1 100k 100k
let gain = mag(v(out))
set check_plot = $curplot

* PULSES
* The time step is held at 10 ps, a twentieth of an edge; 20 ps moves the figure by 3 %. The pulses start
* at 10 ns and the output settles within 100 ns, so the window takes 150 to 250 ns, ten pulses, and a
* window from 1 to 1.5 us gives the same figure within 0.1 %. This is the reference for the short form in
* ripple.sp, which CI runs.
tran 10p 250n 0 10p
meas tran out_pp_v pp v(out) from = 150n to = 250n
let gain = {$check_plot}.gain
if gain > 0.9 and gain < 1.1
  let out_pp_mv = 1000 * out_pp_v
  echo "out_pp_mv = $&out_pp_mv"
else
  echo "ripple: the follower does not follow its input, no figure"
end
.endc

.end
