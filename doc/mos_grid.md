# laven_mos size grid

The size grid holds each parameter of the MOS generator at its extremes. Every cell has its own pins D, G, S and B and is extracted with wire resistance. The error is the drain current of the extracted cell against the kit model of the same W, L and nf, at |Vgs| = 0.9 V and |Vds| = 1.65 V, positive where the drawn cell carries more current. The row drain_current holds its magnitude to 2 %.

| cell | device | W (um) | finger (um) | L (um) | nf | gate | dummies | area (um2) | wiring (fF) | error tt (%) | error ss_hot (%) | error ff_cold (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| grid_n01 | nmos | 0.3 | 0.3 | 0.45 | 1 | one-ended | no | 5.34 | 0.75 | -0.104 | -0.067 | -0.164 |
| grid_n02 | nmos | 0.6 | 0.3 | 1 | 2 | two-ended | yes | 21.80 | 4.34 | -0.030 | -0.021 | -0.046 |
| grid_n03 | nmos | 0.9 | 0.3 | 10 | 3 | one-ended | yes | 166.21 | 24.24 | -0.005 | -0.004 | -0.005 |
| grid_n04 | nmos | 16 | 1 | 0.45 | 16 | two-ended | yes | 62.70 | 15.11 | -0.265 | -0.161 | -0.424 |
| grid_n05 | nmos | 2 | 1 | 0.45 | 2 | one-ended | no | 9.62 | 1.64 | -0.131 | -0.079 | -0.210 |
| grid_n06 | nmos | 1 | 1 | 10 | 1 | two-ended | no | 45.14 | 6.81 | -0.004 | -0.003 | -0.005 |
| grid_n07 | nmos | 10 | 10 | 0.45 | 1 | two-ended | no | 27.95 | 6.68 | -0.316 | -0.207 | -0.482 |
| grid_n08 | nmos | 30 | 10 | 1 | 3 | one-ended | yes | 99.46 | 13.82 | -0.190 | -0.147 | -0.252 |
| grid_n09 | nmos | 20 | 10 | 10 | 2 | two-ended | yes | 550.82 | 67.20 | -0.015 | -0.012 | -0.018 |
| grid_n10 | nmos | 17 | 1 | 1 | 17 | one-ended | no | 93.56 | 15.73 | -0.121 | -0.080 | -0.197 |
| grid_n11 | nmos | 4 | 1 | 1.05 | 4 | two-ended | yes | 38.21 | 7.30 | -0.067 | -0.044 | -0.109 |
| grid_p01 | pmos | 0.3 | 0.3 | 0.4 | 1 | one-ended | no | 8.21 | 0.77 | -0.036 | -0.027 | -0.053 |
| grid_p02 | pmos | 0.6 | 0.3 | 1 | 2 | two-ended | yes | 26.67 | 4.54 | -0.009 | -0.007 | -0.012 |
| grid_p03 | pmos | 0.9 | 0.3 | 10 | 3 | one-ended | yes | 187.13 | 25.48 | -0.002 | +0.001 | -0.002 |
| grid_p04 | pmos | 16 | 1 | 0.4 | 16 | two-ended | yes | 67.56 | 15.18 | -0.087 | -0.072 | -0.115 |
| grid_p05 | pmos | 2 | 1 | 0.4 | 2 | one-ended | no | 13.02 | 1.67 | -0.043 | -0.035 | -0.056 |
| grid_p06 | pmos | 1 | 1 | 10 | 1 | two-ended | no | 52.19 | 7.14 | -0.001 | -0.001 | -0.001 |
| grid_p07 | pmos | 10 | 10 | 0.4 | 1 | two-ended | no | 37.29 | 6.78 | -0.105 | -0.091 | -0.134 |
| grid_p08 | pmos | 30 | 10 | 1 | 3 | one-ended | yes | 111.41 | 13.97 | -0.057 | -0.050 | -0.071 |
| grid_p09 | pmos | 20 | 10 | 10 | 2 | two-ended | yes | 575.06 | 68.41 | -0.004 | -0.003 | -0.004 |
| grid_p10 | pmos | 17 | 1 | 1 | 17 | one-ended | no | 105.00 | 16.24 | -0.031 | -0.027 | -0.040 |
| grid_p11 | pmos | 4 | 1 | 1.46 | 4 | two-ended | yes | 54.96 | 9.16 | -0.012 | -0.010 | -0.015 |

The largest error is -0.482 % in grid_n07. The table comes from `signoff run signoff/laven_mos.toml` (signoff 1.6c, verdict PASS) of 2026-12-24, typed by doc/mos_grid.py.

## Crossings of the operating range

The grid bench also runs outside CI with `make crossings`, on the extracted cells, at five crossings of the operating range beyond the three corners above. They are ss at -40 C, ff at 125 C with VDD = 3.0 V, tt at 125 C with rppd bcs, and ss and ff at 27 C with the passive corners set against the MOS corner. The gamma bench is not run there, so the row gamma_arithmetic is held at the three corners only. The section below is typed by that run and kept when this document is typed again.

<!-- crossings, typed by laven/crossings.py -->
Run on 2026-12-24 11:05 with signoff 1.6c: `python -m laven.crossings --config signoff/laven_mos.toml --range short --benches grid --target doc/mos_grid.md`, 5 crossings of the short range, benches grid on the extracted netlists through `signoff sim build/crossings/laven_mos/crossings.toml BENCH --corner C --samples 0 -j 1`, in 0.6 min on 4 workers.

| crossing | MOS | rppd | MIM | temperature | VDD | corner |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | -40 C | 3.3 V | own |
| ff_hot_3v0 | ff | bcs | bcs | 125 C | 3.0 V | own |
| tt_hot_rbcs | tt | bcs | typ | 125 C | 3.3 V | own |
| ss_rbcs_cbcs | ss | bcs | bcs | 27 C | 3.3 V | own |
| ff_rwcs_cwcs | ff | wcs | wcs | 27 C | 3.3 V | own |

The figure of each binding row at each crossing follows, with a miss in bold.

| crossing | drain_current (<= 2 %) | gamma_arithmetic (>= 0.99 and <= 1.01) |
|---|---|---|
| ss_cold | 0.2533 | not run (bench not chosen) |
| ff_hot_3v0 | 0.3386 | not run (bench not chosen) |
| tt_hot_rbcs | 0.2698 | not run (bench not chosen) |
| ss_rbcs_cbcs | 0.2263 | not run (bench not chosen) |
| ff_rwcs_cwcs | 0.4164 | not run (bench not chosen) |

The row gamma_arithmetic was not run, because its bench was not chosen.

No device voltages were taken in this run.

Every binding row that was run is met at every crossing.
<!-- end of crossings -->
