* pair: input offset of the NMOS and PMOS pairs, at equal drain currents
* written by hand

* SUPPLY
VDD vdd 0 {vdd}

* BALANCE
* Each pair has an ideal 20 uA tail and equal 100 kOhm loads. VDIFF lifts INN of both pairs above
* INP in a DC sweep of +-50 mV, and the offset is V(INP) - V(INN) where the two drain voltages cross,
* interpolated between the sweep points. A stronger MA gives a negative offset in the NMOS pair and a
* positive one in the PMOS pair. A high-gain loop was tried first; on the extracted pair_n the
* operating point settled with INN at kilovolts, so the sweep is used.
VDIFF diff 0 0

* PAIR_N, inputs at VDD/2, loads from VDD
VINP_N inp_n 0 {vdd/2}
EINN_N inn_n inp_n diff 0 1
Xpair_n inp_n inn_n da_n db_n tail_n 0 pair_n
ITAIL_N tail_n 0 20u
RA_N vdd da_n 100k
RB_N vdd db_n 100k

* PAIR_P, inputs at VDD/2, loads to VSS
VINP_P inp_p 0 {vdd/2}
EINN_P inn_p inp_p diff 0 1
Xpair_p inp_p inn_p da_p db_p tail_p vdd pair_p
ITAIL_P vdd tail_p 20u
RA_P da_p 0 100k
RB_P db_p 0 100k

.control
dc VDIFF -0.05 0.05 0.0005
let step = v(diff)
let last = length(step) - 1
let counted = 0

* OFFSETS, each counted only where the drain voltages cross inside the sweep with 5 to 15 uA a side
let difference = v(da_n) - v(db_n)
let k = 0
let crossing = -1
while k < last
  if crossing < 0 and difference[k] * difference[k + 1] <= 0 and difference[k] <> difference[k + 1]
    let crossing = k
  end
  let k = k + 1
end
if crossing >= 0
  let at = step[crossing] - difference[crossing] * (step[crossing + 1] - step[crossing]) / (difference[crossing + 1] - difference[crossing])
  let vos_n_mv = -1000 * at
  let ia = (v(vdd)[crossing] - v(da_n)[crossing]) / 100k
  if ia > 5u and ia < 15u
    echo "vos_n_mv = $&vos_n_mv"
    let counted = counted + 1
  else
    echo "pair_n: drain current outside 5 to 15 uA at balance, not measured"
  end
else
  echo "pair_n: no balance inside +-50 mV, not measured"
end

let difference = v(da_p) - v(db_p)
let k = 0
let crossing = -1
while k < last
  if crossing < 0 and difference[k] * difference[k + 1] <= 0 and difference[k] <> difference[k + 1]
    let crossing = k
  end
  let k = k + 1
end
if crossing >= 0
  let at = step[crossing] - difference[crossing] * (step[crossing + 1] - step[crossing]) / (difference[crossing + 1] - difference[crossing])
  let vos_p_mv = -1000 * at
  let ia = v(da_p)[crossing] / 100k
  if ia > 5u and ia < 15u
    echo "vos_p_mv = $&vos_p_mv"
    let counted = counted + 1
  else
    echo "pair_p: drain current outside 5 to 15 uA at balance, not measured"
  end
else
  echo "pair_p: no balance inside +-50 mV, not measured"
end

* FIGURE
* signoff takes one value of vos_mv a sample for a statistic, so the figure is the offset of the pair
* with the larger magnitude, with its sign. For offsets centred on zero, its sigma lies between the
* larger of the two pairs' sigmas and the root of the sum of their squares; vos_n_mv and vos_p_mv
* show each pair apart.
if counted = 2
  if abs(vos_n_mv) >= abs(vos_p_mv)
    echo "vos_mv = $&vos_n_mv"
  else
    echo "vos_mv = $&vos_p_mv"
  end
else
  echo "pair: only $&counted of 2 pairs measured, no figure"
end
.endc

.end
