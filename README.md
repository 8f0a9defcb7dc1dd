# LAVEN

LAVEN (Layout Analog Verified Elements, Noise-aware) is a Python library that draws IHP SG13G2 3.3 V layout primitives with klayout.db. A rail-to-rail class-AB operational amplifier, to be laid out whole from these primitives, is designed on its schematic. It is meant as a buffer on mixed-signal chips whose analog parts sit next to noisy 1.2 V logic, so every primitive carries its body ties or guard ring, and the sizing code knows the excess channel noise and the gate resistance of the devices it draws. The amplifier is laid out whole from these primitives, DRC and LVS clean, and is signed off on its schematic until its extracted run fits CI, and `signoff/pending` lists what is missing.

The first primitive is the multi-finger sg13_hv_nmos and sg13_hv_pmos generator (`laven/mos.py`). It draws total W, L and nf with the gate contacted on one or both ends, optional dummy fingers on the net of the diffusion they share, and a body tie.

```
python -m laven mos nmos --w 4 --l 0.5 --nf 4 --contacts two --dummies -o build/x.gds
```

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), ngspice, Magic, Netgen and KLayout, and the `signoff` command. The Makefile makes its own virtual environment in `.venv` from `python3.11`, the version the specification names, and falls back with a note to the first `python3` on PATH where 3.11 is not installed. CI ran on Python 3.11.7.

| command | what it does |
|---|---|
| `make` | builds every GDS into `build/` and runs `signoff run` on every configuration in `signoff/`, in parallel |
| `make test` | builds, runs our own checks on every built cell and on the amplifier groups drawn alone, then the tests (pytest) |
| `make doc` | types the tables of `doc/` from the last signoff run and a fresh extraction |
| `make crossings` | runs the grid bench and the mirror, rppd and cmim benches on the extracted cells at five crossings of the operating range, and every amplifier bench with a binding row on the schematic at 14 crossings with its device voltages, and types each table into `doc/mos_grid.md`, `doc/primitives.md` and `doc/opamp_design.md` (outside CI) |
| `make mc SAMPLES=N` | runs every amplifier figure of a row with samples (dc.vos_mv, dc.iq_ua and cmrr.dc_db) on the schematic over N fixed-seed mismatch samples and types the spreads into `doc/opamp_design.md` (outside CI) |
| `make fullbenches` | runs the short forms of the gm and ripple benches that CI runs beside their full forms (`gm_full`, `ripple_full`) at tt (`FULL_CORNERS` for more), on the schematic and, once the configuration names a layout, on the extracted netlist, and prints both forms' figures and the CPU time of each (outside CI) |
| `make drawtime` | times the drawing of the 34 amplifier groups, and of the size grid against the kit's SG13_dev PCells of the same sizes, and types the medians and their ratio into `doc/opamp_design.md` (outside CI) |

`signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every part of the specification that is not built or not met yet.

## Results

The size grid of `laven_mos` is twenty-two cells, eleven NMOS and eleven PMOS, listed in `cells/mos_grid/grid.py`. The eleventh of each is drawn with dummies at a length where the Via1 cuts of a dummy-gate pad once filled the pad from edge to edge (1.05 um NMOS, 1.46 um PMOS), so that the kit's DRC holds their enclosure. Every cell passes the kit's DRC, LVS against its typed netlist, and Magic extraction with wire resistance. The largest drain-current difference of an extracted grid cell from the kit model of the same W, L and nf (row drain_current, limit 2 %) is:

| corner | id_error_pct |
|---|---|
| tt | 0.32 % |
| ss_hot | 0.21 % |
| ff_cold | 0.48 % |

These figures come from `signoff run signoff/laven_mos.toml`. `make crossings` runs the same bench on the extracted cells at five crossings of the operating range (ss at -40 C, ff at 125 C with VDD = 3.0 V, tt at 125 C with rppd bcs, and ss and ff with the passive corners set against them), where the largest error is 0.42 % (ff with rppd and MIM wcs), as `doc/mos_grid.md` gives from that run. `doc/mos_grid.md` gives every cell's parameters, area, wiring capacitance and error at each corner from the same run, typed by `make doc`.

`laven/noise.py` holds the two noise models of the sizing: van der Ziel's excess noise factor with hot electrons, and the gate resistance of nf fingers contacted on one or both ends, with the finger choice that keeps the gate-resistance noise below a stated share of the channel noise. The gamma bench reads the channel thermal noise of the extracted cell grid_n07 from `.noise` at 0.1, 0.2, 0.3 and 0.5 V of overdrive and prints it beside the model. The same arithmetic on a 10 kOhm resistor gives 1.0000 at every corner (row gamma_arithmetic, 0.99 to 1.01).

The composite primitives of `laven_cells` are common-centroid differential pairs and matched pairs (`laven/pair.py`), balanced so that A and B see the same diffusion, dummies and row ends: an even number of rows taking turns ABBA and BAAB, or one row of ABBA groups beside as many BAAB groups on a second island, or a single group as AB over BA, with a dummy at each island end on its drain and plain and low-voltage cascode current mirrors (`laven/mirror.py`, one generator `draw_units` of two-finger units, reference and output units interleaved about the middle, `mirror.draw` a call of it for ratios 1:1 to 1:8), each inside its own p+ substrate ring (NMOS) or n-well guard ring (PMOS) from `laven/taps.py`, and two passive arrays (`laven/passives.py`): an rppd segment array of two matched series resistors, ABBA with grounded dummy segments, and a cap_cmim array of two matched capacitors, rows ABBA over BAAB in a ring of dummy units, the second capacitor drawn as the first turned half round so that both top plates see the same wiring. Sixteen cells are drawn by the scripts in `cells/<cell>/`, with xschem schematics beside them: pair_n, pair_p, mirror_n (1:4), mirror_p (1:1), cascode_n (1:2), cascode_p (1:1), cascode_p_l065 (1:2 at L = 0.65 um, a length of the same Via1 fault), rppd_array, cmim_array and cmim_array_bare (8 units of 9.325 um a capacitor with no dummy ring), and six drawn at the amplifier's sizes by the generators' extensions: pair_p_mp12 (the input pair MP1/MP2, 31 ABBA groups in four rows, ABBA over BAAB), matched_p_mp56 (the cascodes MP5/MP6 as a matched pair of independent devices, `pair.draw_matched`), mirror_p_mb3 (MB3 feeding six outputs in unit fingers, `mirror.draw_units`, four rows, rows 4 and 3 the half-turn images of rows 1 and 2, with MP3 and MP4 balanced), cascode_n_mn36 (MN3 to MN6, a cascode row of its own size with the middle nodes b1 and b2 as pins, MN3/MN4 and MN5/MN6 balanced, their end dummies on islands of their own), rppd_rs (RS, 21 segments in series, `passives.draw_rppd_single`) and cmim_cmn (CMN, one plate, `passives.draw_cmim_single`). The six carry typed views (`python -m laven.views`). `signoff run signoff/laven_cells.toml` passes drc, lvs and pex on all sixteen, meets every binding row and catches the faults finger_moved, ring_removed, ring_opened, finger_count, pair_trade, one_island, mirror_trade and cascode_trade (SIGNOFF PASS). The three trades move a two-finger unit of one device to its neighbour's place on pair_p_mp12, mirror_p_mb3 and the cascode row of cascode_n_mn36, so that each copy still passes LVS and fails the centroid check. The largest mirror error (row mirror_error, limit 2 %) is 0.41 % at tt, 0.45 % at ss_hot and 0.45 % at ff_cold (cascode_n at 2.7 V is the worst), and the pair offset over 30 mismatch samples has a sigma of 4.27 mV (stretch row, printed). The ratio error of the two resistors (row rppd_ratio, limit 0.5 %) is at most 0.0077 %, and that of the two capacitors (row cap_ratio) is below 1e-9 %, because both extract with the same wiring and the corner runs hold no mismatch. At the same five crossings of `make crossings` every row of the mirror, rppd and cmim benches is met. The mirror error is largest, 1.59 %, at ff and 125 C with VDD = 3.0 V, where the PMOS cascode outputs held at 2.7 V sit only 0.3 V below VDD. `doc/primitives.md` is the datasheet of these primitives, typed from the same run. It also holds the crossings table of that run.

`make test` runs our own checks on every built cell (`python -m laven.checks`): the finger count and finger width of every device of every cell against its schematic's ng and w (signoff's LVS merges parallel fingers, so it does not see them), the ring and the centroid of each composite, the balance of matched devices (equal extracted drain and source areas and perimeters, dummies included, and equal row-end fingers), and the latch-up distance (LU.a, LU.b) and the wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) with their margins and locations. These measure the kit's rules, and the verdict on them stays signoff's. It also draws each of the 29 amplifier groups with devices alone (`cells/laven_opamp/groups.py`), extracts them and holds their finger counts to the sizing table, and their rings, centroids and balance; a group whose pair devices differ in W, L or nf, or whose mirror outputs differ from the reference in finger width or L, is refused. Every generator refuses a bad number (zero, negative, NaN, infinite, not a number, or above the largest size that the kit's models, layout rules or PCells allow, as each docstring gives) with its own error naming the parameter, and `python -m laven mos` exits 2 with that message. `.ci/run` also runs `python -m laven.stretch`, which fails when a stretch row missed by a signoff run is not listed in `signoff/pending` as `laven:stretch:NAME`, or a listed one is met.

The amplifier `laven_opamp` is designed on its schematic (`cells/laven_opamp/`), a rail-to-rail class-AB buffer of complementary input pairs with a current switch, a folded-cascode summing circuit, floating class-AB control and common-source outputs, compensated by cascoded Miller capacitors with 90 % of the capacitance on the VSS side. `laven/sizing.py` sweeps gm/ID tables of sg13_hv_nmos and sg13_hv_pmos on the kit models and turns the budget of `cells/laven_opamp/design.py` into W, L and nf, with even finger counts for matched devices and whole unit fingers for mirror outputs; `cells/laven_opamp/schematic.py` types the xschem schematic from that table, with the resistors and capacitors as the single cells draw them. `cells/laven_opamp/groups.py` names the generator that draws each group of devices; drawn alone at the schematic's sizes the groups add up to 25,128 um2. `signoff run signoff/laven_opamp.toml` holds the schematic to the specification at six corners, with the worst corner of each row: DC gain at least 89.7 dB (ff_hot), unity-gain bandwidth at least 5.81 MHz (ss_hot), phase margin at least 59.7 deg (ff_hot), PSRR from VDD at 100 kHz at least 54.4 dB (ss_hot), swing gaps at most 0.175 V to VSS (ss_hot) and 0.155 V to VDD (ff_hot), quiescent current at most 184.1 uA (sf) and 199.8 uA over 30 mismatch samples, input noise at 100 kHz at most 29.9 nV/rtHz (ss_hot), and start-up within the supply ramp at every corner. Every row, on the schematic and after extraction, is measured with the 10 kOhm and the 10 pF of the load returned to VDD/2, as every amplifier bench returns them, and every binding row holds with that load. With the 10 kOhm returned to VSS the follower oscillates at high output levels, where it sources the load current, and the low swing gap exceeds 0.2 V, so that load is not supported. Of the stretch rows measured on the schematic, offset sigma (0.84 mV), gm variation (at most 13.9 %) and slew rate (at least 3.78 V/us) are met, and CMRR is missed by one of the 30 samples (63.3 dB), listed as `laven:stretch:cmrr` in `signoff/pending`; the area row waits for the layout and is listed as `laven:stretch:area`. The faults miller_quarter and startup_removed are caught; output_pmos_long is not, because the 6 dB gap shrinks with it, and it stays listed until the headroom rows of the next issue. These are the schematic's figures. The amplifier is laid out by `cells/laven_opamp/laven_opamp.py` from the groups, routed on Metal4 and Metal5 with `laven/route.py`, 252.4 by 151.6 um (38,264 um2, the area row's stretch limit being 40,000 um2), and it passes the kit's DRC and LVS against the schematic. A `signoff run signoff/laven_opamp.toml` with the layout named in the configuration (in .ci/run at 4c8dcf8) passed drc, lvs and pex and met every binding row on the extracted netlist with wire resistance at all six corners, the least margins being the high swing gap (0.177 V at ff_hot) and the phase margin (58.1 deg at ff_hot), and it missed the stretch rows cmrr (67.5 dB in one of 30 samples) and gm_variation (15.31 % at ff_cold). Its faults on extracted copies were still running when .ci/run passed 60 minutes, so the configuration holds the schematic again and `signoff/pending` keeps every row of the amplifier. The faults tail_short (LVS) and well_spacing (DRC) run on the drawn top cell, and miller_quarter and startup_removed change layout and schematic together. `doc/opamp_design.md` gives the layout, its wiring and every row extracted beside the schematic. `make crossings` met every binding row at all 14 crossings (3.0 and 3.3 V, ss and ff at -40 and 125 C, and the passive corners), with no device past 3.3 V; `make mc SAMPLES=300` gave an offset sigma of 1.02 mV, a largest quiescent current of 207.6 uA, and 14 of the 300 samples below 70 dB of CMRR (least 49.3 dB). `doc/opamp_design.md` is the design note.

## Documents

| document | contents |
|---|---|
| `doc/mos_grid.md` | the size grid, cell by cell, with the figures of the last signoff run |
| `doc/noise_model.md` | the derivation of the gamma model, gamma from `.noise` beside it at each corner, and the gate-resistance comparison |
| `doc/gate_resistance.md` | the gate resistance of six grid cells by hand, in the PSP card and in the "rc" extraction |
| `doc/mos_peer.md` | the grid cells against the kit's SG13_dev PCells of the same size, extracted the same way |
| `doc/primitives.md` | the datasheet of the pairs, mirrors, rings and passive arrays, with their measured rows |
| `doc/opamp_design.md` | the amplifier's topology, sizing table, current budget, hand estimates and rows at every corner |
| `doc/design_review.rst` | every finding of the design review, with the test or run that covers it |
