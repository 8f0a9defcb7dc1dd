# laven_opamp design

laven_opamp is a rail-to-rail class-AB operational amplifier of 52 sg13_hv transistors, three rppd resistors and two cap_cmim capacitors. It follows the compact structure of the architecture: complementary input pairs whose tail current is steered by a current switch, a folded-cascode summing circuit, floating class-AB control, and common-source output transistors compensated by cascoded Miller capacitors. This note covers its schematic. The layout is not drawn yet.

The schematic `cells/laven_opamp/laven_opamp.sch` is typed by `cells/laven_opamp/schematic.py` from the sizing table of `laven/sizing.py`, which sizes the budget in `cells/laven_opamp/design.py`. Each device is placed with a net label on each pin, so the picture (`doc/laven_opamp.svg`, exported by xschem in `make doc`) is a grid of kit symbols rather than a drawn circuit. `tests/test_opamp_design.py` holds every device of the netlist that xschem writes equal to the sizing table.

## Topology

- **Bias.** A beta multiplier (MA1 to MA4, K = 4, RA of 28 kOhm in rppd) sets the input tails, so that the input gm follows 1/RA rather than the temperature. Its start-up (MS1 to MS3) pulls the mirror gate down until the reference conducts, after which MS2 holds MS1 off and the weak pull-up MS3 (0.5 um by 80 um) draws about 0.6 uA. A second, threshold-referenced source (MB1 to MB4, RB of 150 kOhm, I = Vgs/RB) feeds the summing circuit, the class-AB stacks and the cascode bias. Its current falls with temperature where the beta multiplier's rises, so the quiescent current at ff_hot stays below tt (R4, T6). MBK, a 0.5 um copy of the beta multiplier's mirror, keeps a small current in the second source so that it cannot rest at zero.
- **Input stage.** An NMOS pair (MN1, MN2, L = 0.6 um) and a PMOS pair (MP1, MP2, L = 1 um) share the inputs. The PMOS tail MTP carries five times the beta-multiplier current. The current switch MSW takes that current away from the PMOS pair as the common mode rises and hands it through the mirror MNM1/MNM2 to the NMOS pair. Both pairs run near weak inversion, so a constant total tail keeps gm near constant. The switch's gate vsw sits one PMOS diode drop (MVS1) and the drop of RS (205 kOhm of rppd, carrying the beta multiplier's current through MVS3) below VDD. The diode's drop falls with temperature and RS's drop rises with the beta multiplier's current, so the takeover stays above mid-supply at every corner and the PMOS pair alone works at VDD/2 (section Common-mode rejection). The PMOS pair is 1 um long for the same reason: at VDD/2 its drain conductance, and the mismatch of it, sets the common-mode rejection.
- **Summing circuit.** The NMOS pair folds into the sources of the top cascodes MP5 and MP6, fed by MP3 and MP4. The PMOS pair folds into the sources of the bottom cascodes MN5 and MN6 above the mirror MN3/MN4, whose gates join the left branch's bottom node. The current that the NMOS pair draws from the top is made up by MNM3, MPX, MPX1 and MPX2, which return a copy of the switched current to both top nodes. The branch current through the cascodes, and with it the class-AB bias, then stays the same over the common-mode range.
- **Class-AB control.** MABP and MABN sit between the gates of the output transistors, gp and gn, and MFP/MFN are their copies in the left branch. Their gates are held by the stacks MQP1/MQP2 and MQN1/MQN2, replicas of the output and control transistors at a fixed current density, so that the translinear loops set the output quiescent current near 88 uA at tt and keep the idle output transistor at a minimum current near rail.
- **Output stage.** MOP and MON in common source, sized in the device table below. Both are drawn at the shortest length the process specification rates for 3.3 V (T4). A longer output device costs gate capacitance, and the gate capacitance of the output devices sets the second pole together with the Miller capacitance and the load.
- **Compensation.** CMN (3.83 pF) returns from the output to b2, the source of the bottom cascode MN6, a node referenced to VSS. CMP (0.42 pF) returns to a2, the source of the top cascode MP6. 90 % of the Miller capacitance is on the VSS side, which R1 asks to be at least 80 %. The capacitors are 6 % larger than the first sizing's 3.6 and 0.4 pF, which the longer PMOS pair needed: its drain capacitance at b2 cut the least phase margin to 57.8 deg at ff_hot, and 56.1 deg at ff_hot with VDD = 3.0 V in the crossings, and the larger capacitors gave 59.3 deg at ff_hot for a least bandwidth of 5.80 MHz at ss_hot (`signoff sim signoff/laven_opamp.toml loop --schematic` on both, before the finger counts below). With all of the first 4 pF on the VSS side, a study run during sizing (an inductor-broken follower, not kept) gave about 20 deg of phase margin at ff_hot with the output at 3.0 V, so the small CMP stays.

## Devices

<!-- devices, typed by doc/opamp_design.py -->
| device | role | W (um) | L (um) | nf | ID (uA) | gm/ID (1/V) | Vdsat (mV) | region | gate-resistance noise (%) | ID at tt (uA) | gm/ID at tt (1/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MA1 | beta multiplier, diode | 4 | 2 | 2 | 3.57 | 9 | 194 | strong | - | 3.46 | 9.1 |
| MA2 | beta multiplier, K = 4 | 16 | 2 | 2 | 3.57 | 9 | 194 | strong | - | 3.44 | 15.1 |
| MA3 | beta multiplier, mirror diode | 8.14 | 2 | 2 | 3.55 | 7.4 | 197 | strong | - | 3.44 | 7.55 |
| MA4 | beta multiplier, mirror | 8.14 | 2 | 2 | 3.55 | 7.4 | 197 | strong | - | 3.46 | 7.55 |
| MS1 | start-up, injects into the reference | 1 | 1 | 1 | - | - | - | - | - | 1.58e-08 | 26.8 |
| MS2 | start-up, turns MS1 off once running | 2 | 1 | 1 | - | - | - | - | - | 0.572 | 6.76 |
| MS3 | start-up, weak pull-up | 0.5 | 80 | 1 | - | - | - | - | - | 0.572 | 0.674 |
| MTP | PMOS pair tail | 40.7 | 2 | 10 | 17.7 | 7.4 | 197 | strong | - | 17.2 | 7.55 |
| MSW | current switch to the NMOS pair | 20.49 | 1 | 3 | 8.1 | 10.4 | 155 | moderate | - | 0.00598 | 27.7 |
| MNM1 | switched current, diode | 7.8 | 2 | 2 | 8.1 | 8.5 | 203 | strong | - | 0.00598 | 28.4 |
| MNM2 | NMOS pair tail | 7.8 | 2 | 2 | 8.1 | 8.5 | 203 | strong | - | 0.00624 | 28.5 |
| MNM3 | switched current to the top | 7.8 | 2 | 2 | 8.1 | 8.5 | 203 | strong | - | 0.00694 | 28.7 |
| MPX | top make-up, diode | 16.2 | 2 | 4 | 8.6 | 6.8 | 210 | strong | - | 0.00697 | 25 |
| MPX1 | top make-up into a1 | 8.1 | 2 | 2 | 4.3 | 6.8 | 210 | strong | - | 0.00347 | 25 |
| MPX2 | top make-up into a2 | 8.1 | 2 | 2 | 4.3 | 6.8 | 210 | strong | - | 0.00347 | 25 |
| MVS1 | switch level, diode | 10.05 | 1 | 2 | 3.68 | 10.7 | 152 | moderate | - | 3.63 | 10.8 |
| MVS3 | switch level, sink | 4 | 2 | 2 | 3.57 | 9 | 194 | strong | - | 3.63 | 8.98 |
| MN1 | NMOS input, inp | 80.95 | 0.6 | 10 | 4.08 | 27.2 | 106 | weak | 0.038 | 0.00312 | 31.9 |
| MN2 | NMOS input, inn | 80.95 | 0.6 | 10 | 4.08 | 27.2 | 106 | weak | - | 0.00312 | 31.9 |
| MP1 | PMOS input, inp | 614.11 | 1 | 62 | 4.81 | 24 | 103 | weak | 0.11 | 8.58 | 24.6 |
| MP2 | PMOS input, inn | 614.11 | 1 | 62 | 4.81 | 24 | 103 | weak | - | 8.59 | 24.6 |
| MB1 | Vgs/R reference | 20.19 | 2 | 3 | 4.79 | 14.4 | 139 | moderate | - | 4.71 | 14.5 |
| MB2 | Vgs/R follower | 8.035 | 2 | 1 | 4.5 | 10.7 | 169 | moderate | - | 4.44 | 11 |
| MB3 | Vgs/R mirror diode | 70.5 | 3 | 10 | 4.5 | 13.1 | 134 | moderate | - | 4.44 | 13.2 |
| MB4 | Vgs/R mirror | 70.5 | 3 | 10 | 4.5 | 13.1 | 134 | moderate | - | 4.46 | 13.2 |
| MBK | kick from the beta multiplier | 0.5 | 2 | 1 | - | - | - | - | - | 0.256 | 7.27 |
| MP3 | top source, a1 | 352.5 | 3 | 50 | 22.5 | 13.1 | 134 | moderate | - | 22.1 | 13.2 |
| MP4 | top source, a2 | 352.5 | 3 | 50 | 22.5 | 13.1 | 134 | moderate | - | 22.1 | 13.2 |
| MP5 | top cascode, left | 162 | 2 | 18 | 22.6 | 11.6 | 144 | moderate | - | 22.1 | 11.7 |
| MP6 | top cascode, right | 162 | 2 | 18 | 22.6 | 11.6 | 144 | moderate | - | 22.1 | 11.7 |
| MN5 | bottom cascode, left | 40.35 | 2 | 6 | 22.6 | 10.7 | 169 | moderate | - | 22.1 | 10.8 |
| MN6 | bottom cascode, right | 40.35 | 2 | 6 | 22.6 | 10.7 | 169 | moderate | - | 22.1 | 10.8 |
| MN3 | bottom mirror, left | 116.4 | 3 | 12 | 27.4 | 12.4 | 152 | moderate | - | 30.6 | 11.6 |
| MN4 | bottom mirror, right | 116.4 | 3 | 12 | 27.4 | 12.4 | 152 | moderate | - | 30.6 | 11.6 |
| MABP | class-AB control, PMOS | 7.92 | 1 | 2 | 11.8 | 6 | 234 | strong | - | 12.2 | 5.91 |
| MABN | class-AB control, NMOS | 3.98 | 1 | 2 | 10.8 | 8 | 214 | strong | - | 9.84 | 8.82 |
| MFP | floating source, PMOS | 7.92 | 1 | 2 | 11.8 | 6 | 234 | strong | - | 15.6 | 5.29 |
| MFN | floating source, NMOS | 3.98 | 1 | 2 | 10.8 | 8 | 214 | strong | - | 6.49 | 10.5 |
| MOP | output, PMOS | 462.245 | 0.5 | 47 | 77.4 | 17.2 | 118 | moderate | 0.67 | 88.2 | 16.7 |
| MON | output, NMOS | 171.36 | 0.6 | 18 | 77.4 | 18.8 | 123 | moderate | 0.47 | 88.2 | 18.3 |
| MBN | stack current, diode | 3.95 | 2 | 2 | 1.81 | 11.5 | 161 | moderate | - | 1.79 | 11.6 |
| MBNS | stack current from the Vgs/R mirror | 28.2 | 3 | 4 | 1.8 | 13.1 | 134 | moderate | - | 1.79 | 13.2 |
| MQP1 | PMOS stack, output replica | 8.555 | 0.5 | 1 | 1.43 | 17.2 | 118 | moderate | - | 1.87 | 16 |
| MQP2 | PMOS stack, control replica | 1.29 | 1 | 1 | 1.92 | 6 | 234 | strong | - | 1.87 | 6.2 |
| MQPS | PMOS stack, sink | 3.95 | 2 | 2 | 1.81 | 11.5 | 161 | moderate | - | 1.87 | 11.5 |
| MQN1 | NMOS stack, output replica | 3.515 | 0.6 | 1 | 1.59 | 18.8 | 123 | moderate | - | 1.78 | 18.9 |
| MQN2 | NMOS stack, control replica | 0.65 | 1 | 1 | 1.77 | 8 | 214 | strong | - | 1.78 | 8.89 |
| MQNS | NMOS stack, source | 28.2 | 3 | 4 | 1.8 | 13.1 | 134 | moderate | - | 1.78 | 13.2 |
| MCP | top cascode bias, diode | 1.6 | 2 | 1 | - | - | - | - | - | 1.94 | 4.78 |
| MCPS | top cascode bias, sink | 3.95 | 2 | 2 | 1.81 | 11.5 | 161 | moderate | - | 1.93 | 11.4 |
| MCN | bottom cascode bias, diode | 1.2 | 4 | 1 | - | - | - | - | - | 1.79 | 5.34 |
| MCNS | bottom cascode bias, source | 28.2 | 3 | 4 | 1.8 | 13.1 | 134 | moderate | - | 1.79 | 13.2 |

W, L and nf come from `laven.sizing.size(design.BUDGET)` of cells/laven_opamp/design.py. ID, gm/ID and Vdsat are the budget's, from the tt tables at |Vds| = 1 V, a ratio device taking its current from the drawn widths. The gate-resistance share is computed for the devices whose fingers the noise sets. The last two columns are the operating point of the follower at VDD/2 at tt.
<!-- end of devices -->

## Finger counts for the layout

The layout draws matched devices as common-centroid groups, so the sizing gives them finger counts that the generators can place. A device of a pair or a matched pair gets an even count (`step=2` in the budget), and each output of a mirror is drawn in unit fingers of its reference's width (`unit=True`), a unit being one finger in each half of the mirror. The changes against the first sizing are these.

- MN1/MN2 have 10 fingers of 8.095 um instead of 9, MP5/MP6 18 instead of 17, MN5/MN6 6 instead of 5, and MABP, MABN, MFP and MFN 2 instead of 1.
- MB3 has 10 fingers of 7.05 um, so that MBNS, MQNS and MCNS at 0.4 of it are 4 whole fingers, MB4 10 and MP3/MP4 50 each.
- MA3, MNM1, MBN and MA1 have 2 fingers and MPX 4, so that every copy of them is a whole number of units (MPX1 and MPX2 are one unit each).

The widths stay within 0.1 % of the first sizing. The class-AB control devices in two fingers shift the translinear loops, and the output quiescent current at tt rises from 78.8 to about 88 uA, the total from 171 to 179 uA. Every row still holds at the six corners (section Rows at every corner), with the least phase margin 59.7 deg at ff_hot.

## Passives as drawn

Each resistor is drawn by `passives.draw_rppd_single` as 0.5 um segments of rppd in series, and each capacitor by `passives.draw_cmim_single` as one square plate. The planners pick the segment length and the plate side whose drawn value is nearest the target, with the contact heads of every segment (SG13G2 Process Specification, section 2.8) and the perimeter term of the MIM (section 2.12). The schematic holds exactly these segments and plates, so the simulated value is the drawn one.

| device | target | drawn | drawn value, process specification | kit model at tt, drawn | kit model at tt, first schematic |
|---|---|---|---|---|---|
| RA | 28 kOhm | 8 segments of 6.54 um | 28.00 kOhm | 27.69 kOhm | 27.49 kOhm (one body of 53.85 um) |
| RS | 205 kOhm | 21 segments of 18.725 um | 204.99 kOhm | 202.62 kOhm | 200.22 kOhm (one body of 394 um) |
| RB | 150 kOhm | 18 segments of 15.945 um | 150.00 kOhm | 148.27 kOhm | 146.62 kOhm (one body of 288.45 um) |
| CMN | 3.83 pF | one plate of 50.475 um | 3.830 pF | 3.830 pF | 3.833 pF (50.5 um) |
| CMP | 0.42 pF | one plate of 16.68 um | 0.420 pF | 0.420 pF | 0.428 pF (16.83 um) |

The kit's rppd model reads 1.1 to 1.2 % below the process specification's sheet and head resistance, and the first schematic's single bodies left out the heads of the segments the layout needs, so the drawn resistors simulate 0.7 to 1.2 % higher than before. The resistor values come from one ngspice operating point of the kit's rppd at tt, the capacitor values from the area and perimeter terms, which the kit's cap_cmim model shares (tests/test_passives_single.py runs both against the kit). The rows in section Rows at every corner are from the schematic with the drawn passives.

The layout rules allow the Miller capacitors over devices. SG13G2 Layout Rules, section 6.11, holds MIM.a to MIM.h and MIM.gR, and none of them relates MIM or its Metal5 to Activ, GatPoly or a device; the change history of the same document removes the former MIM.i from section 6.11. The kit's DRC deck has no such rule either. The capacitor's bottom plate is Metal5, so a device under it sees Metal5 as it would see a supply line, and the floorplan can put CMN and CMP over the output transistors, whose gates are driven hard, rather than over the input pairs or the summing nodes.

## Groups and their cells

The layout is drawn from LAVEN cells, one a group of devices that the generators draw together: the input pairs as multi-row common-centroid pairs, the matched devices that share only a gate as matched pairs, every mirror in unit fingers with all its outputs, the bottom cascode mirror MN3 to MN6 as one cascoded group, each remaining device alone, and each passive as one cell. The groups named with a laven_cells cell are signed off at these sizes by `signoff run signoff/laven_cells.toml`. The others are drawn by the same generators and are signed off with the amplifier.

<!-- groups, typed by doc/opamp_design.py -->
| group | devices | generator | laven_cells cell | box (um) | area (um2) |
|---|---|---|---|---|---|
| pair_mp12 | MP1, MP2 | pair.draw | pair_p_mp12 | 55.70 x 58.08 | 3235 |
| pair_mn12 | MN1, MN2 | pair.draw | - | 21.86 x 26.49 | 579 |
| matched_mp56 | MP5, MP6 | pair.draw_matched | matched_p_mp56 | 67.14 x 29.48 | 1979 |
| matched_mabp | MABP, MFP | pair.draw_matched | - | 14.90 x 19.40 | 289 |
| matched_mabn | MABN, MFN | pair.draw_matched | - | 14.26 x 14.76 | 210 |
| mirror_mb3 | MB3, MB4, MP3, MP4, MBNS, MQNS, MCNS | mirror.draw_units | mirror_p_mb3 | 135.15 x 60.30 | 8150 |
| mirror_ma3 | MA3, MA4, MTP | mirror.draw_units | - | 44.54 x 11.58 | 516 |
| mirror_mnm1 | MNM1, MNM2, MNM3 | mirror.draw_units | - | 24.62 x 10.71 | 264 |
| mirror_mpx | MPX, MPX1, MPX2 | mirror.draw_units | - | 29.06 x 11.56 | 336 |
| mirror_mbn | MBN, MQPS, MCPS | mirror.draw_units | - | 24.62 x 8.79 | 216 |
| mirror_ma1 | MA1, MVS3 | mirror.draw_units | - | 18.66 x 8.13 | 152 |
| cascode_mn36 | MN3, MN4, MN5, MN6 | mirror.draw_units | cascode_n_mn36 | 96.78 x 26.53 | 2567 |
| mos_ms1 | MS1 | mos.draw | - | 2.22 x 3.85 | 9 |
| mos_ms2 | MS2 | mos.draw | - | 2.22 x 4.85 | 11 |
| mos_ms3 | MS3 | mos.draw | - | 81.92 x 3.70 | 303 |
| mos_mbk | MBK | mos.draw | - | 3.92 x 3.70 | 15 |
| mos_ma2 | MA2 | mos.draw | - | 10.36 x 10.85 | 112 |
| mos_msw | MSW | mos.draw | - | 8.44 x 10.03 | 85 |
| mos_mvs1 | MVS1 | mos.draw | - | 7.06 x 8.22 | 58 |
| mos_mb1 | MB1 | mos.draw | - | 12.74 x 9.58 | 122 |
| mos_mb2 | MB2 | mos.draw | - | 7.98 x 10.88 | 87 |
| mos_mop | MOP | mos.draw | - | 45.16 x 13.04 | 589 |
| mos_mon | MON | mos.draw | - | 20.95 x 12.37 | 259 |
| mos_mqp1 | MQP1 | mos.draw | - | 4.18 x 11.76 | 49 |
| mos_mqp2 | MQP2 | mos.draw | - | 5.68 x 4.49 | 26 |
| mos_mqn1 | MQN1 | mos.draw | - | 3.78 x 6.37 | 24 |
| mos_mqn2 | MQN2 | mos.draw | - | 4.98 x 3.50 | 17 |
| mos_mcp | MCP | mos.draw | - | 8.68 x 4.80 | 42 |
| mos_mcn | MCN | mos.draw | - | 13.98 x 4.05 | 57 |
| rppd_ra | RA | passives.draw_rppd_single | - | 11.74 x 11.30 | 133 |
| rppd_rs | RS | passives.draw_rppd_single | rppd_rs | 23.44 x 23.48 | 550 |
| rppd_rb | RB | passives.draw_rppd_single | - | 20.74 x 20.71 | 429 |
| cmim_cmn | CMN | passives.draw_cmim_single | cmim_cmn | 54.41 x 58.05 | 3159 |
| cmim_cmp | CMP | passives.draw_cmim_single | - | 20.62 x 24.26 | 500 |
| sum | 57 devices | | | | 25128 |

Drawn by cells/laven_opamp/groups.py from the sizing table, each group alone with its ring or tie, typed by doc/opamp_design.py. The area row (stretch, at most 40000 um2) leaves 1.59 times the sum of the groups for their placement and routing.

<!-- end of groups -->

## Layout

![laven_opamp layout](pictures/laven_opamp.png)

The top cell is drawn by `cells/laven_opamp/laven_opamp.py` in `make build`. It places each of the 34 groups as a sub-cell drawn by its generator at the sizing table's sizes (the table above), and routes every net on a grid of Metal4 (along x) and Metal5 (along y) at 0.6 um pitch with 0.3 um wires, drawn by the generic helpers of `laven/route.py`. The groups already use Metal1 to Metal3 for their own tracks, so the routing runs over them. Every via of vdd, vss and out has a second cut beside it where there is room. The picture is drawn from the GDS by `doc/layout_picture.py` in `make doc`.

| region | groups |
|---|---|
| PMOS, top row | pair_mp12, mirror_mb3 |
| PMOS, second row | mirror_ma3, mirror_mpx, mos_msw, matched_mp56, matched_mabp with MQP2 beside it, mos_mvs1, mos_mcp, mos_mbk |
| NMOS, middle | cascode_mn36, pair_mn12, matched_mabn with MQN2 beside it |
| bias, left and bottom | rppd_rs, rppd_rb, rppd_ra, then a row of mirror_ma1 with MA2 beside it, mirror_mnm1, mirror_mbn, MB1, MB2, MCN, MS1, MS2; MS3 along the bottom edge |
| right edge | MQP1 and MOP at the top, CMN and CMP below them, MQN1 and MON beside CMP |

The pins are Metal4 pads on the block's edge: inp and inn on the left, out on the right, vdd at the top and vss at the bottom. Each replica sits beside the device it biases in the same orientation, and each input pair keeps its own ring. The block is 252.4 by 151.6 um, 38,264 um2, against the area row's 40,000 um2 (stretch). The groups alone take 25,128 um2. The top cell draws in 1.9 to 3.4 s, against a goal of 10 s, and a whole `make build` takes about 5 s.

The wiring capacitance of the nets the rows feel, with coupling, from `signoff extract` with "rc" of the top cell and of each group alone (at 9b681f3, the layout's last commit before it was named in the configuration):

| net | whole block (fF) | groups alone (fF) | routing (fF) |
|---|---|---|---|
| a2 | 386.3 | 332.7 | 53.6 |
| b2 | 276.8 | 203.8 | 73.0 |
| gp | 166.7 | 136.1 | 30.6 |
| gn | 114.5 | 79.2 | 35.3 |
| lt | 86.7 | 59.8 | 26.8 |
| inp | 231.0 | 200.8 | 30.1 |
| inn | 232.2 | 203.9 | 28.4 |
| out | 143.8 | 112.4 | 31.3 |

gn and lt stay under 200 fF with the groups' own tracks counted. The routing adds 353 fF to the eleven nets of the wiring budget together (a1, a2, b1, b2, gp, gn, lt, lb, tailp, tailn and out), under its 1 pF. With the groups' own Metal3 tracks counted they carry 1,665 fF, most of it inside mirror_mb3 and cascode_mn36. The budget was set by adding capacitance on the schematic, and the extracted rows below are what holds the design.

### Rows after extraction

Every row below is measured with the 10 kOhm and the 10 pF of the load returned to VDD/2, as every amplifier bench returns them, and with that load every binding row of the specification is met on the extracted layout at all six corners. With the 10 kOhm returned to VSS the follower oscillates at high output levels, where it sources the load current, and the low swing gap exceeds 0.2 V, so that load is not supported.

The extracted figures come from the first `signoff run signoff/laven_opamp.toml` on the layout (signoff 1.6c, .ci/run on a clean clone of 4c8dcf8, 2026-12-24), and the schematic's from the schematic run of the same day typed in the section Rows at every corner at 9aa548e. Each cell gives the extracted figure, with the schematic's in brackets. That run's spec took 1,555 s of wall time on 8 cores, and its faults on extracted copies were still running when .ci/run passed 60 minutes, so the configuration holds the schematic again until the extracted run fits CI.

| row | tt | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| dc_gain | 94.66 (95.85) | 90.54 (91.53) | 96.52 (97.84) | 88.61 (89.7) | 95.38 (96.58) | 93.88 (95.06) |
| unity_gain_bandwidth | 7.483 (7.528) | 5.78 (5.811) | 10.26 (10.25) | 8.721 (8.672) | 7.616 (7.66) | 7.347 (7.393) |
| phase_margin | 68.25 (68.93) | 68.27 (69.08) | 63.56 (64.36) | 58.08 (59.71) | 68.27 (68.95) | 68.2 (68.88) |
| psrr_vdd | 56.3 (56.35) | 54.11 (54.41) | 59.07 (58.97) | 57.73 (58.01) | 56.56 (56.48) | 56.04 (56.21) |
| swing_low | 0.179 (0.1649) | 0.1896 (0.1747) | 0.1637 (0.1495) | 0.1873 (0.1711) | 0.1815 (0.1674) | 0.1763 (0.1621) |
| swing_high | 0.1464 (0.1241) | 0.1585 (0.1368) | 0.1358 (0.1134) | 0.1772 (0.1545) | 0.1477 (0.1252) | 0.1451 (0.1228) |
| quiescent_current | 172.8 (178.9) | 159.3 (163.9) | 177.3 (183.6) | 177.4 (183.2) | 177.8 (184.1) | 167.7 (173.5) |
| input_noise | 25.4 (25.45) | 29.93 (29.94) | 20.16 (20.22) | 24.58 (24.56) | 25.27 (25.32) | 25.52 (25.57) |
| startup | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| gm_variation | 13.59 (12.75) | 12.55 (11.67) | 15.31 (13.91) | 12.27 (9.491) | 13.29 (12.33) | 14.85 (13.85) |
| slew_rate | 3.654 (3.813) | 3.855 (4.011) | 3.922 (4.092) | 6.038 (6.286) | 3.691 (3.85) | 3.62 (3.779) |
| psrr_vss | 38.7 (38.75) | 36.51 (36.56) | 41.45 (41.51) | 40.5 (40.57) | 38.84 (38.9) | 38.55 (38.6) |
| logic_ripple | 2.559 (1.242) | 2.714 (1.463) | 2.442 (1.098) | 2.655 (1.456) | 2.554 (1.228) | 2.564 (1.258) |

Over 30 mismatch samples at tt the extracted quiescent current is at most 190.0 uA (schematic 199.8), the offset sigma 1.28 mV (0.84) and the least CMRR 67.5 dB (63.3), both in sample 29. The stretch rows cmrr and gm_variation (15.31 % at ff_cold against at most 15 %) are missed and listed in `signoff/pending`. The area row is met at 38,264 um2.

The extraction costs 1.0 to 1.3 dB of DC gain and 0.7 to 1.6 deg of phase margin, and adds 14 to 16 mV to the low swing gap and 22 to 23 mV to the high one (ff_hot high gap 0.177 V against 0.2 V). The least margin of any binding row is the phase margin at ff_hot, 58.1 deg against 55 deg. The logic ripple at the output doubles, 2.56 against 1.24 mV at tt, as the groups joined without routing did in the plan's CI study (section Verification flow), because the extraction adds the substrate and tie resistances that carry the shared ground's bounce.

## Balance of matched devices

Matched devices must see the same surroundings, not only share a centroid. The centroid check therefore also compares two balanced devices on their extracted diffusion and on their fingers at the row ends. The rule covers A and B of every pair and matched pair (MP1/MP2, MN1/MN2, MP5/MP6, MABP/MFP and MABN/MFN) and the equal halves of the summing circuit (MN3/MN4, MN5/MN6 and MP3/MP4). A cell's record lists its balanced devices in the property `balanced`, and `python -m laven.checks` runs the check on every cell whose record has one. A single cell is checked by `python -m laven.checks.centroid GDS NETLIST --balanced INP:DA,INN:DB`.

- Diffusion: ad, as, pd and ps of the netlist that `signoff extract` writes, summed over every finger on a net, dummies included. The drain nets of the two devices are compared, and their source nets where these differ. A pair's TAIL and a mirror's supply are one net and are not compared.
- Row ends: how many of each device's fingers are the first or the last finger of a row, dummies left out. A row is the fingers whose gates span the same y in the GDS. The counts must be equal.

Magic keeps the diffusion beside each finger on that finger's own terminal. A strip between two fingers is halved between them, and an end strip goes whole to its finger. The perimeter is that of the strip, gate edges included, so a 2 um finger beside a 0.38 um strip gets 0.38 um2 and 2.38 um. A finger whose source and drain are one net, as a dummy is, keeps the strip on one side only and writes 0 for the other. In our rows it keeps the strip on its left, so a dummy at the left end of a row counts the end strip (0.68 um2 in pair_n) and one at the right end half an inner strip (0.38 um2). Every extracted simulation uses these figures, so the rule compares them as written. A net with more dummies at left row ends than at right ones therefore fails against one with the opposite, even where the two are drawn as mirror images. The generators keep each net's end dummies alike at both ends: a pair's rows give each drain net the dummies at both ends of its own rows or islands, and a balanced mirror row whose ends lie on the pair's own nets draws its end dummies on islands of their own, each read as one whole end strip at either end. cascode_n_mn36 failed by 2.46 um2 on B1 against B2 before this, with the dummies sharing the end strips.

ext2spice writes each figure with five decimals in its SI prefix (p for areas, u for perimeters, up to 100 of either), after rounding it to a C float. Two totals over equal drawn strips are sums of the same figures and can differ only by that rounding. The tolerance is therefore the sum, over every figure of both totals, of half a unit in the fifth decimal of the figure's prefix plus 2^-24 of the figure. It comes to 0.00068 um2 and 0.00074 um on the drain nets of pair_p_mp12 (about 130 figures a net) and to 0.00005 um2 on pair_n. A strip one 5 nm grid step longer on the narrowest finger of 0.3 um adds 0.0015 um2 to its net, more than twice the largest of these.

Mirrors of three or more equal one-unit devices (MNM1 to MNM3, and MBN with MQPS and MCPS) are exempt. Each of their devices has one finger in each half of the mirror, and the second half is drawn as the mirror image of the first. The row ends then go to the device at the outer end of a half and, in two rows, to the one at the middle, and the third device holds none in any order.

Measured at 849c0a3 by `make build`, `signoff extract signoff/laven_cells.toml` and `python -m laven.checks.centroid build/gds/CELL.gds build/extracted/CELL.spice --balanced INP:DA,INN:DB`:

| cell | drain area of A and B (um2) | drain perimeter of A and B (um) | row ends of A and B | verdict |
|---|---|---|---|---|
| pair_p_mp12 (4 rows, ABBA over BAAB) | 127.18020 and 127.18020 | 699.22000 and 699.22000 | 4 and 4 | pass |
| pair_n (one row of two ABBA groups) | 2.58000 and 1.52000 | 16.58000 and 9.52000 | 2 and 0 | fail |

## Draw time

The groups are drawn by the generators in plain Python, and most of their calls are rule and layer lookups. laven.tech keeps every lookup in memory under the value of PDK_ROOT, so a drawing reads the kit only on the first lookup of each name, and a changed PDK_ROOT is read afresh. Before this cache, a profile of the 34 groups' draw found about three quarters of its 3.1 to 3.3 s in `tech.kit_root()`, called 244,000 times (the fourth review, main at 2e9a30c). The timing loop of `make drawtime` run once on a checkout of 2e9a30c and once on the tree with the cache, one after the other on 2026-12-24, gave medians of 7 of 2.24 s and 0.42 s for the 34 groups.

`make drawtime` times the 34 groups in the project's Python, and the size grid both in the project's Python and in one `klayout -zz` process beside the kit's SG13_dev PCells of the same sizes (nmosHV or pmosHV with the same w, l and ng). The PCells can only be drawn there, and timing laven.mos in the same process keeps the interpreter and klayout.db the same for both sides. Each set is drawn a fixed number of times and the median is typed. A PCell is timed from a new layout to its drawn variant, and a grid cell from a new layout to the return of mos.draw, and no GDS is written on either side. The PCell draws the device alone, where laven.mos also draws the gate strap, the Metal2 over the strips, the body tie and, in some cells, dummies, so the ratio compares unequal amounts of layout.

<!-- draw time, typed by doc/draw_time.py -->
| drawn | process | cells | median of 7 (ms) |
|---|---|---|---|
| amplifier groups, LAVEN generators | project Python | 34 | 426.1 |
| size grid, laven.mos | project Python | 22 | 40.9 |
| size grid, laven.mos | KLayout | 22 | 55.9 |
| size grid, SG13_dev PCells | KLayout | 22 | 24.7 |

In the KLayout process laven.mos took 2.27 times the PCells' time over the size grid.

| cell | device | W (um) | L (um) | nf | laven.mos (ms) | PCell (ms) | ratio |
|---|---|---|---|---|---|---|---|
| grid_n01 | nmosHV | 0.3 | 0.45 | 1 | 0.54 | 0.79 | 0.69 |
| grid_n02 | nmosHV | 0.6 | 1 | 2 | 1.02 | 0.56 | 1.84 |
| grid_n03 | nmosHV | 0.9 | 10 | 3 | 3.92 | 0.59 | 6.63 |
| grid_n04 | nmosHV | 16 | 0.45 | 16 | 3.01 | 2.46 | 1.23 |
| grid_n05 | nmosHV | 2 | 0.45 | 2 | 0.57 | 0.59 | 0.97 |
| grid_n06 | nmosHV | 1 | 10 | 1 | 1.22 | 0.47 | 2.61 |
| grid_n07 | nmosHV | 10 | 0.45 | 1 | 1.29 | 0.87 | 1.48 |
| grid_n08 | nmosHV | 30 | 1 | 3 | 3.69 | 1.60 | 2.30 |
| grid_n09 | nmosHV | 20 | 10 | 2 | 5.77 | 1.18 | 4.91 |
| grid_n10 | nmosHV | 17 | 1 | 17 | 2.79 | 2.43 | 1.15 |
| grid_n11 | nmosHV | 4 | 1.05 | 4 | 1.58 | 0.78 | 2.03 |
| grid_p01 | pmosHV | 0.3 | 0.4 | 1 | 0.41 | 0.48 | 0.87 |
| grid_p02 | pmosHV | 0.6 | 1 | 2 | 0.95 | 0.52 | 1.83 |
| grid_p03 | pmosHV | 0.9 | 10 | 3 | 3.61 | 0.65 | 5.54 |
| grid_p04 | pmosHV | 16 | 0.4 | 16 | 2.67 | 2.48 | 1.08 |
| grid_p05 | pmosHV | 2 | 0.4 | 2 | 0.61 | 0.62 | 0.99 |
| grid_p06 | pmosHV | 1 | 10 | 1 | 1.27 | 0.43 | 2.97 |
| grid_p07 | pmosHV | 10 | 0.4 | 1 | 1.35 | 0.91 | 1.49 |
| grid_p08 | pmosHV | 30 | 1 | 3 | 3.64 | 1.60 | 2.28 |
| grid_p09 | pmosHV | 20 | 10 | 2 | 5.72 | 1.23 | 4.65 |
| grid_p10 | pmosHV | 17 | 1 | 17 | 2.77 | 2.55 | 1.09 |
| grid_p11 | pmosHV | 4 | 1.46 | 4 | 1.61 | 0.94 | 1.71 |

Typed by `make drawtime` on Thu Dec 24 17:01:44 UTC 2026, on a machine with 8 cores that other jobs shared, so the times are noisy. The groups were timed in this project's Python 3.11.7, the grid and the PCells in one `klayout -zz` process (KLayout 0.30.8, Python 3.13.5).
<!-- end of draw time -->

## Current budget

<!-- budget, typed by doc/opamp_design.py -->
| block | devices drawing from VDD | architecture (uA) | sizing rows (uA) | tt (uA) | ff_hot (uA) |
|---|---|---|---|---|---|
| bias and start-up | MA3, MA4, MS3, MVS1, MB3, MB4, MBK | 15 | 19.8 | 20.3 | 23.8 |
| input tails | MTP, MPX, MPX1, MPX2 | 40 | 34.9 | 17.2 | 26.0 |
| summing circuit | MP3, MP4 | 50 | 45.0 | 44.1 | 37.5 |
| class-AB control | MBNS, MQP1, MQNS, MCP, MCNS | 15 | 6.8 | 9.2 | 7.8 |
| output quiescent | MOP | 70 | 77.4 | 88.2 | 88.0 |
| total | | 190, at most 250 at ff_hot | 184.0 | 178.9 | 183.1 |

Each block sums the drain currents of its devices whose source is vdd, in the follower at VDD/2 with 10 kOhm and 10 pF to VDD/2. The VDD current of the same operating point is 178.9 uA at tt and 183.2 uA at ff_hot, and the block sums lie 0.000 % and 0.009 % from it, where the generator allows 1 %. Width-sized devices carry no current in the sizing rows.
<!-- end of budget -->

## Hand estimates

<!-- estimates, typed by doc/opamp_design.py -->
| figure | formula | estimate | simulated at tt | estimate against simulated |
|---|---|---|---|---|
| DC gain (dB) | 20 log10((gm_MN1 + gm_MP1) R_node A_out) | 93.2 | 95.9 | -2.7 dB |
| UGB (MHz) | (gm_MN1 + gm_MP1) / (2 pi (Cmn + Cmp)) | 7.94 | 7.53 | x1.05 |
| phase margin (deg) | 90 - atan(UGB / p2) | 78.6 | 68.9 | +9.7 deg |
| PSRR(VDD) at 100 kHz (dB) | 20 log10(UGB / 100 kHz) - 20 log10(Cmp / (Cmn + Cmp)) | 58.1 | 56.3 | +1.8 dB |
| quiescent current (uA) | sum of the sizing rows' ID whose source is vdd | 184.0 | 178.9 | x1.03 |
| swing gap to VSS (V) | 2 / (gm/ID)_MON at ID = (VDD/2 - gap) / 10 kOhm + ID_MON | 0.151 | 0.165 | x0.91 |
| swing gap to VDD (V) | 2 / (gm/ID)_MOP at ID = (VDD/2 - gap) / 10 kOhm + ID_MOP | 0.162 | 0.124 | x1.31 |
| input noise at 100 kHz (nV/rtHz) | sqrt(8 k T gamma (gm_MN1 + gm_MP1 + gm_MP4 + gm_MN4 + gm_MPX2)) / (gm_MN1 + gm_MP1) | 20.6 | 25.5 | x0.81 |
| slew rate (V/us) | ID_MTP / (Cmn + Cmp) | 4.05 | 3.81 | x1.06 |
| start-up after the ramp (us) | 0 once VDD passes Vgs_MA1 + abs(Vgs_MA3) within the 100 us ramp | 0 (VDD = 1.66 V at 50.2 us) | 0.0 | +0.0 us |

| quantity | formula | value at tt |
|---|---|---|
| gm_MN1 + gm_MP1 | | 0.1 + 211.4 uS |
| Cmn, Cmp | w l 1.5 fF/um2 of CMN and CMP | 3.822, 0.417 pF |
| R_up | (gm_MP6 / gds_MP6) / (gds_MP4 + gds_MPX2 + gds_MN1) | 937.9 MOhm |
| R_down | (gm_MN6 / gds_MN6) / (gds_MN4 + gds_MP1) | 9.0 MOhm |
| R_node | R_up R_down / (R_up + R_down) | 8.9 MOhm |
| A_out | (gm_MOP + gm_MON) / (1 / 10 kOhm + gds_MOP + gds_MON) | 24.2 |
| C1 | cgg_MOP + cgg_MON | 0.717 pF |
| p2 | (gm_MOP + gm_MON) Cm / (2 pi (CL (C1 + Cm) + C1 Cm)), Cm = Cmn + Cmp, CL = 10 pF | 39.55 MHz |
| ID_MON, ID_MOP at the gaps | (VDD/2 - gap) / 10 kOhm + ID at VDD/2 | 238.1, 237.0 uA |
| (gm/ID)_MON, (gm/ID)_MOP at the gaps | tt sizing table of the device's L at ID/W | 13.26, 12.31 1/V |
| gm_MP4 + gm_MN4 + gm_MPX2 | | 290.2 + 354.7 + 0.1 uS |
| ID_MTP | | 17.2 uA |
| Vgs_MA1 + abs(Vgs_MA3) | | 0.775 + 0.882 V |

ID, Vgs, gm, gds and cgg are PSP's at the operating point of the follower at VDD/2 at tt; PSP's cgg leaves out the overlaps. R_node and with it the gain leave out the class-AB control transistors between gp and gn. The phase margin leaves out every pole above p2, so it is an upper bound. The simulated bandwidth and phase margin are the least of the follower at 0.3 V, VDD/2 and VDD - 0.3 V, the estimates are at VDD/2. The quiescent estimate leaves out MS3, MBK and MCP, sized by width, with no budget current.

The swing gaps take Vdsat of the output device as 2 / (gm/ID) at the current it carries at the gap, with gm/ID read from the tt table of its length at abs(Vds) = 1 V. The bench places the gap where the open-loop gain has fallen 6 dB from mid-supply, that is about where the output conductance has doubled, gds of the output device having grown to match 1 / 10 kOhm and the other device's gds as its Vds falls to Vdsat. The estimate leaves out the shape of that triode edge and the rise of gm with the current. It also adds the device's whole current at VDD/2 to the load current. Near the rail the class-AB control lowers the other device to its minimum current, and only that minimum adds to the load current, so the current is taken high.

The input noise is the thermal channel noise of the input pairs and of MP4, MN4 and MPX2, doubled for the two sides of the summing circuit, at T = 300.15 K with gamma = 2/3, the long-channel value in saturation. The input pairs run in weak inversion, where the factor is n/2, close to 2/3 for n near 1.3. Flicker noise at 100 kHz is left out, as are the cascodes and the class-AB control. The slew rate takes the whole tail current of MTP into the Miller capacitors, and the simulated figure is the slower edge of a 2 V step. The start-up estimate is 0 because the beta multiplier's diodes MA1 and MA3 carry their tt current once VDD passes the sum of their Vgs, before the ramp ends. It leaves out the time the bias and the output take to settle after that.
<!-- end of estimates -->

## Rows at every corner

Every row below is measured with the 10 kOhm and the 10 pF returned to VDD/2, and every binding row holds with that load; a load returned to VSS is not supported (section Rows after extraction).

The rows below come from `signoff run signoff/laven_opamp.toml` on the schematic, which holds each row at the six corners of the specification and the dc bench over 30 mismatch samples. The layout rows wait for the layout.

<!-- rows, typed by doc/opamp_design.py -->
| row | limit | tt | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 80 dB | 95.85 | 91.53 | 97.84 | 89.7 | 96.58 | 95.06 |
| unity_gain_bandwidth | at least 5 MHz | 7.528 | 5.811 | 10.25 | 8.672 | 7.66 | 7.393 |
| phase_margin | at least 55 deg | 68.93 | 69.08 | 64.36 | 59.71 | 68.95 | 68.88 |
| psrr_vdd | at least 50 dB | 56.35 | 54.41 | 58.97 | 58.01 | 56.48 | 56.21 |
| swing_low | at most 0.2 V | 0.1649 | 0.1747 | 0.1495 | 0.1711 | 0.1674 | 0.1621 |
| swing_high | at most 0.2 V | 0.1241 | 0.1368 | 0.1134 | 0.1545 | 0.1252 | 0.1228 |
| quiescent_current | at most 300 uA | 178.9 | 163.9 | 183.6 | 183.2 | 184.1 | 173.5 |
| input_noise | at most 40 nV/rtHz | 25.45 | 29.94 | 20.22 | 24.56 | 25.32 | 25.57 |
| startup | at most 50 us | 0 | 0 | 0 | 0 | 0 | 0 |
| quiescent_current_mismatch | at most 300 uA | 199.8 (worst of 30 samples, sample 17) | not measured | not measured | not measured | not measured | not measured |
| offset_sigma (stretch) | at most 2 mV | 0.8425 (sigma of 30 samples) | not measured | not measured | not measured | not measured | not measured |
| gm_variation (stretch) | at most 15 % | 12.75 | 11.67 | 13.91 | 9.491 | 12.33 | 13.85 |
| cmrr (stretch) | at least 70 dB | 63.33 (worst of 30 samples, sample 29) | not measured | not measured | not measured | not measured | not measured |
| slew_rate (stretch) | at least 3 V/us | 3.813 | 4.011 | 4.092 | 6.286 | 3.85 | 3.779 |
| area (stretch) | at most 40000 um2 | not measured | not measured | not measured | not measured | not measured | not measured |
| psrr_vss (stretch) | no limit | 38.75 | 36.56 | 41.51 | 40.57 | 38.9 | 38.6 |
| logic_ripple (stretch) | no limit | 1.242 | 1.463 | 1.098 | 1.456 | 1.228 | 1.258 |

From `signoff run signoff/laven_opamp.toml` (signoff 1.6c, verdict OPEN) of 2026-12-24, on the schematic, typed by doc/opamp_design.py.
<!-- end of rows -->

## Crossings of the operating range

The crossings run outside CI with `make crossings`: every bench that feeds a binding row, on the schematic, at VDD = 3.0 and 3.3 V for ss and ff at -40 and 125 C, tt at 125 C with rppd bcs, ss with rppd and MIM bcs, and ff with rppd and MIM wcs. The same script holds the largest abs(Vgs) and abs(Vds) of every device over those runs to 3.3 V (T4).

<!-- crossings, typed by laven/crossings.py -->
Run on 2026-12-24 12:17 with signoff 1.6c: `python -m laven.crossings --config signoff/laven_opamp.toml --range full --schematic --voltages loop,swing,startup --target doc/opamp_design.md --workers 2`, 14 crossings of the full range, benches dc, loop, noise, psrr, startup, swing on the schematics through `signoff sim build/crossings/laven_opamp/crossings.toml BENCH --schematic --corner C --samples 0 -j 1`, in 2.9 min on 2 workers.

| crossing | MOS | rppd | MIM | temperature | VDD | corner |
|---|---|---|---|---|---|---|
| ss_cold_3v0 | ss | wcs | wcs | -40 C | 3.0 V | own |
| ss_cold_3v3 | ss | wcs | wcs | -40 C | 3.3 V | own |
| ss_hot_3v0 | ss | wcs | wcs | 125 C | 3.0 V | own |
| ss_hot | ss | wcs | wcs | 125 C | 3.3 V | locked |
| ff_cold_3v0 | ff | bcs | bcs | -40 C | 3.0 V | own |
| ff_cold | ff | bcs | bcs | -40 C | 3.3 V | locked |
| ff_hot_3v0 | ff | bcs | bcs | 125 C | 3.0 V | own |
| ff_hot | ff | bcs | bcs | 125 C | 3.3 V | locked |
| tt_hot_rbcs_3v0 | tt | bcs | typ | 125 C | 3.0 V | own |
| tt_hot_rbcs_3v3 | tt | bcs | typ | 125 C | 3.3 V | own |
| ss_rbcs_cbcs_3v0 | ss | bcs | bcs | 27 C | 3.0 V | own |
| ss_rbcs_cbcs_3v3 | ss | bcs | bcs | 27 C | 3.3 V | own |
| ff_rwcs_cwcs_3v0 | ff | wcs | wcs | 27 C | 3.0 V | own |
| ff_rwcs_cwcs_3v3 | ff | wcs | wcs | 27 C | 3.3 V | own |

The figure of each binding row at each crossing follows, with a miss in bold. A row with samples is held on the nominal run, because the crossings run no samples.

| crossing | dc_gain (>= 80 dB) | unity_gain_bandwidth (>= 5 MHz) | phase_margin (>= 55 deg) | psrr_vdd (>= 50 dB) | swing_low (<= 0.2 V) | swing_high (<= 0.2 V) | quiescent_current (<= 300 uA) | input_noise (<= 40 nV/rtHz) | startup (<= 50 us) | quiescent_current_mismatch (<= 300 uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 96.53 | 6.554 | 72.86 | 55.24 | 0.1406 | 0.1015 | 153.5 | 25.18 | 0 | 153.5 |
| ss_cold_3v3 | 97.25 | 6.673 | 72.75 | 55.38 | 0.1483 | 0.1067 | 160.8 | 24.73 | 0 | 160.8 |
| ss_hot_3v0 | 91.51 | 5.792 | 69 | 55.9 | 0.1691 | 0.1296 | 162.7 | 29.32 | 0 | 162.7 |
| ss_hot | 91.53 | 5.811 | 69.08 | 54.41 | 0.1747 | 0.1368 | 163.9 | 29.94 | 0 | 163.9 |
| ff_cold_3v0 | 96.84 | 10.11 | 64.41 | 58.81 | 0.1425 | 0.1061 | 175.7 | 20.57 | 0 | 175.7 |
| ff_cold | 97.84 | 10.25 | 64.36 | 58.97 | 0.1495 | 0.1134 | 183.6 | 20.21 | 0 | 183.6 |
| ff_hot_3v0 | 89.06 | 8.597 | 58.37 | 59.89 | 0.1711 | 0.142 | 181.9 | 24.05 | 0 | 181.9 |
| ff_hot | 89.7 | 8.672 | 59.71 | 58.01 | 0.1711 | 0.1545 | 183.2 | 24.56 | 0 | 183.2 |
| tt_hot_rbcs_3v0 | 92.35 | 8.012 | 62.72 | 60.84 | 0.1755 | 0.1437 | 198.9 | 23.84 | 0 | 198.9 |
| tt_hot_rbcs_3v3 | 92.08 | 8.091 | 62.79 | 58.05 | 0.1767 | 0.1531 | 196.9 | 24.72 | 0 | 196.9 |
| ss_rbcs_cbcs_3v0 | 98 | 9.507 | 64.89 | 60.17 | 0.1675 | 0.1264 | 205.5 | 23.29 | 0 | 205.5 |
| ss_rbcs_cbcs_3v3 | 97.91 | 9.55 | 65.91 | 58.56 | 0.1749 | 0.132 | 209.5 | 23.84 | 0 | 209.5 |
| ff_rwcs_cwcs_3v0 | 92.76 | 5.971 | 71.15 | 54.3 | 0.1495 | 0.1088 | 147.7 | 27.32 | 0 | 147.7 |
| ff_rwcs_cwcs_3v3 | 94.03 | 6.074 | 71 | 54.45 | 0.1564 | 0.1181 | 153.7 | 26.85 | 0 | 153.7 |

Device voltages of laven_opamp come from our own ngspice runs of build/netlist/laven_opamp.spice with the decks of loop, swing, startup at every crossing, taken at every point of their operating points, sweeps and transients, and each is held to 3.3 V. Where equal values occur, the first crossing is named.

| quantity | device | largest | where |
|---|---|---|---|
| abs(Vgs) | XMS3 | 3.300 V | ss_cold_3v3 loop xlow |
| abs(Vds) | XMOP | 3.299 V | ff_cold swing xdut, v-sweep = 3.3 |

| device | model | largest abs(Vgs) | where | largest abs(Vds) | where |
|---|---|---|---|---|---|
| XMA1 | sg13_hv_nmos | 0.842 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 0.842 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 |
| XMA2 | sg13_hv_nmos | 0.754 V | ss_cold_3v3 startup xdut, time = 0.0001 | 2.403 V | ff_rwcs_cwcs_3v3 startup xdut, time = 0.0001003 |
| XMA3 | sg13_hv_pmos | 0.962 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 0.962 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 |
| XMA4 | sg13_hv_pmos | 0.962 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 2.592 V | ff_rwcs_cwcs_3v3 startup xdut, time = 0.0001003 |
| XMS1 | sg13_hv_nmos | 0.815 V | ss_cold_3v3 startup xdut, time = 2.846e-05 | 2.493 V | ff_rwcs_cwcs_3v3 startup xdut, time = 0.0001003 |
| XMS2 | sg13_hv_nmos | 0.842 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 0.815 V | ss_cold_3v3 startup xdut, time = 2.846e-05 |
| XMS3 | sg13_hv_pmos | 3.300 V | ss_cold_3v3 loop xlow | 3.289 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XMTP | sg13_hv_pmos | 0.962 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 1.886 V | ff_hot loop xlow |
| XMSW | sg13_hv_pmos | 1.155 V | ss_rbcs_cbcs_3v3 loop xhigh | 2.232 V | ff_rwcs_cwcs_3v3 swing xdut, v-sweep = 7.128e-14 |
| XMNM1 | sg13_hv_nmos | 0.979 V | ss_rbcs_cbcs_3v3 loop xhigh | 0.979 V | ss_rbcs_cbcs_3v3 loop xhigh |
| XMNM2 | sg13_hv_nmos | 0.979 V | ss_rbcs_cbcs_3v3 loop xhigh | 2.108 V | ff_hot loop xhigh |
| XMNM3 | sg13_hv_nmos | 0.979 V | ss_rbcs_cbcs_3v3 loop xhigh | 3.263 V | ss_rbcs_cbcs_3v3 loop xlow |
| XMPX | sg13_hv_pmos | 1.134 V | ss_rbcs_cbcs_3v3 loop xhigh | 1.134 V | ss_rbcs_cbcs_3v3 loop xhigh |
| XMPX1 | sg13_hv_pmos | 1.134 V | ss_rbcs_cbcs_3v3 loop xhigh | 0.941 V | ss_cold_3v3 startup xdut, time = 3.098e-05 |
| XMPX2 | sg13_hv_pmos | 1.134 V | ss_rbcs_cbcs_3v3 loop xhigh | 0.941 V | ss_cold_3v3 startup xdut, time = 3.098e-05 |
| XMVS1 | sg13_hv_pmos | 0.863 V | ss_cold_3v3 startup xdut, time = 0.0001 | 0.863 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XMVS3 | sg13_hv_nmos | 0.842 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 1.894 V | ff_rwcs_cwcs_3v3 swing xdut, v-sweep = 2.329 |
| XMN1 | sg13_hv_nmos | 1.062 V | ss_cold_3v3 loop xhigh | 2.949 V | ff_cold loop xlow |
| XMN2 | sg13_hv_nmos | 1.380 V | ss_cold_3v3 startup xdut, time = 3.098e-05 | 2.949 V | ff_cold loop xlow |
| XMP1 | sg13_hv_pmos | 1.341 V | ss_cold_3v3 loop xlow | 2.766 V | ss_cold_3v3 loop xhigh |
| XMP2 | sg13_hv_pmos | 1.341 V | ss_cold_3v3 loop xlow | 2.766 V | ss_cold_3v3 loop xhigh |
| XMB1 | sg13_hv_nmos | 0.756 V | ss_cold_3v3 startup xdut, time = 0.0001 | 1.782 V | ss_cold_3v3 startup xdut, time = 5.83e-05 |
| XMB2 | sg13_hv_nmos | 1.028 V | ss_cold_3v3 startup xdut, time = 5.74e-05 | 2.235 V | ff_hot startup xdut, time = 0.0001012 |
| XMB3 | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 |
| XMB4 | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 2.051 V | ff_hot startup xdut, time = 0.0001012 |
| XMBK | sg13_hv_pmos | 0.962 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 2.051 V | ff_hot startup xdut, time = 0.0001012 |
| XMP3 | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 0.941 V | ss_cold_3v3 startup xdut, time = 3.098e-05 |
| XMP4 | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 0.941 V | ss_cold_3v3 startup xdut, time = 3.098e-05 |
| XMP5 | sg13_hv_pmos | 0.963 V | ss_cold_3v3 startup xdut, time = 0.0001 | 0.897 V | ss_cold_3v3 startup xdut, time = 3.108e-05 |
| XMP6 | sg13_hv_pmos | 0.993 V | ss_cold_3v0 swing xdut, v-sweep = 3 | 2.854 V | ss_cold_3v3 swing xdut, v-sweep = 7.128e-14 |
| XMN5 | sg13_hv_nmos | 0.873 V | ss_cold_3v3 startup xdut, time = 6.69e-05 | 0.706 V | ss_cold_3v3 startup xdut, time = 3.134e-05 |
| XMN6 | sg13_hv_nmos | 0.891 V | ss_cold_3v3 swing xdut, v-sweep = 7.128e-14 | 2.812 V | ss_cold_3v3 swing xdut, v-sweep = 3.3 |
| XMN3 | sg13_hv_nmos | 0.790 V | ss_cold_3v3 swing xdut, v-sweep = 7.128e-14 | 0.772 V | ss_cold_3v3 startup xdut, time = 3.163e-05 |
| XMN4 | sg13_hv_nmos | 0.790 V | ss_cold_3v3 swing xdut, v-sweep = 7.128e-14 | 0.925 V | ss_cold_3v3 startup xdut, time = 3.143e-05 |
| XMABP | sg13_hv_pmos | 1.949 V | ss_cold_3v0 swing xdut, v-sweep = 3 | 2.315 V | ff_hot swing xdut, v-sweep = 1.749 |
| XMABN | sg13_hv_nmos | 1.579 V | ff_hot swing xdut, v-sweep = 3.3 | 2.315 V | ff_hot swing xdut, v-sweep = 1.749 |
| XMFP | sg13_hv_pmos | 1.418 V | ss_cold_3v3 startup xdut, time = 8.3e-05 | 2.310 V | ff_hot swing xdut, v-sweep = 3.3 |
| XMFN | sg13_hv_nmos | 1.057 V | ss_rbcs_cbcs_3v3 loop xhigh | 2.310 V | ff_hot swing xdut, v-sweep = 3.3 |
| XMOP | sg13_hv_pmos | 3.031 V | ss_cold_3v3 swing xdut, v-sweep = 7.128e-14 | 3.299 V | ff_cold swing xdut, v-sweep = 3.3 |
| XMON | sg13_hv_nmos | 2.991 V | ss_rbcs_cbcs_3v3 swing xdut, v-sweep = 3.3 | 3.298 V | ff_cold swing xdut, v-sweep = 7.128e-14 |
| XMBN | sg13_hv_nmos | 0.805 V | ss_cold_3v3 startup xdut, time = 0.0001 | 0.805 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XMBNS | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 2.729 V | ff_hot startup xdut, time = 0.0001013 |
| XMQP1 | sg13_hv_pmos | 0.780 V | ss_cold_3v3 startup xdut, time = 0.0001 | 0.780 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XMQP2 | sg13_hv_pmos | 1.364 V | ss_cold_3v3 startup xdut, time = 0.0001 | 1.364 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XMQPS | sg13_hv_nmos | 0.805 V | ss_cold_3v3 startup xdut, time = 0.0001 | 1.847 V | ff_hot startup xdut, time = 0.0001011 |
| XMQN1 | sg13_hv_nmos | 0.759 V | ss_cold_3v3 startup xdut, time = 0.0001 | 0.759 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XMQN2 | sg13_hv_nmos | 1.057 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 1.057 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 |
| XMQNS | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 1.935 V | ff_hot startup xdut, time = 0.0001013 |
| XMCP | sg13_hv_pmos | 1.151 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 1.151 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 |
| XMCPS | sg13_hv_nmos | 0.805 V | ss_cold_3v3 startup xdut, time = 0.0001 | 2.391 V | ff_hot startup xdut, time = 0.0001023 |
| XMCN | sg13_hv_nmos | 1.045 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 | 1.045 V | ss_rbcs_cbcs_3v3 startup xdut, time = 0.0001 |
| XMCNS | sg13_hv_pmos | 0.860 V | ss_cold_3v3 startup xdut, time = 9.99e-05 | 2.466 V | ff_hot startup xdut, time = 0.000101 |

| device | model | largest voltage across | where |
|---|---|---|---|
| XRA_1 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_2 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_3 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_4 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_5 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_6 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_7 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRA_8 | rppd | 0.016 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_1 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_2 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_3 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_4 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_5 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_6 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_7 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_8 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_9 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_10 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_11 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_12 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_13 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_14 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_15 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_16 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_17 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_18 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_19 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_20 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRS_21 | rppd | 0.047 V | tt_hot_rbcs_3v3 startup xdut, time = 0.0001 |
| XRB_1 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_2 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_3 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_4 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_5 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_6 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_7 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_8 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_9 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_10 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_11 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_12 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_13 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_14 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_15 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_16 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_17 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XRB_18 | rppd | 0.042 V | ss_cold_3v3 startup xdut, time = 0.0001 |
| XCMN | cap_cmim | 3.155 V | ff_rwcs_cwcs_3v3 swing xdut, v-sweep = 7.128e-14 |
| XCMP | cap_cmim | 3.130 V | ss_rbcs_cbcs_3v3 swing xdut, v-sweep = 3.3 |

Every binding row that was run is met and every voltage is within 3.3 V at every crossing.
<!-- end of crossings -->

## Mismatch

`make mc SAMPLES=N` runs the dc and cmrr benches over N fixed-seed mismatch samples.

<!-- monte carlo, typed by laven/montecarlo.py -->
Run on 2026-12-24 12:20 with signoff 1.6c: `python -m laven.montecarlo --config signoff/laven_opamp.toml --samples 300 --schematic --target doc/opamp_design.md`, that is `signoff sim signoff/laven_opamp.toml dc --schematic --samples 300 -j 8` and `signoff sim signoff/laven_opamp.toml cmrr --schematic --samples 300 -j 8`, in 0.7 min on 8 cores. Each value is read from the run log of its sample. Sigma is taken with n - 1.

| figure | corner | samples | mean | sigma | min | max | past the limit |
|---|---|---|---|---|---|---|---|
| dc.iq_ua (uA) | tt | 300 | 178.5 | 8.955 | 153.3 | 207.6 | 0 above 300 uA |
| dc.vos_mv (mV) | tt | 300 | 0.002343 | 1.017 | -3.452 | 2.686 |  |
| cmrr.dc_db (dB) | tt | 300 | 87.92 | 10.95 | 49.33 | 131.7 | 14 below 70 dB |
<!-- end of monte carlo -->

## Common-mode rejection

The cmrr row (stretch, at least 70 dB in every one of signoff's 30 mismatch samples at tt) is missed by one sample in `signoff run signoff/laven_opamp.toml` on the schematic with the finger counts of the layout: sample 29 gives 63.4 dB, and the other 29 lie above 70 dB. Before those finger counts the same 30 samples gave 71.9 to 111.4 dB. The spread has not changed. Over the 300 samples of `make mc` above, 14 fall below 70 dB (the least 49.3 dB, mean 87.9 dB, sigma 11.0 dB), against 11 (least 55.9 dB, mean 87.4 dB, sigma 10.4 dB) before. About 5 % of the samples fall below 70 dB, so a set of 30 holds one or two of them more often than none, and the row is a stretch that the present design meets only by the draw. The rejection at VDD/2 is set by the drain conductance of the PMOS pair and its mismatch, and raising it is work for after the layout. The first sizing missed it by a wide margin, and the current switch's takeover was the cause.

Inside the takeover the offset is the mix of the two pairs' offsets, weighted by the NMOS pair's share of the tail current. It therefore moves with the common mode by about (Vos_N - Vos_P) times the slope of that share. `python doc/tail_share.py` prints the share against the common mode, for a loaded follower at tt, 27 C and 3.3 V on the netlist of `make build`. The design reached the present one in three steps. Each step was run on a copy with `signoff sim signoff/laven_opamp.toml BENCH --schematic` for the cmrr, gm, loop and swing benches.

1. The first sizing (commit 66bf08f) held the switch's gate two PMOS diode drops (MVS1, MVS2) below VDD. At tt the takeover ran from 1.56 to 1.85 V (10 % to 90 % of the NMOS share). At VDD/2 the share was 0.29 and its slope 2.9 per volt, by `python doc/tail_share.py` at that commit. For a hand estimate, take each pair's offset sigma as the 1.55 mV that `make mc` gave for the mix at VDD/2. The difference then has a sigma near 2.2 mV, and 2.9 x 2.2 mV = 6.4 mV/V, or 44 dB. signoff's 30 samples gave 37.7 to 65.0 dB. The 300 samples gave a mean of 48.1 dB, a sigma of 9.9 dB and 291 below 70 dB, inside a factor of 2 of the estimate.
2. Narrower diodes (MVS1 and MVS2 at gm/ID 6, 2.475 um wide) pulled the takeover below VDD/2, to 1.17 to 1.46 V at tt by the same deck on typical passives, and the NMOS pair was lengthened to 1.2 um. CMRR rose to at least 73.7 dB and gm_variation to at most 14.4 %, but swing_low at ff_hot grew to 0.37 V. The takeover of two diodes climbs by about 0.35 V from 27 to 125 C, so at ff_hot VDD/2 lay inside it again (1.38 to 1.74 V). With the NMOS pair conducting, the top make-up sources MPX1 and MPX2 run out of headroom near the low rail. Widening MPX brought the gap down only to 0.20 V.
3. The step kept here holds the switch's gate one diode drop (MVS1) and the drop of RS below VDD. RS is 205 kOhm of rppd carrying the beta multiplier's current through MVS3. The diode's drop falls with temperature and the drop on RS rises, so the takeover stays high at every corner. `python doc/tail_share.py --corner C` puts it at 1.87 to 2.15 V at tt, 1.78 to 2.17 V at ff_hot, 1.78 to 2.14 V at ss_hot and 1.92 to 2.16 V at ff_cold. At VDD/2 the share is now 0.0005 at tt, with a slope of 0.018 per volt, and at most 0.014 at the hot corners, which leaves the PMOS pair alone at mid-supply. Its drain conductance then sets the rejection. With MP1 and MP2 at 0.5 um the least of 30 samples was 59.6 dB, with 9 below 70. At 0.8 um it was 62.5 dB, with 1 below. At 1 um every sample passes. The longer pair's drain capacitance at b2 cost phase margin, which the 6 % larger Miller capacitors restore (section Topology).

## Input gm over the common mode

The gm_variation row (stretch, at most 15 %) is met at all six corners, from 9.5 % to 13.9 % (ff_cold), in the same signoff run. At the first sizing it was 10.7 % to 15.55 %, missed at ff_cold. The gm bench reads the loop's crossover with the output held at VDD/2 while the common mode runs from VSS to VDD, so its figure follows the pairs' gm. In the first sizing's run the least crossover lay at 1.4 V and the most at 1.7 V at tt and ff_cold, both inside the takeover. With the takeover moved above 1.75 V, the extremes are set by the takeover near 2 V and by the two ends.

## Short forms of the gm and ripple benches

On the extracted netlist the gm and ripple benches would take most of the amplifier's simulation time, so CI runs short forms of both and the full forms run outside CI with `make fullbenches`. Both forms print the same figure names, and signoff runs only the short forms, because no row reads `gm_full` or `ripple_full`.

- **ripple** runs the transient to 55 ns and takes the peak-to-peak of one logic period, 45 to 55 ns, which holds the fifth pulse. `ripple_full` runs to 250 ns and takes ten settled pulses from 150 to 250 ns. The time step stays at 10 ps in both. A copy of `ripple_full` run to 300 ns with a window for each period (not kept) put the period's peak-to-peak up to 2.7 % from the settled value at the second pulse, 1.0 % at the third and 0.6 % at the fourth, so the fifth is the first that reads within the tolerance below at every corner.
- **gm** measures both rails and the band from VDD - 1.9 V to VDD - 0.9 V in 0.1 V steps, 13 common modes at 3.3 V against the 34 of `gm_full`. The current switch's gate is referenced to VDD, so the band follows VDD. On the schematic the least crossover lies at 1.6 to 1.8 V, just below the takeover, and the most at 2.0 to 2.1 V inside it, or at VDD (fs). Between the band and each rail the crossover runs monotonically.
- All four decks set ngspice's KLU solver themselves. It is not set for every bench in the configuration, because ngspice 45 refuses `.noise` under KLU, and the noise bench then prints no figure. The gm and ripple figures are the same to every printed digit with KLU and without it at all six corners.

We hold the short forms to these tolerances:

- The ripple short form must read within 0.5 % of the full form. Doubling the time step moves the figure by 3 %, so the short window adds less than a sixth of the error that the bench's own step already carries. The row is printed only.
- The gm short form must read the same as the full form to every printed digit. Each of its points is the same analysis as the full form's point at that common mode, so it can differ only by missing an extreme, and then it reads low, towards passing the row.

| corner | gm variation_pct, short | full | ripple out_pp_mv, short | full | difference |
|---|---|---|---|---|---|
| tt | 12.749 | 12.749 | 1.2430 | 1.2422 | +0.06 % |
| ss_hot | 11.67 | 11.67 | 1.4683 | 1.4628 | +0.38 % |
| ff_cold | 13.906 | 13.906 | 1.0959 | 1.0977 | -0.16 % |
| ff_hot | 9.4906 | 9.4906 | 1.4559 | 1.4558 | +0.01 % |
| sf | 12.334 | 12.334 | 1.2290 | 1.2282 | +0.07 % |
| fs | 13.852 | 13.852 | 1.2591 | 1.2583 | +0.06 % |

The figures come from `make fullbenches FULL_CORNERS=tt,ss_hot,ff_cold,ff_hot,sf,fs` on the schematic at commit a75ffe8 (signoff 1.6c). The short forms also locate the same least and most common modes as the full form at every corner. CPU times are the user and system time of each ngspice run, re-run on one thread from its run folder, summed over the six corners. They vary by about 20 % with the load of the machine.

| bench | short form | full form | ratio |
|---|---|---|---|
| gm | 24.9 s | 55.9 s | 2.2 |
| ripple | 22.5 s | 91.0 s | 4.0 |

In the whole `signoff run signoff/laven_opamp.toml` on the schematic, measured the same way at 9aa548e and at a75ffe8, gm fell from 58.2 to 20.1 s and ripple from 94.9 to 19.6 s, and the amplifier's simulations from 247.9 to 128.2 s, with the same verdict. KLU makes no difference to the time on the schematic. Once the configuration names the layout, `make fullbenches` runs both forms on the extracted netlist too, and the tolerances above are checked again there before the short forms are trusted.

## The output_pmos_long fault

output_pmos_long doubles the length of the output PMOS MOP in a copy. signoff cannot catch it yet, because spec:swing_high waits for the layout, and the fault stays in `signoff/pending`. On the schematic the fault makes both gaps smaller, not larger. `signoff sim signoff/laven_opamp.toml swing --schematic` on the patched copy gives a largest high gap of 0.127 V (ff_hot) and a largest low gap of 0.143 V (ss_hot), against 0.154 V and 0.170 V for the design. The class-AB stacks set the gate voltage of MOP from the drop of its replica MQP1, which the patch leaves alone, so the longer MOP idles at less current. The mid-supply open-loop gain falls with it, 35 629 against 52 734 at tt. The gap is taken where the gain is 6 dB below that mid-supply value, so both gaps move outward. The design rows of the review's case T3 come with the first extracted run. On this evidence they must catch a change in the gap in either direction, or be taken on the mid-supply gain.

## Design choices that the corners set

The worst corners are ff_hot for gain and phase margin and ss_hot for bandwidth and PSRR. At ff_hot the output transistors' gate-source voltage falls to about 0.45 V, which leaves little room for the source and cascode transistors of the summing circuit. The sizing therefore keeps MP3/MP4 and MN3/MN4 wide and long (L = 3 um) and the cascodes at L = 2 um, biases the cascode gates from diode replicas whose current density tracks the cascodes, and makes the branch current independent of the common mode. The bandwidth spread between ss_hot and ff_cold comes from the rppd and MIM corners acting together on gm/C, so the Miller capacitance is chosen for phase margin at ff_cold and ff_hot with the bandwidth at ss_hot just inside 5 MHz plus margin.

The fault miller_quarter, which cuts both Miller capacitors to a quarter, fails the phase-margin row in the same signoff run.
