# Noise models

The sizing code needs two hand models of the devices it draws: the excess noise factor gamma of the channel thermal noise, and the gate resistance of a multi-finger device. Both live in `laven/noise.py`. This note gives the derivation of the gamma model, the bench that holds it against the kit's PSP model, and the comparison of the gate resistance with the kit model and with extraction.

## Excess noise factor

We follow van der Ziel's hot-electron analysis as recast in "Enhanced Analytic Noise Model for RF CMOS Design" (Koeppe and Harjani), section 2.3. The channel noise is written as Sid = 4 k T gamma gdo, with gdo the drain conductance at Vds = 0. The text copy of the paper has garbled equations, so the closed form was derived again.

### Derivation

The channel is a gradual channel of hot electrons. With the overdrive dV = Vgs - Vt, the channel potential V running from 0 at the source to Vdst at the drain, and the field E = dV/dx:

- mobility mu = mu0 / (1 + E/Ec), with Ec = vsat / mu0,
- electron temperature Te = T (1 + E/Ec)^2, which grows with the square of the field once E passes Ec and is the temperature that gives this mobility when mu falls as Te^-1/2,
- conductance per unit length g = g0 (dV - V) / (1 + E/Ec), with g0 = W Cox mu0, and I = g E.

The paper's variables are y = dV / (Ec L), z = Vdst / (Ec L) and b = Vdst / dV = z / y.

Current. From I (1 + E/Ec) = g0 (dV - V) E, each length element gives I dx = (g0 (dV - V) - I/Ec) dV. Integrating from source to drain:

    I = g0 dV^2 (b - b^2/2) / (L (1 + z))

Noise. In van der Ziel's form, the Johnson noise of an element dx, 4 k Te g / dx, reaches the shorted drain divided by L, so

    Sid = 4 k / (I L^2) * integral from 0 to Vdst of Te g^2 dV

The heating and the mobility loss cancel in Te g^2 = T g0^2 (dV - V)^2, so the integral is T g0^2 dV^3 (1 - (1 - b)^3) / 3. With gdo = g0 dV / L:

    gamma = Sid / (4 k T gdo) = (1 + b y) (1 - b + b^2/3) / (1 - b/2)

or, in the paper's variables, gamma = (1 + z) (1 - z/y + z^2 / (3 y^2)) / (1 - z / (2 y)).

- For b = 1 and dV towards 0, gamma tends to 2/3, the long-channel value of the paper. For b towards 0 it tends to 1, the resistor value of a channel in triode.
- The velocity-saturated channel saturates where the drain field diverges, at b = (sqrt(1 + 2y) - 1) / y, where 1 + z = sqrt(1 + 2y). A device biased at |Vds| = 1.65 V sits there, and `noise.gamma` takes this b unless one is given.
- gamma rises with dV and falls with L, as the paper's Figure 7 shows. At L = 0.18 um with Ec L = 0.45 V (mu0 = 0.04 m2/Vs, vsat = 1e5 m/s), the model rises by 58 % from 0.1 to 0.5 V of overdrive, near the 50 % that the paper reports in section 4 (test_rise_at_the_papers_length).

The transfer factor 1/L is van der Ziel's. It holds exactly when g depends on V alone. When the noise source is also allowed to change the local field, and so the mobility, the transfer becomes 1/(L (1 + z)) and gamma is divided by (1 + z)^2, which makes it fall with overdrive instead. We keep van der Ziel's form because it is the paper's, and the bench below shows what the kit model does.

`tests/test_noise.py` holds the closed form equal to a quadrature of the same integral, with the current solved from the channel length and the field solved at each point, within 1e-6 at four points. It also holds the limits and the two trends.

### Where mu0 and vsat come from

The process specification gives neither. Both are taken from the kit's PSP card. PSP writes velocity saturation through its parameter THESAT, which stands for mu0 / (vsat L), so Ec L = 1 / THESAT. The gamma bench reads THESAT of a kit device of the bench device's size at each corner (`@n.xref.nsg13_hv_nmos[lp_thesat]`), mu0 is the card's uo (0.0467 m2/Vs for sg13_hv_nmos), and vsat = uo / (THESAT L). Only y = dV THESAT enters gamma, so the split between mu0 and vsat does not change it. THESAT carries the corner's temperature and process, uo does not, so the printed vsat carries both.

## Gamma from .noise

The gamma bench (`benches/gamma.sp`) biases the extracted grid cell grid_n07 (one finger of 10 um, L = 0.45 um, gate contacted at both ends) with its drain held at 1.65 V by a 0 V source, read through a current-controlled voltage source. The threshold is extrapolated from the peak transconductance at Vds = 50 mV, and the gate is set 0.1, 0.2, 0.3 and 0.5 V above it. gdo is the slope of the drain current between Vds = -5 mV and +5 mV at the same Vgs.

- Sid is read from PSP's channel terms alone, idid and igig. PSP splits the channel noise into a part uncorrelated with the induced gate noise (idid) and a correlated part that it injects through the gate-noise source (igig). Both reach the drain. The other terms (gate, bulk and well resistors, junctions, and the extracted wiring) are left out. In the tt run below, the substrate resistance of the "rc" extraction alone adds a third (0.1 V) to more than half (0.5 V) of the channel noise density through gmb at the read frequency.
- The frequency is the lowest of a sweep at ten points a decade, 1 kHz to 10 GHz, where the flicker terms are below 1 % of the channel terms. For grid_n07 this lies between 0.25 and 1.6 GHz, so its flicker corner lies between about 2.5 and 16 MHz.
- ngspice writes noise spectra as amplitude densities (A/sqrt(Hz) here), and the raw files say so (voltage-density). The post script refuses a squared density, and the same arithmetic on a 10 kOhm resistor in place of the device must give 1 (row gamma_arithmetic), so a missing or extra square cannot pass.

<!-- gamma table, typed by doc/gamma_table.py -->
| corner | overdrive (V) | gamma from .noise | gamma of the model | read at (GHz) |
|---|---|---|---|---|
| tt | 0.1 | 0.772 | 0.768 | 0.40 |
| tt | 0.2 | 0.719 | 0.863 | 0.63 |
| tt | 0.3 | 0.688 | 0.952 | 1.00 |
| tt | 0.5 | 0.651 | 1.117 | 1.26 |
| ss_hot | 0.1 | 0.767 | 0.733 | 0.25 |
| ss_hot | 0.2 | 0.735 | 0.797 | 0.50 |
| ss_hot | 0.3 | 0.716 | 0.858 | 0.63 |
| ss_hot | 0.5 | 0.692 | 0.974 | 1.00 |
| ff_cold | 0.1 | 0.754 | 0.815 | 0.50 |
| ff_cold | 0.2 | 0.688 | 0.950 | 0.79 |
| ff_cold | 0.3 | 0.649 | 1.075 | 1.26 |
| ff_cold | 0.5 | 0.604 | 1.301 | 1.58 |

| corner | gamma of the 10 kOhm resistor | vsat of the model (m/s) |
|---|---|---|
| tt | 1.0000 | 6.57e+04 |
| ss_hot | 1.0000 | 1.01e+05 |
| ff_cold | 1.0000 | 4.42e+04 |

From `signoff run signoff/laven_mos.toml` (signoff 1.6c, verdict PASS) of 2026-12-24, device grid_n07.
<!-- end of gamma table -->

The resistor gives 1 to within the print precision at every corner.

At 0.1 V of overdrive the model and the kit agree within 0.5 % at tt and within 8 % at the other corners. Above that they part. The kit's gamma falls with overdrive (0.77 to 0.65 at tt), and the model's rises (0.77 to 1.12). The fall is what velocity saturation gives when it is carried through the noise transfer, as the derivation notes, and the kit's card gives no rise from carrier heating in this range. The model keeps van der Ziel's transfer and the hot-electron temperature, so it rises, and it spreads further over the corners because THESAT moves with temperature. At 0.2 V the model lies 8 % (ss_hot) to 38 % (ff_cold) above the kit. The amplifier's devices run at 0.2 V of overdrive or less, where the model is the larger or within 5 % of the kit, so the sizing takes the model's value and errs towards more noise.

## Gate resistance

A finger of width Wf and length L, with gate sheet resistance Rsh, has a distributed resistance of Rsh Wf / (3 L) when contacted on one end and Rsh Wf / (12 L) on both ends, and nf fingers in parallel divide it by nf. To this `noise.gate_resistance` adds the gate contacts and the Metal1 strap.

| part | value | source |
|---|---|---|
| gate poly sheet resistance | 7.0 ohm/sq | salicided gate poly, process specification section 2.7 (Rsil) |
| contact to gate poly | 15 ohm a contact | process specification section 2.14 |
| Metal1 sheet resistance | 0.110 ohm/sq | process specification section 2.13 |

The contacts of every finger end are in parallel, and their number follows the generator's contact row across L. The strap is a line loaded evenly along its length and fed from the pin, which looks like a third of its resistance, and the two-ended style has two straps in parallel.

The kit's PSP card (not the RF one) carries its own gate resistance, which is switched on for every instance: (rshg (Wf / (3 ngcon) + xgw) / (ngcon L) + rint / (Wf L)) / nf + rgo, with ngcon = 2 set by the kit's subcircuit, rshg of 20 ohm/sq (NMOS) or 40 ohm/sq (PMOS), an interface term rint, rgo of 35 ohm or 15 ohm, and PSP's default xgw of 0.1 um. `noise.model_gate_resistance` types this formula from the card.

### Comparison

`doc/gate_resistance.md` gives six grid cells side by side: the hand model by parts, the PSP formula, the rg that ngspice prints at PSP's operating point, and the gate resistance of the "rc" extraction from pin G to the joined gates of the active devices. It is typed by `doc/gate_resistance.py` from the extraction of `signoff extract signoff/laven_mos.toml` (signoff 1.6c).

- The PSP formula lies within 3 % of PSP's own rg in every cell. The rest is the effective width and length that PSP uses.
- PSP's value is dominated by rgo, 35 ohm for every NMOS instance whatever its size. For grid_n04 (16 fingers of 1 um, both ends contacted) the hand model gives 1.6 ohm and PSP 35.8 ohm.
- The extraction lumps the whole gate net into one node, so it gives one resistor from the pin to all fingers. Its value follows the contacts and the strap (15.0 ohm for the single contact of grid_n01, 1.27 ohm for grid_n04 against 1.50 ohm by hand) and holds none of the distributed poly resistance along the fingers, which the hand model adds (13 ohm in grid_n07).
- An extracted netlist simulated on the kit's card therefore counts the gate twice, once as wiring and once inside PSP, and PSP's part is the larger by an order of magnitude in the multi-finger cells.

For an amplifier working at 100 kHz this does not matter. The gate-resistance noise at the input is 4 k T Rg beside the channel's 4 k T gamma gdo / gm^2, a share of Rg gm^2 / (gamma gdo), or Rg gm / gamma with gdo near gm. An input device at gm = 200 uS and gamma = 0.8 gives 0.9 % with PSP's 36 ohm and below 0.1 % with the 2 ohm that a multi-finger layout draws, and flicker noise is well above the white floor at 100 kHz besides. The finger count of the amplifier's devices is therefore set by matching and layout, and the gate resistance only has to stay below the stated share.

For RF use it matters. At gm = 20 mS the same share is 90 % with PSP's 36 ohm, so the simulated noise figure would be set by rgo, while the drawn two-ended multi-finger device gives near 5 %. The kit's RF card scales rshg and rgo by rfmode and so gives the same values at rfmode = 1. An RF design with these cells should take the hand model or the extraction plus the distributed term, and should not rely on the card's rgo.


`noise.choose_fingers` picks the smallest nf whose gate-resistance noise, 4 k T Rg gm^2 at the drain, is below a stated share (10 % unless told) of the channel noise 4 k T gamma gdo, with the finger width inside the model range of 0.3 to 10 um and on the grid.
