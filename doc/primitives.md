# Primitives of release 0.2

The 9 cells of release 0.2 of LAVEN hold its primitives: the common-centroid differential pairs, the plain and the low-voltage cascode current mirrors, the guard rings they sit in, the rppd segment array and the cap_cmim array. Beside them, the same generators draw cells at the sizes of laven_opamp: its input pair, a matched pair, two mirrors of unit fingers, a single rppd resistor, a single cap_cmim capacitor, and the cap_cmim array without its ring of dummy units. The library holds 16 cells in all. Each cell is drawn by its script in cells/CELL/ with an xschem schematic beside it (typed from the cell's record by laven.views for the cells of laven_opamp), and `signoff run signoff/laven_cells.toml` signs them off together with the kit's DRC, LVS against the schematics, extraction with wire resistance and the benches below on the extracted netlists, at the corners tt (tt, 3.3 V, 27 C), ss_hot (ss, 3.3 V, 125 C, res and cap wcs) and ff_cold (ff, 3.3 V, -40 C, res and cap bcs). The sizes are those of the records that the cell scripts return. Area and wiring are signoff's figures CELL.area_um2 and CELL.wiring_fF, the wiring being the capacitance of the extracted wires.

## Differential pairs pair_n and pair_p

pair_n and pair_p are common-centroid differential pairs of sg13_hv devices, drawn by laven/pair.py. Device A (gate INP, drain DA) and device B (gate INN, drain DB) share the source TAIL. Their 2 groups lie in one row, half of them A B B A on one island and half B A A B on a second, with the tail between A and B, so that both devices have one centroid. The dummy at each island end sits on the drain it shares, so A and B have the same dummies, drain diffusion and row ends. The NMOS pair sits inside a p+ substrate ring on VSS, the PMOS pair inside an n-well guard ring on VDD.

| pin | direction | meaning |
|---|---|---|
| INP | input | gate of device A |
| INN | input | gate of device B |
| DA | output | drain of device A, and both end dummies |
| DB | output | drain of device B |
| TAIL | inout | source of both devices |
| VSS (pair_n) | inout | p+ substrate ring, the body of the NMOS devices |
| VDD (pair_p) | inout | n-well guard ring, the body of the PMOS devices |

| cell | device | finger W (um) | L (um) | fingers of each device | W of each device (um) | row | dummies | ring | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pair_n | sg13_hv_nmos | 2 | 1 | 4 | 8 | D ABBA D / D BAAB D | 2 on DA and 2 on DB | p+ substrate ring, VSS | 20.60 x 8.57 | 176.54 | 19.66 |
| pair_p | sg13_hv_pmos | 2 | 1 | 4 | 8 | D ABBA D / D BAAB D | 2 on DA and 2 on DB | n-well guard ring, VDD | 21.66 x 9.27 | 200.79 | 21.34 |

The bench benches/pair.sp gives each pair an ideal 20 uA tail and two 100 kOhm loads, holds INP at VDD/2 and sweeps INN from 50 mV below INP to 50 mV above it in steps of 0.5 mV. The offset is V(INP) minus V(INN) where the two drain voltages cross, interpolated between the sweep points, and is taken only with 5 to 15 uA in each side. A stronger device A gives a negative offset in pair_n and a positive one in pair_p. signoff runs the bench on the extracted cells for 30 mismatch samples with fixed seeds at tt. In each sample vos_mv is the offset of the pair with the larger magnitude, with its sign, and the stretch row pair_offset_sigma is the sigma of vos_mv over the samples. No limit applies to it. We give each pair's own sigma and mean from the same samples. The sigma is the sample standard deviation (n - 1), which gives the row's value from vos_mv.

| offset | samples | sigma (mV) | mean (mV) |
|---|---|---|---|
| pair_n, vos_n_mv | 30 | 4.041 | +0.288 |
| pair_p, vos_p_mv | 30 | 2.193 | -0.541 |
| the larger, vos_mv (row pair_offset_sigma) | 30 | 4.272 | +0.132 |

## Pairs of the amplifier pair_p_mp12 and matched_p_mp56

pair_p_mp12 is the PMOS input pair MP1 and MP2 of laven_opamp, drawn by the draw function of laven/pair.py with the pins and the A B B A groups of pair_p, but in several rows. matched_p_mp56 holds the PMOS cascodes MP5 and MP6, drawn by draw_matched. Its devices A and B share the gate G but no diffusion, so each has its own source (SA, SB) and drain (DA, DB). Its groups run A B B A as in the pair, each two fingers of one device on an island of their own around their drain, and the lone finger at each row end faces outward with its source, which carries the end dummy.

In both cells an even number of rows take turns A B B A and B A A B and are centred on one vertical axis, so that A and B keep one centroid and the ends of half the rows each, and the first rows take the spare group where the groups do not share out evenly. Each row has its own tracks, and Metal2 straps beside the rows join each net of every row. A body tie runs across the cell between each two rows and joins the n-well guard ring on VDD in Metal1, which keeps the middle rows near a tie (LU.a in the table of the guard rings).

| pin | direction | meaning |
|---|---|---|
| INP (pair_p_mp12) | input | gate of device A |
| INN (pair_p_mp12) | input | gate of device B |
| DA | output | drain of device A |
| DB | output | drain of device B |
| TAIL (pair_p_mp12) | inout | source of both devices |
| VDD | inout | n-well guard ring and the ties between rows, the body of the PMOS devices |
| G (matched_p_mp56) | input | gate of both devices |
| SA (matched_p_mp56) | inout | source of device A |
| SB (matched_p_mp56) | inout | source of device B |

| cell | devices | device | finger W (um) | L (um) | fingers of each device | W of each device (um) | rows | groups in each row | dummies | ring | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pair_p_mp12 | differential pair, source TAIL | sg13_hv_pmos | 9.905 | 1 | 62 | 614.11 | 4 | 8, 8, 8 and 7 | 4 on DA and 4 on DB | n-well guard ring, VDD | 55.70 x 58.08 | 3235.06 | 515.48 |
| matched_p_mp56 | matched, gate G | sg13_hv_pmos | 9 | 2 | 18 | 162 | 2 | 5 and 4 | 2 on SA and 2 on SB | n-well guard ring, VDD | 67.14 x 29.48 | 1979.29 | 261.16 |

No bench of laven_cells measures these two cells. Their centroids are held by laven.checks.centroid, which `make test` runs through `python -m laven.checks` on every built cell whose record names matched devices. It finds each device's fingers from the GDS and the extracted netlist, and asks that the centroids of A and B lie within one grid step (5 nm) of each other and that the same share of the fingers of A and of B have the source on the left.

## Current mirrors mirror_n, mirror_p, cascode_n, cascode_p and cascode_p_l065

mirror_n, mirror_p, cascode_n, cascode_p and cascode_p_l065 are current mirrors of sg13_hv devices, drawn by draw of laven/mirror.py, which calls draw_units with one reference unit of two fingers for an even ratio and two for an odd one. Each device's units are split between the two halves of the row and spread through them, and the second half is the mirror image of the first, so that every centroid sits on the middle. The units share the supply as their source, the gates of all mirror devices join REF, and a dummy at each row end sits on the diffusion it shares. In a cascode mirror a second row above holds the cascodes, and REF is the drain of the reference cascode, a low-voltage cascode. Its gates CASC want a bias from outside near Vgs + Vdsat + 0.1 V from the supply, which keeps the mirror devices just in saturation. The nodes between mirror device and cascode are no pins. The NMOS mirrors sit inside a p+ substrate ring on VSS, the PMOS mirrors inside an n-well guard ring on VDD. cascode_p_l065 is drawn at L = 0.65 um, one of the lengths at which the Via1 cuts of the dummy-gate pads once filled the pad from edge to edge, so that the kit's DRC holds their enclosure in every run.

| pin | direction | meaning |
|---|---|---|
| REF | input | reference current, at the drain of the reference devices (of the reference cascode in a cascode mirror) and the gates of all mirror devices |
| OUT | output | output current, the drain of the output devices or of the output cascode |
| VSS (mirror_n and cascode_n) | inout | sources of the mirror devices, the end dummies of the mirror row and the p+ substrate ring |
| VDD (mirror_p, cascode_p and cascode_p_l065) | inout | sources of the mirror devices, the end dummies of the mirror row and the n-well guard ring |
| CASC (cascode_n, cascode_p and cascode_p_l065) | input | gates of the cascodes, biased from outside |

| cell | device | ratio | finger W (um) | L (um) | reference fingers | output fingers | fingers in each row | cascodes | dummies | ring | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror_n | sg13_hv_nmos | 1:4 | 2 | 1 | 2 | 8 | 10 | no | 2 on VSS | p+ substrate ring, VSS | 20.94 x 8.13 | 170.24 | 13.35 |
| mirror_p | sg13_hv_pmos | 1:1 | 2 | 1 | 4 | 4 | 8 | no | 2 on VDD | n-well guard ring, VDD | 19.06 x 8.83 | 168.30 | 11.79 |
| cascode_n | sg13_hv_nmos | 1:2 | 2 | 1 | 2 | 4 | 6 and 6 | yes | 2 on VSS, and 2 on XO in the cascode row | p+ substrate ring, VSS | 18.45 x 14.10 | 260.14 | 25.68 |
| cascode_p | sg13_hv_pmos | 1:1 | 2 | 1 | 4 | 4 | 8 and 8 | yes | 2 on VDD, and 2 on XR in the cascode row | n-well guard ring, VDD | 21.91 x 14.80 | 324.27 | 33.06 |
| cascode_p_l065 | sg13_hv_pmos | 1:2 | 4 | 0.65 | 2 | 4 | 6 and 6 | yes | 2 on VDD, and 2 on XO in the cascode row | n-well guard ring, VDD | 16.35 x 18.80 | 307.38 | 30.67 |

The bench benches/mirror.sp feeds each NMOS mirror 10 uA and draws 5 uA from each PMOS mirror. It holds the output of a plain mirror at the drain voltage of its reference, and puts the output of a cascode mirror at 1.2 V and at 2.7 V with CASC 0.5 V above REF (NMOS) or 0.45 V below it (PMOS). The error is 100 (I_OUT / (ratio I_REF) - 1) in %, positive where the output carries more than the drawn ratio, on the extracted cells at each corner. The row mirror_error takes the largest magnitude of these errors and of those of the unit-finger mirrors below, and its values follow that section.

| corner | mirror_n (%) | mirror_p (%) | cascode_n at 1.2 V (%) | cascode_n at 2.7 V (%) | cascode_p at 1.2 V (%) | cascode_p at 2.7 V (%) | cascode_p_l065 at 1.2 V (%) | cascode_p_l065 at 2.7 V (%) |
|---|---|---|---|---|---|---|---|---|
| tt | +0.038 | -0.019 | +0.152 | +0.415 | -0.009 | -0.024 | +0.066 | +0.026 |
| ss_hot | +0.030 | -0.016 | +0.160 | +0.446 | +0.006 | -0.031 | +0.081 | +0.013 |
| ff_cold | +0.044 | -0.022 | +0.174 | +0.452 | -0.015 | -0.025 | +0.066 | +0.035 |

## Unit-finger mirrors mirror_p_mb3 and cascode_n_mn36

mirror_p_mb3 and cascode_n_mn36 are current mirrors of laven_opamp, drawn by draw_units of laven/mirror.py. Each device is a whole number of units of two fingers, so that the ratio of an output to the reference is the ratio of their units. Each device's fingers are split evenly between the two halves of the row and spread through them, and the second half is the mirror image of the first, so that every device has its centroid on the middle. In two rows the mirror image lies above the first half. In four rows, rows 1 and 4, and rows 2 and 3, are half-turn images of each other about the centre of the cell, so every centroid sits on the centre, and a body tie runs between each two rows. The devices of a balanced pair trade places in the mirror image of every row, so that they see the same diffusions and the same row ends, and in one row the first half puts both on one centroid by itself. The gates of all mirror devices join REF, the drain of the reference, which makes it the diode. The sources sit on the supply, and a dummy at each row end sits on the diffusion it shares. In a cascode mirror a row of cascodes of their own size lies above, each device under a cascode of its own, and REF is the drain of the reference's cascode. The nodes between mirror devices and cascodes are pins of the cell. Metal2 straps beside the rows join each net that appears in several rows. The NMOS mirror sits inside a p+ substrate ring on VSS, the PMOS mirror inside an n-well guard ring on VDD.

| pin | direction | meaning |
|---|---|---|
| REF | input | reference current, at the drain of the reference (of its cascode where there is one) and the gates of all mirror devices |
| NBB (mirror_p_mb3) | output | output current of 5 units |
| A1 (mirror_p_mb3) | output | output current of 25 units |
| A2 (mirror_p_mb3) | output | output current of 25 units |
| NBB2 (mirror_p_mb3) | output | output current of 2 units |
| VABN (mirror_p_mb3) | output | output current of 2 units |
| VBNC (mirror_p_mb3) | output | output current of 2 units |
| VDD (mirror_p_mb3) | inout | sources of the mirror devices and the n-well guard ring |
| CASC (cascode_n_mn36) | input | gates of the cascodes, biased from outside |
| OUT (cascode_n_mn36) | output | output current of 6 units |
| B1 (cascode_n_mn36) | inout | node between the mirror device of REF and its cascode |
| B2 (cascode_n_mn36) | inout | node between the mirror device of OUT and its cascode |
| VSS (cascode_n_mn36) | inout | sources of the mirror devices and the p+ substrate ring |

| cell | device | finger W (um) | L (um) | reference units | output units | rows | fingers in each row | cascodes | balanced pairs | row ends | dummies | ring | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror_p_mb3 | sg13_hv_pmos | 7.05 | 3 | 5 | NBB 5, A1 25, A2 25, NBB2 2, VABN 2, VBNC 2 | 4 | 34, 32, 32 and 34 | no | A1 and A2 | 2 A1, 2 A2, 2 REF, 2 NBB | 8 on VDD | n-well guard ring, VDD | 135.15 x 60.30 | 8149.55 | 1078.49 |
| cascode_n_mn36 | sg13_hv_nmos | 9.7 | 3 | 6 | OUT 6 | 1 | 24 | finger W 6.725 um, L 2 um, units REF 3, OUT 3, 12 fingers, gate CASC | REF and OUT | 2 REF, 2 OUT | 1 on B1 and 1 on B2, and 1 on B1 and 1 on B2 in the cascode row | p+ substrate ring, VSS | 96.78 x 26.52 | 2567.09 | 257.92 |

The bench benches/mirror.sp draws 4.5 uA from the reference of mirror_p_mb3 and holds each of its outputs at the drain voltage of the reference. It feeds cascode_n_mn36 27.4 uA and puts its output at 1.2 V and at 2.7 V with CASC 0.5 V above REF and the middle nodes open. The error is that of the mirrors above, against the drawn ratio of units.

| cell | output | units | drawn I_OUT / I_REF | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|---|---|---|
| mirror_p_mb3 | NBB | 5 | 1 | -4.6e-06 | -3.7e-06 | -5.4e-06 |
| mirror_p_mb3 | A1 | 25 | 5 | -0.030 | -0.024 | -0.035 |
| mirror_p_mb3 | A2 | 25 | 5 | -0.030 | -0.024 | -0.035 |
| mirror_p_mb3 | NBB2 | 2 | 0.4 | -0.051 | -0.042 | -0.061 |
| mirror_p_mb3 | VABN | 2 | 0.4 | -0.040 | -0.033 | -0.048 |
| mirror_p_mb3 | VBNC | 2 | 0.4 | -0.046 | -0.037 | -0.054 |
| cascode_n_mn36 | at 1.2 V | 6 | 1 | +0.027 | +0.031 | +0.033 |
| cascode_n_mn36 | at 2.7 V | 6 | 1 | +0.118 | +0.120 | +0.132 |

The row mirror_error takes the largest magnitude of all 16 errors of the bench, those of the current mirrors above included, and holds it to at most 2 %.

| corner | largest error (%) | output | mirror_error (%) |
|---|---|---|---|
| tt | +0.415 | cascode_n at 2.7 V | 0.415 |
| ss_hot | +0.446 | cascode_n at 2.7 V | 0.446 |
| ff_cold | +0.452 | cascode_n at 2.7 V | 0.452 |

## Guard rings

The rings are drawn by laven/taps.py and are signed off inside the cells they guard, not as cells of their own. A ring is one closed loop of tie Activ with contacts under Metal1, its inner edge 1 um outside the box of what it holds, and its Metal1 reaches 0.07 um past the Activ on each side so that via stacks can land on it. The pairs and mirrors are ringed whole. An NMOS cell gets a p+ substrate ring in pSD, labelled VSS, and a PMOS cell an n-well guard ring inside an NWell over everything, labelled VDD. ThickGateOx covers the ring and all it holds. The rppd and cap_cmim cells carry a p+ substrate ring on VSS without thick oxide, as they hold no gate.

laven.checks.ring finds the ring as the polygon of tie diffusion with one hole, and asks that every gate finger, rppd body and MIM plate of the cell lie in that hole, that the Metal1 over the ring form a loop of its own, and that no gap between neighbouring contacts along it exceed the 6 um of LU.d. The gate fingers include the dummies.

| cell | ring | devices inside | longest contact gap (um) | result |
|---|---|---|---|---|
| pair_n | p+ substrate ring, VSS | 12 gate fingers | 0.305 | closed, gap within 6 um |
| pair_p | n-well guard ring, VDD | 12 gate fingers | 0.305 | closed, gap within 6 um |
| pair_p_mp12 | n-well guard ring, VDD | 132 gate fingers | 0.400 | closed, gap within 6 um |
| matched_p_mp56 | n-well guard ring, VDD | 40 gate fingers | 0.380 | closed, gap within 6 um |
| mirror_n | p+ substrate ring, VSS | 12 gate fingers | 0.255 | closed, gap within 6 um |
| mirror_p | n-well guard ring, VDD | 10 gate fingers | 0.255 | closed, gap within 6 um |
| cascode_n | p+ substrate ring, VSS | 16 gate fingers | 0.350 | closed, gap within 6 um |
| cascode_p | n-well guard ring, VDD | 20 gate fingers | 0.350 | closed, gap within 6 um |
| cascode_p_l065 | n-well guard ring, VDD | 16 gate fingers | 0.310 | closed, gap within 6 um |
| mirror_p_mb3 | n-well guard ring, VDD | 140 gate fingers | 0.320 | closed, gap within 6 um |
| cascode_n_mn36 | p+ substrate ring, VSS | 40 gate fingers | 0.275 | closed, gap within 6 um |
| rppd_array | p+ substrate ring, VSS | 10 rppd bodies | 0.400 | closed, gap within 6 um |
| cmim_array | p+ substrate ring, VSS | 36 MIM plates | 0.360 | closed, gap within 6 um |
| cmim_array_bare | p+ substrate ring, VSS | 16 MIM plates | 0.400 | closed, gap within 6 um |
| rppd_rs | p+ substrate ring, VSS | 23 rppd bodies | 0.315 | closed, gap within 6 um |
| cmim_cmn | p+ substrate ring, VSS | 1 MIM plate | 0.260 | closed, gap within 6 um |

laven.checks.latchup measures the distance from every point of P+ active in an n-well to the nearest contacted tie of that well (LU.a), and from every point of N+ active outside an n-well to the nearest contacted substrate tie (LU.b), channels under the gates included, and names the farthest point. The margin is the kit's maximum less the distance. A rule is not applicable to a cell that holds no such active.

| cell | LU.a, max 20 um | LU.b, max 20 um |
|---|---|---|
| pair_n | not applicable, no P+ active in an n-well | 3.715 um, margin +16.285 um at (2.714, 1.104) |
| pair_p | 3.715 um, margin +16.285 um at (2.534, 1.104) | not applicable, no N+ active outside an n-well |
| pair_p_mp12 | 7.338 um, margin +12.662 um at (4.017, 46.292) | not applicable, no N+ active outside an n-well |
| matched_p_mp56 | 6.835 um, margin +13.165 um at (3.514, 3.984) | not applicable, no N+ active outside an n-well |
| mirror_n | not applicable, no P+ active in an n-well | 3.495 um, margin +16.505 um at (1.554, 1.324) |
| mirror_p | 3.495 um, margin +16.505 um at (1.554, 1.324) | not applicable, no N+ active outside an n-well |
| cascode_n | not applicable, no P+ active in an n-well | 4.820 um, margin +15.180 um at (4.440, 5.970) |
| cascode_p | 4.820 um, margin +15.180 um at (4.440, 5.970) | not applicable, no N+ active outside an n-well |
| cascode_p_l065 | 6.820 um, margin +13.180 um at (3.989, 7.970) | not applicable, no N+ active outside an n-well |
| mirror_p_mb3 | 7.370 um, margin +12.630 um at (2.759, 5.199) | not applicable, no N+ active outside an n-well |
| cascode_n_mn36 | not applicable, no P+ active in an n-well | 11.870 um, margin +8.130 um at (44.840, 9.700) |
| rppd_array | not applicable, no P+ active in an n-well | not applicable, no N+ active outside an n-well |
| cmim_array | not applicable, no P+ active in an n-well | not applicable, no N+ active outside an n-well |
| cmim_array_bare | not applicable, no P+ active in an n-well | not applicable, no N+ active outside an n-well |
| rppd_rs | not applicable, no P+ active in an n-well | not applicable, no N+ active outside an n-well |
| cmim_cmn | not applicable, no P+ active in an n-well | not applicable, no N+ active outside an n-well |

## rppd segment array rppd_array

rppd_array holds two matched resistors RA and RB, drawn by draw_rppd of laven/passives.py. They are straight rppd segments side by side, all of one width and length, in the order A B B A, A B B A, and so on, so that both have one centroid. An odd count ends in one more A B. The segments of each resistor are joined end to end in Metal1 at alternate ends, and a link that a riser of the other resistor crosses runs in Metal2. Dummy segments at both ends of the row have both ends on the substrate ring, so that LVS drops them as shorted and the schematic leaves them out. One SalBlock covers every body, pSD and EXTBlock cover the whole row, and a p+ substrate ring on VSS surrounds the array.

| pin | direction | meaning |
|---|---|---|
| RA1 | inout | first end of RA |
| RA2 | inout | second end of RA |
| RB1 | inout | first end of RB |
| RB2 | inout | second end of RB |
| VSS | inout | p+ substrate ring, and both ends of every dummy segment |

| segment W (um) | segment L (um) | segments of each resistor | connection | dummies at each end | row | nominal R of each resistor (kOhm) | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 7.5 | 4 | series | 1 | D A B B A A B B A D | 15.98 | 11.74 x 13.46 | 158.02 | 12.81 |

The row lists the segments from left to right, dummies as D. The nominal resistance comes from the sheet resistance, the end resistance and the width bias that the process specification gives as targets. The process spreads it by about 10 %.

The bench benches/rppd.sp puts 1 V across each resistor, from RA1 and RB1 down to RA2 and RB2, which sit at 0 V with VSS, and reads each current. The ratio error is 100 (max / min - 1) of the two resistances, the signed error 100 (R_A / R_B - 1). The bench runs once at each corner on the extracted cell, without mismatch samples. The row rppd_ratio holds the ratio error to at most 0.5 %.

| corner | R_A (ohm) | R_B (ohm) | signed error (%) | ratio error (%) | rppd_ratio (%) |
|---|---|---|---|---|---|
| tt | 15847.4 | 15846.3 | +0.00694 | 0.00694 | 0.00694 |
| ss_hot | 17669.0 | 17667.9 | +0.00623 | 0.00623 | 0.00623 |
| ff_cold | 14223.5 | 14222.4 | +0.00773 | 0.00773 | 0.00773 |

The largest ratio error is 0.00773 % at ff_cold.

## cap_cmim array cmim_array

cmim_array holds two matched capacitors CA and CB of equal square cap_cmim units, drawn by draw_cmim of laven/passives.py. Rows of A B B A and B A A B take turns, so that every row holds as many A as B units and both centroids lie on the middle of the array, and CB is CA turned half round about that middle. Each unit's top plate is TopMetal1 over Vmim. The buses of CA's top plates join a spine left of the array, those of CB one right of it. Each unit has its own Metal5 bottom plate, and Metal4 lines under the columns join them, CA's to a header above the array and CB's to one below. One ring of dummy units surrounds the array with both plates on VSS, and their Metal5 frame joins the p+ substrate ring at the four corners.

| pin | direction | meaning |
|---|---|---|
| CA_TOP | inout | top plate of CA, the TopMetal1 spine left of the array |
| CA_BOT | inout | bottom plate of CA, the Metal4 header above the array |
| CB_TOP | inout | top plate of CB, the TopMetal1 spine right of the array |
| CB_BOT | inout | bottom plate of CB, the Metal4 header below the array |
| VSS | inout | p+ substrate ring, and both plates of every dummy unit |

| unit (um) | inner rows x columns | dummy rings | rows from the bottom | units of each capacitor | MIM area of each capacitor (um2) | nominal C of each capacitor (pF) | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 10 x 10 | 4 x 4 | 1 | ABBA BAAB ABBA BAAB | 8 | 800 | 1.200 | 76.22 x 99.74 | 7602.18 | 279.90 |

The nominal capacitance comes from the MIM area alone at the area capacitance that the process specification gives as its target. The process spreads it by about 10 %.

The bench benches/cmim.sp measures each capacitor in its own copy of the array, its top plate driven by 1 V AC at 1 MHz and every other pin at ground, so that C_A and C_B are the whole capacitance of each top plate net, units and wiring. The ratio error is 100 (max / min - 1) of the two capacitances, the signed error 100 (C_A / C_B - 1). The bench runs once at each corner on the extracted cell, without mismatch samples. The row cap_ratio holds the ratio error to at most 0.5 %.

| corner | C_A (fF) | C_B (fF) | signed error (%) | ratio error (%) | cap_ratio (%) |
|---|---|---|---|---|---|
| tt | 1284.96 | 1284.96 | +6.31e-11 | 6.31e-11 | 6.31e-11 |
| ss_hot | 1405.46 | 1405.46 | +6.99e-11 | 6.99e-11 | 6.99e-11 |
| ff_cold | 1164.71 | 1164.71 | +5.64e-11 | 5.64e-11 | 5.64e-11 |

The largest ratio error is 6.99e-11 % at ss_hot. C_A and C_B agree to every printed digit at each corner. CB is drawn as CA turned half round, so the extraction meets the same shapes in both.

### Without a dummy ring: cmim_array_bare

cmim_array_bare is drawn by the same generator with dummy_ring = 0, for a place where the block around it gives the outer units their surroundings. Without the ring the top-plate buses of CA stop short of CB's spine by the TopMetal1 space TM1.b, and still reach the top plates of the last column. The cmim bench does not measure it.

| pin | direction | meaning |
|---|---|---|
| CA_TOP | inout | top plate of CA, the TopMetal1 spine left of the array |
| CA_BOT | inout | bottom plate of CA, the Metal4 header above the array |
| CB_TOP | inout | top plate of CB, the TopMetal1 spine right of the array |
| CB_BOT | inout | bottom plate of CB, the Metal4 header below the array |
| VSS | inout | p+ substrate ring |

| unit (um) | inner rows x columns | rows from the bottom | units of each capacitor | nominal C of each capacitor (pF) | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| 9.325 x 9.325 | 4 x 4 | ABBA BAAB ABBA BAAB | 8 | 1.043 | 49.92 x 64.80 | 3234.82 | 176.25 |

## Single passives rppd_rs and cmim_cmn

rppd_rs is RS of laven_opamp, one rppd resistor of 21 segments in series, drawn by draw_rppd_single of laven/passives.py as the series mode of the rppd array with a single resistor. The segments are joined end to end in Metal1 at alternate ends, R1 at the bottom of the first and R2 at the top of the last. Dummy segments at both ends of the row have both ends on the substrate ring, one SalBlock covers every body, and pSD and EXTBlock cover the whole row.

cmim_cmn is CMN of laven_opamp, one square cap_cmim, drawn by draw_cmim_single. The TopMetal1 plate reaches up to a TopMetal1 bus above the MIM, which carries TOP, and the Metal5 bottom plate reaches down over a Metal4 header below it, which carries BOT. It has no dummy units. Both cells sit inside a p+ substrate ring on VSS.

| pin | direction | meaning |
|---|---|---|
| R1 (rppd_rs) | inout | first end of RS, at the bottom of the first segment |
| R2 (rppd_rs) | inout | second end of RS, at the far end of the last segment |
| VSS | inout | p+ substrate ring, and both ends of every dummy segment of rppd_rs |
| TOP (cmim_cmn) | inout | top plate of CMN, the TopMetal1 bus above the MIM |
| BOT (cmim_cmn) | inout | bottom plate of CMN, the Metal4 header below the MIM |

| cell | segment W (um) | segment L (um) | segments | row | nominal R (kOhm) | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| rppd_rs | 0.5 | 18.725 | 21 | 1 D, 21 R, 1 D | 204.99 | 23.44 x 23.48 | 550.49 | 55.38 |

| cell | MIM side (um) | units | MIM area (um2) | nominal C (pF) | width x height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| cmim_cmn | 50.475 | 1 | 2547.73 | 3.830 | 54.41 x 58.05 | 3159.06 | 42.05 |

The row of rppd_rs lists its segments from left to right, dummies as D. The nominal R comes from the targets of the process specification as for the array. The nominal C comes from the MIM area at the target area capacitance and from the MIM perimeter at the target perimeter capacitance of the process specification.

The bench benches/rppd.sp puts 1 V across RS, from R1 down to R2, which sits at 0 V with VSS, and reads RS (rs_kohm) from the current. The bench benches/cmim.sp drives TOP with 1 V AC at 1 MHz with BOT and VSS at ground, as it does the top plate of CA, and reads CMN (cmn_pf) from the current, so that CMN holds the wiring of TOP as well. Both run once at each corner on the extracted cells, beside the ratio of the arrays, and no row of the specification holds them. The deviation is 100 (value / nominal - 1).

| corner | RS (kOhm) | RS against 204.99 kOhm (%) | CMN (pF) | CMN against 3.830 pF (%) |
|---|---|---|---|---|
| tt | 202.89 | -1.03 | 3.842 | +0.31 |
| ss_hot | 227.12 | +10.80 | 4.225 | +10.33 |
| ff_cold | 181.36 | -11.53 | 3.459 | -9.69 |

## Crossings of the operating range

The benches of the binding rows (mirror, rppd and cmim) also run outside CI with `make crossings`, on the extracted cells, at five crossings of the operating range beyond the corners above. They are ss at -40 C, ff at 125 C with VDD = 3.0 V, tt at 125 C with rppd bcs, and ss and ff at 27 C with the rppd and MIM corners set against the MOS corner. The pair bench holds only a stretch row over mismatch samples, which the crossings do not run. At VDD = 3.0 V the PMOS cascode outputs held at 2.7 V sit only 0.3 V below VDD, at the edge of the cascode's compliance, so the mirror error of ff_hot_3v0 is the largest of the crossings and comes from cascode_p and cascode_p_l065 at 2.7 V. The section below is typed by that run and kept when this document is typed again.

<!-- crossings, typed by laven/crossings.py -->
Run on 2026-12-24 17:39 with signoff 1.6c: `python -m laven.crossings --config signoff/laven_cells.toml --range short --benches mirror,rppd,cmim --target doc/primitives.md --workers 4`, 5 crossings of the short range, benches cmim, mirror, rppd on the extracted netlists through `signoff sim build/crossings/laven_cells/crossings.toml BENCH --corner C --samples 0 -j 1`, in 0.4 min on 4 workers.

| crossing | MOS | rppd | MIM | temperature | VDD | corner |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | -40 C | 3.3 V | own |
| ff_hot_3v0 | ff | bcs | bcs | 125 C | 3.0 V | own |
| tt_hot_rbcs | tt | bcs | typ | 125 C | 3.3 V | own |
| ss_rbcs_cbcs | ss | bcs | bcs | 27 C | 3.3 V | own |
| ff_rwcs_cwcs | ff | wcs | wcs | 27 C | 3.3 V | own |

The figure of each binding row at each crossing follows, with a miss in bold.

| crossing | mirror_error (<= 2 %) | cap_ratio (<= 0.5 %) | rppd_ratio (<= 0.5 %) |
|---|---|---|---|
| ss_cold | 0.4135 | 6.974e-11 | 0.00638 |
| ff_hot_3v0 | 1.591 | 5.647e-11 | 0.007556 |
| tt_hot_rbcs | 0.4643 | 6.315e-11 | 0.007556 |
| ss_rbcs_cbcs | 0.3992 | 5.64e-11 | 0.00768 |
| ff_rwcs_cwcs | 0.4339 | 6.988e-11 | 0.006333 |

No device voltages were taken in this run.

Every binding row that was run is met at every crossing.
<!-- end of crossings -->

## The run

The rings and the latch-up distances were measured by laven.checks.ring and laven.checks.latchup on the GDS files in build/gds. On every layer that those checks read, these files hold the layouts that the run extracted, and the cell scripts draw them again unchanged. The figures come from `signoff run signoff/laven_cells.toml` (signoff 1.6c, verdict PASS) of 2026-12-24, typed by doc/primitives.py.
