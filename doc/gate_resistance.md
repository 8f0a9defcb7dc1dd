# Gate resistance of the laven_mos size grid

The table gives the gate resistance of some cells of the size grid in three ways, all in ohm. The hand model of laven/noise.py adds the distributed resistance of the silicided gate poly, the gate contacts of every finger end in parallel and the Metal1 strap as the pin sees it. The PSP formula is the kit card's rshg (Wf / 6 + xgw) / (2 L nf) + rint / (Wf L nf) + rgo as laven/noise.py writes it, and PSP op rg is the rg that ngspice prints at the operating point of the kit device of the same W, L and ng on the tt models. The rc extraction is the resistance of the Rw network of the extracted cell from pin G to the gates of its active devices joined into one node. Dummies and capacitors are left out.

| cell | device | finger (um) | L (um) | nf | gate contacts | hand distributed | hand contacts | hand strap | hand total | PSP formula | PSP op rg | rc extraction |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| grid_n01 | nmos | 0.3 | 0.45 | 1 | one-ended | 1.56 | 15.00 | 0.06 | 16.62 | 61.19 | 59.66 | 15.00 |
| grid_n04 | nmos | 1 | 0.45 | 16 | two-ended | 0.08 | 0.47 | 1.03 | 1.58 | 35.80 | 35.75 | 1.27 |
| grid_n06 | nmos | 1 | 10 | 1 | two-ended | 0.06 | 0.26 | 0.76 | 1.08 | 35.58 | 35.57 | 0.79 |
| grid_n07 | nmos | 10 | 0.45 | 1 | two-ended | 12.96 | 7.50 | 0.09 | 20.55 | 74.94 | 72.61 | 8.53 |
| grid_n08 | nmos | 10 | 1 | 3 | one-ended | 7.78 | 1.67 | 0.53 | 9.97 | 40.99 | 40.81 | 1.81 |
| grid_p07 | pmos | 10 | 0.4 | 1 | two-ended | 14.58 | 7.50 | 0.09 | 22.17 | 103.33 | 103.72 | 8.53 |

The extraction comes from `signoff extract signoff/laven_mos.toml` (signoff 1.6c) of 2026-12-24, typed by doc/gate_resistance.py.
