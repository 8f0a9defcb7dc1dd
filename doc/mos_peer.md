# laven_mos size grid against the kit's PCells

Each size of the grid is drawn a second time as the kit's own PCell of the SG13_dev library, nmosHV or pmosHV with w the total width and l and ng as in the grid, and both are extracted by `signoff extract` with wire resistance (parasitics = "rc"). The PCell draws the device alone, with pin shapes but no labels, and no gate strap, body tie or dummies. For extraction each peer gets a Metal1 label S or D on each of its Metal1 strips, a head on each gate finger (the poly carried past the strips to one contact under a Metal1 pad of the minimum area, labelled G) and a body tie labelled B below the device, drawn by laven/taps.py across the width of the diffusion: a ptap in pSD for nmosHV, an ntap in added NWell for pmosHV, both under ThickGateOx. The PCell leaves the pieces of D, G and S apart, so the peers' configuration names them `joined` and signoff takes them as joined by the level above; the extraction is otherwise that of signoff/laven_mos.toml. The peers were not checked by DRC.

Each cell of the table holds ours / peer. W, AS, AD, PS and PD are summed over the active fingers, and dummies, whose gate, source and drain are on one net, are left out. AS and PS are those of the terminal on net S, whichever end of a finger Magic writes first. The wiring capacitance is the sum of every Cw of the extracted netlist, and the ratio is ours over the peer's.

| size | device | gate | dummies | W (um) | L (um) | nf | AS (um2) | AD (um2) | PS (um) | PD (um) | wiring (fF) | wiring ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| grid_n01 | nmos | one-ended | no | 0.3 / 0.3 | 0.45 / 0.45 | 1 / 1 | 0.102 / 0.102 | 0.102 / 0.102 | 1.28 / 1.28 | 1.28 / 1.28 | 0.75 / 0.30 | 2.45 |
| grid_n02 | nmos | two-ended | yes | 0.6 / 0.6 | 1 / 1 | 2 / 2 | 0.114 / 0.204 | 0.114 / 0.114 | 1.36 / 2.56 | 1.36 / 1.36 | 4.34 / 0.72 | 6.04 |
| grid_n03 | nmos | one-ended | yes | 0.9 / 0.9 | 10 / 10 | 3 / 3 | 0.171 / 0.216 | 0.171 / 0.216 | 2.04 / 2.64 | 2.04 / 2.64 | 24.24 / 6.54 | 3.71 |
| grid_n04 | nmos | two-ended | yes | 16 / 16 | 0.45 / 0.45 | 16 / 16 | 3.040 / 3.340 | 3.040 / 3.040 | 22.08 / 24.68 | 22.08 / 22.08 | 15.11 / 4.68 | 3.22 |
| grid_n05 | nmos | one-ended | no | 2 / 2 | 0.45 / 0.45 | 2 / 2 | 0.680 / 0.680 | 0.380 / 0.380 | 5.36 / 5.36 | 2.76 / 2.76 | 1.64 / 0.73 | 2.24 |
| grid_n06 | nmos | two-ended | no | 1 / 1 | 10 / 10 | 1 / 1 | 0.340 / 0.340 | 0.340 / 0.340 | 2.68 / 2.68 | 2.68 / 2.68 | 6.81 / 3.03 | 2.25 |
| grid_n07 | nmos | two-ended | no | 10 / 10 | 0.45 / 0.45 | 1 / 1 | 3.400 / 3.400 | 3.400 / 3.400 | 20.68 / 20.68 | 20.68 / 20.68 | 6.68 / 2.27 | 2.94 |
| grid_n08 | nmos | one-ended | yes | 30 / 30 | 1 / 1 | 3 / 3 | 5.700 / 7.200 | 5.700 / 7.200 | 31.14 / 41.44 | 31.14 / 41.44 | 13.82 / 6.75 | 2.05 |
| grid_n09 | nmos | two-ended | yes | 20 / 20 | 10 / 10 | 2 / 2 | 3.800 / 6.800 | 3.800 / 3.800 | 20.76 / 41.36 | 20.76 / 20.76 | 67.20 / 24.17 | 2.78 |
| grid_n10 | nmos | one-ended | no | 17 / 17 | 1 / 1 | 17 / 17 | 3.380 / 3.380 | 3.380 / 3.380 | 24.76 / 24.76 | 24.76 / 24.76 | 15.73 / 7.46 | 2.11 |
| grid_n11 | nmos | two-ended | yes | 4 / 4 | 1.05 / 1.05 | 4 / 4 | 0.760 / 1.060 | 0.760 / 0.760 | 5.52 / 8.12 | 5.52 / 5.52 | 7.30 / 1.93 | 3.78 |
| grid_p01 | pmos | one-ended | no | 0.3 / 0.3 | 0.4 / 0.4 | 1 / 1 | 0.102 / 0.102 | 0.102 / 0.102 | 1.28 / 1.28 | 1.28 / 1.28 | 0.77 / 0.32 | 2.44 |
| grid_p02 | pmos | two-ended | yes | 0.6 / 0.6 | 1 / 1 | 2 / 2 | 0.114 / 0.204 | 0.114 / 0.114 | 1.36 / 2.56 | 1.36 / 1.36 | 4.54 / 0.78 | 5.80 |
| grid_p03 | pmos | one-ended | yes | 0.9 / 0.9 | 10 / 10 | 3 / 3 | 0.171 / 0.216 | 0.171 / 0.216 | 2.04 / 2.64 | 2.04 / 2.64 | 25.48 / 7.27 | 3.51 |
| grid_p04 | pmos | two-ended | yes | 16 / 16 | 0.4 / 0.4 | 16 / 16 | 3.040 / 3.340 | 3.040 / 3.040 | 22.08 / 24.68 | 22.08 / 22.08 | 15.18 / 4.65 | 3.26 |
| grid_p05 | pmos | one-ended | no | 2 / 2 | 0.4 / 0.4 | 2 / 2 | 0.680 / 0.680 | 0.380 / 0.380 | 5.36 / 5.36 | 2.76 / 2.76 | 1.67 / 0.74 | 2.26 |
| grid_p06 | pmos | two-ended | no | 1 / 1 | 10 / 10 | 1 / 1 | 0.340 / 0.340 | 0.340 / 0.340 | 2.68 / 2.68 | 2.68 / 2.68 | 7.14 / 3.19 | 2.24 |
| grid_p07 | pmos | two-ended | no | 10 / 10 | 0.4 / 0.4 | 1 / 1 | 3.400 / 3.400 | 3.400 / 3.400 | 20.68 / 20.68 | 20.68 / 20.68 | 6.78 / 2.33 | 2.91 |
| grid_p08 | pmos | one-ended | yes | 30 / 30 | 1 / 1 | 3 / 3 | 5.700 / 7.200 | 5.700 / 7.200 | 31.14 / 41.44 | 31.14 / 41.44 | 13.97 / 7.21 | 1.94 |
| grid_p09 | pmos | two-ended | yes | 20 / 20 | 10 / 10 | 2 / 2 | 3.800 / 6.800 | 3.800 / 3.800 | 20.76 / 41.36 | 20.76 / 20.76 | 68.41 / 24.61 | 2.78 |
| grid_p10 | pmos | one-ended | no | 17 / 17 | 1 / 1 | 17 / 17 | 3.380 / 3.380 | 3.380 / 3.380 | 24.76 / 24.76 | 24.76 / 24.76 | 16.24 / 7.87 | 2.06 |
| grid_p11 | pmos | two-ended | yes | 4 / 4 | 1.46 / 1.46 | 4 / 4 | 0.760 / 1.060 | 0.760 / 0.760 | 5.52 / 8.12 | 5.52 / 5.52 | 9.16 / 2.52 | 3.63 |

W, L and the finger count agree in every row. AS, AD, PS and PD agree wherever our cell has no dummies, and are smaller in ours wherever it has them (grid_n02, grid_n03, grid_n04, grid_n08, grid_n09, grid_n11, grid_p02, grid_p03, grid_p04, grid_p08, grid_p09, grid_p11). There an outer active finger shares a diffusion strip with a dummy, and Magic gives the finger half of that strip, where the PCell's outer strip belongs to its finger alone. This takes from AS and PS, and from AD and PD too where a dummy sits on D, as it does for an odd nf. Our wiring capacitance is 1.94 (grid_p08) to 6.04 (grid_n02) times the peer's; grid_n02 has 0.3 um fingers, a two-ended gate and dummies. Ours carries what the PCell leaves out: the Metal1 gate strap over a poly bar along the finger ends (at both ends, joined by a Metal1 rail, for a two-ended gate), Metal2 over every strip down to the drain and source bars, with Via1 along each strip, Metal1 strips at least 0.29 um wide where the PCell's are as wide as their contacts, and the dummies with their pads. The peer's figure holds only its strips, gate heads and tie, and no wire that would join its fingers, so it is a lower bound on the PCell once wired.

Both sides were drawn and extracted by `python doc/mos_peer.py` with signoff 1.6c on 2026-12-24: our cells as `make build` draws them, extracted by signoff/laven_mos.toml into build/extracted, and the peers drawn by KLayout into build/peer and extracted by build/peer/peer.toml into build/peer/extracted.
