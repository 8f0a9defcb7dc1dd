Design review
=============

The architecture was checked before any design work (findings R1 to R9),
read a second time (cases S1 to S4) and checked once more after those
changes (cases T1 to T6), as "Design review of the LAVEN plan" sets out.
Its fourth review (V1 to V8) and the review of the changed plan (W1 to
W4) followed the amplifier-size generators, and each is repaired in the
rows below.
Each finding changed the architecture as its fix says, and no limit was
eased. These tables give every finding with the test or signoff run that
holds it.

The MOS generator, its size grid, the noise models, the primitives of
release 0.2 and the amplifier on its schematic with all its benches are
built. Every finding from R1 to T6 therefore has a test or run now. T3
and T7 name design rows that come with the first extracted run, and until
then the fault they guard stays listed in ``signoff/pending``, as do the
parts that T8 and U1 to U3 ask for. The amplifier's
figures below come from ``signoff run signoff/laven_opamp.toml`` of
2026-12-24 on the schematic (signoff 1.6c, verdict OPEN), from
``make crossings`` (14 crossings) and from ``make mc SAMPLES=300`` of the
same day, as the amplifier's design note gives them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 8 29 29 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - With the budget values and the Miller capacitance split equally
       between the PMOS-side and NMOS-side cascode sources, PSRR at 100 kHz
       is 44 dB at tt and 42 dB at ss_hot. Plain Miller gives 45 and 42 dB.
       Both miss the 50 dB row.
     - At least 80 % of the Miller capacitance returns to VSS-referenced
       nodes, or the PMOS-side cascode bias is referenced to VSS. Plain
       Miller is no fall-back. The psrr bench runs on the schematic at every
       corner before layout (LAVEN architecture, sections Topology and
       Budgets).
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``psrr``. 90 % of the Miller capacitance (CMN, 3.83 pF) returns to
       b2, the source of the bottom cascode. psrr_vdd is 54.4 dB at
       ss_hot, the least of the six corners, and 56.4 dB at tt. Over the 14
       crossings of ``make crossings`` the least is the same 54.4 dB
       (ss_hot). The row on the extracted layout waits for the
       layout.
   * - R2
     - blocker
     - A swing gap taken where the open-loop gain falls to 60 dB lies deep
       in triode and hardly moves with the output PMOS L. The
       output_pmos_long copy then passes and the fault is never caught.
     - The gap is taken at the first output level, going outward from
       mid-supply, where the gain is 6 dB below its mid-supply value. The
       patched copy is run through the swing bench during sizing (LAVEN
       architecture, section Benches). See also S4.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``swing``, which takes each gap at the first 6 dB drop going outward
       (``tests/test_swing_startup.py`` runs its measure on synthetic
       curves with known 6 dB points and on a curve that never drops). The
       largest gaps are 0.175 V low (ss_hot) and 0.154 V high (ff_hot).
       Each sweep steps outward from mid-supply, so no operating point is
       sought with the amplifier driven into a rail; the first bench swept
       from VSS and failed to find one at ss, -40 C, 3.3 V in
       ``make crossings``.
       output_pmos_long is not caught, see S4 and T3.
   * - R3
     - blocker
     - A laven_mos configuration with only stretch gamma rows ends in
       SIGNOFF ERROR, because no binding row is measured by a bench. signoff
       also skips a bench that no row uses, so the gamma bench would never
       run in CI.
     - Locked binding rows for the primitives. laven_mos holds
       drain_current (at most 2 % from the kit model of the same size) and
       gamma_arithmetic (0.99 to 1.01 for a resistor in place of the
       device). laven_cells holds mirror_error, cap_ratio and rppd_ratio
       (LAVEN architecture, section Specification).
     - ``signoff run signoff/laven_mos.toml``, whose binding rows are
       drain_current (bench ``grid``, figure ``grid.id_error_pct``) and
       gamma_arithmetic (bench ``gamma``, figure ``gamma.resistor``), both
       met at tt, ss_hot and ff_cold. ``tests/test_gamma_bench.py`` runs
       the gamma deck with its resistor on ngspice.
       ``signoff run signoff/laven_cells.toml`` holds the binding rows
       mirror_error (bench ``mirror``), cap_ratio (``cmim``) and rppd_ratio
       (``rppd``) at its three corners, and ends in SIGNOFF PASS.
   * - R4
     - serious
     - At 125 C a constant-gm reference gives 26 to 34 % more current with
       typical rppd and up to 61 % more with rppd bcs, which takes the
       240 uA budget past the 300 uA row. The only hot CI corner, ss_hot,
       pairs 125 C with high rppd, which cancels half the rise.
     - A sixth corner, ff_hot (ff, 125 C, rppd bcs, MIM bcs), holds the
       quiescent-current row. The tt budget is 190 uA so that ff_hot stays
       at or below 250 uA. tt at 125 C with rppd bcs joins the crossings.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``dc`` at ff_hot. The summing circuit and the output take their
       current from a threshold-referenced source (I = Vgs/RB), and only
       the input tails copy the beta multiplier. iq_ua is 183.2 uA at
       ff_hot and 184.1 uA at sf, the most of the six corners, and 178.9 uA
       at tt, and at most 199.8 uA over the 30 mismatch samples (207.6 uA
       over the 300 of ``make mc``). ``make crossings`` gives 196.9 uA for
       tt at 125 C with rppd bcs at 3.3 V and 209.5 uA, the most of its 14
       crossings, for ss with rppd and MIM bcs at 3.3 V.
   * - R5
     - serious
     - An outer dummy at the poly pitch shares a signal diffusion (a pair
       drain or the tail). Tied to the body it shorts that net to a rail,
       and left with two nets it stays in the extracted netlist as a device
       the schematic lacks.
     - The gate and both diffusions of each dummy sit on the net of the
       diffusion it shares, which LVS drops as a shorted dummy. Each cell
       states its dummy net, and the finger-count and centroid checks skip
       dummies (LAVEN architecture, section MOS primitive).
     - ``tests/test_mos.py`` checks that the dummy fingers are present and
       that gate, source and drain of each dummy are on the net of the
       diffusion it shares. ``tests/test_composites.py`` refuses a row
       whose dummy sits off the net of its diffusion. In the pairs the
       outer diffusion is DA, and the dummies sit on DA. The LVS of the
       grid cells and of the six laven_cells cells in
       ``signoff run signoff/laven_mos.toml`` and
       ``signoff run signoff/laven_cells.toml`` covers the netlist side,
       because LVS drops only shorted dummies, and ``tests/test_fingers.py``
       holds that the finger count skips them.
   * - R6
     - serious
     - A ring cell on its own holds no device. It passes DRC and fails LVS
       with "the schematic holds no device".
     - Rings are signed off inside the cells they guard, and the ring check
       runs on those cells (LAVEN architecture, section Composite
       primitives).
     - ``signoff run signoff/laven_cells.toml`` signs off each ring inside
       the pair or mirror it guards (drc, lvs and pex of pair_n, pair_p,
       mirror_n, mirror_p, cascode_n, cascode_p). ``tests/test_ring.py``
       holds the ring check, which ``make test`` runs on those cells, and
       the faults ring_removed and ring_opened of that run must fail it.
   * - R7
     - serious
     - While a wildcard such as ``laven_opamp:*`` is pending, a later
       landing that cuts phase margin or adds a DRC error still ends in
       SIGNOFF OPEN, and CI passes.
     - At the first signoff run on a real layout each wildcard is replaced
       by one row for each failing item, and each row is dropped in the
       landing that meets it (LAVEN architecture, section Verification
       flow).
     - ``signoff/pending``, where ``laven_mos:*`` was replaced after the
       first run on real layouts by one row for each failing item (only
       ``laven_mos:spec:gamma_arithmetic``, dropped when the gamma bench
       met it), and ``signoff lock``. ``laven_cells:*`` was replaced at the
       first run of ``signoff/laven_cells.toml`` by the rows of its two
       arrays, dropped when the arrays met them. ``laven_opamp:*`` was
       replaced at the first run of ``signoff/laven_opamp.toml`` by one row
       for each row that waits for the layout, see T2.
   * - R8
     - serious
     - The 2-core step times come to about 62 min once the three parallel
       signoff runs share two cores, before the fault copies are counted.
       The CI limit is 60 min.
     - The three signoff runs are held within 90 core-minutes together
       (about 45 min on 2 cores). Each issue records its measured CI wall
       time and signoff CPU time (LAVEN architecture, section CI).
     - ``.ci/run``, which records its wall time, and the closing note of
       each issue, which gives the CI wall time and the signoff CPU time.
   * - R9
     - minor
     - A working follower can settle before the 100 us ramp ends, so the
       time after the ramp is negative. signoff fails a lone max met only
       by a negative figure, or the measure finds no crossing and voids the
       run.
     - settle_us is printed as 0 when the output settles during the ramp,
       with a test for that case. A startup_removed fault must fail the
       row, and ff_cold catches a reference that starts only from leakage.
       See also S1.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``startup``: settle_us is 0 at all six corners and at all 14
       crossings, since the follower settles during the ramp.
       ``tests/test_swing_startup.py`` holds that a waveform settling in
       the ramp prints 0. The fault startup_removed is caught at four of
       the six corners, ff_cold among them, with 150 us.

Cases of the second review
--------------------------

A second review of the architecture raised four more cases (S1 to S4).
Nothing was simulated for them at the time, because the amplifier was not
built. Each added a rule for the part it touches, and the status gives
the run that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 33 33 20

   * - Case
     - Severity
     - What goes wrong
     - Rule for the part
     - Status
   * - S1
     - blocker
     - The startup bench holds inp at 1.65 V, and the 10 kOhm load to VDD/2
       pulls the output of a dead amplifier to that same level. settle_us
       then prints 0 and the row passes for an amplifier that never starts.
       The startup_removed fault can pass in the same way.
     - The startup bench holds inp at 1.0 V, well away from VDD/2, with
       the load still returned to VDD/2. Only a working amplifier then
       settles within 10 mV of inp.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``startup``, with inp at 1.0 V and the load returned to VDD/2.
       ``tests/test_swing_startup.py`` runs the bench's measure with the
       load alone in place of the amplifier and needs more than 50 us. The
       fault startup_removed fails the row with 150 us.
   * - S2
     - serious
     - Phase margin is measured only at mid-supply with no load current,
       so an amplifier that rings near a rail passes every binding row.
     - The loop bench runs the follower at about 0.3 V, VDD/2 and
       VDD - 0.3 V with the load connected, and prints the least phase
       margin and the least bandwidth of the three as pm_deg and ugb_mhz.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``loop`` (Middlebrook's double injection). The loaded follower runs
       at 0.3 V, VDD/2 and VDD - 0.3 V, and pm_deg and ugb_mhz print the
       least of the three. The least phase margin is 59.7 deg (ff_hot) and
       the least bandwidth 5.81 MHz (ss_hot). Over the 14 crossings the
       least are 58.4 deg (ff_hot at 3.0 V) and 5.79 MHz (ss_hot at
       3.0 V).
   * - S3
     - serious
     - The crossings run only the shortest bench (the dc operating point),
       never at the top of the supply range, and never at 3.0 V with ss at
       -40 C.
     - The crossings of the amplifier run every bench that has a binding
       row, at 3.0 and 3.3 V (the top of the range since T4), for ss and ff
       at -40 and 125 C. They are repeated before each release.
     - ``make crossings`` (``laven/crossings.py``, through
       ``signoff sim --schematic``): the benches dc, loop, noise, psrr,
       startup and swing at 14 crossings, 3.0 and 3.3 V for ss and ff at
       -40 and 125 C among them. Every binding row is met at every
       crossing; the design note gives the table. Its first run on the
       present sizing found no figure for the swing rows at ss, -40 C,
       3.3 V, where the swing bench's first operating point did not
       converge, and the bench was mended as R2 says. It is run by hand before
       each release, outside CI.
   * - S4
     - serious
     - The 0.15 V lower bound on the worst-corner swing gap (LAVEN
       architecture, section Budgets) exists only so that output_pmos_long
       trips. It asks for a weaker output stage than the circuit needs.
     - There is no lower bound on the gap. The output PMOS is sized for the
       needs of the circuit alone. If output_pmos_long then does not trip,
       it stays a listed miss with the analysis.
     - The output PMOS is sized by its own budget (77 uA at gm/ID 17.2,
       L = 0.5 um), with no bound on the gap. output_pmos_long is not
       caught, and ``signoff/pending`` lists it as
       ``laven_opamp:faults:output_pmos_long``. signoff cannot catch it
       before the layout, because spec:swing_high waits for the layout.
       On the schematic the doubled L makes the gap smaller, not larger:
       ``signoff sim signoff/laven_opamp.toml swing --schematic`` on the
       patched copy gives a largest high gap of 0.127 V (ff_hot) against
       0.154 V for the design, and a largest low gap of 0.143 V against
       0.170 V. The class-AB stacks hold the output PMOS's gate at the
       drop of its replica MQP1, which the patch leaves alone, so the
       longer device idles at less current. The mid-supply open-loop gain
       falls (35 629 against 52 734 at tt), and the 6 dB point that
       defines the gap moves outward with it.

Cases of the review of the changed plan
---------------------------------------

One more review read the plan after S1 to S4 changed it, with short
ngspice decks on the kit's models, and found six cases (T1 to T6). The
status gives the run that now holds each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 33 33 20

   * - Case
     - Severity
     - What goes wrong
     - Rule for the part
     - Status
   * - T1
     - serious
     - At ff, -40 C with the bias off, the output of a dead follower rises
       with the supply and passes through the 10 mV band around
       inp = 1.0 V during the ramp. A last crossing inside the ramp prints
       0, and a measure that looks only after the ramp finds no crossing
       and voids the run.
     - The output counts as settled only if it is inside the band at the
       end of a 250 us run. Otherwise the bench prints the whole time after
       the ramp, 150 us, which fails the row. A test with the load alone in
       place of the amplifier must print more than 50.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``startup``, 250 us long, which counts the output as settled only
       inside the band at the end and prints 150 otherwise.
       ``tests/test_swing_startup.py`` runs the measure with the load
       alone in place of the amplifier (more than 50 us) and on an output
       that passes through the band during the ramp and leaves it. The
       fault startup_removed prints 150 us at ff_cold.
   * - T2
     - serious
     - The schematic meets every row, and a later sizing change leaves it
       at 40 deg of phase margin. Every ROW/schematic item is still under
       ``laven_opamp:*``, so CI passes.
     - At the block's first signoff run, its schematic phase included, the
       wildcard is replaced by a row for each item that cannot exist yet
       and one for each ROW/schematic item still failing.
     - ``signoff/pending``. At the first run of
       ``signoff/laven_opamp.toml``, on the schematic, ``laven_opamp:*`` was
       replaced by one row for each row that waits for the layout (met on
       the schematic), with its worst figure. The benches built since took
       their rows out. No ROW/schematic item fails, so none is listed, and
       a schematic regression fails CI.
   * - T3
     - serious
     - A sound worst-corner gap of 0.12 V becomes 0.17 V with L doubled,
       which meets 0.2 V. The fault stays listed and blocks every release.
     - At the first extracted run the project adds swing_low_design and
       swing_high_design at 1.2 times the worst extracted gap (never above
       0.2 V), which the design keeps and the doubled L fails. They are
       never loosened.
     - Listed until the first extracted run, which adds the two design
       rows. ``signoff/pending`` holds
       ``laven_opamp:faults:output_pmos_long`` with the figures of S4. The
       design rows will need to catch a smaller gap, not a larger one, on
       the schematic's evidence.
   * - T4
     - serious
     - The process specification rates the HV gate at 3.3 V for L of at
       least 0.6 um (NMOS) and 0.5 um (PMOS). At 3.6 V the output NMOS gate
       reaches 3.6 V, and a 0.45 um output device is outside the rated
       lengths even at 3.3 V.
     - The operating range ends at 3.3 V. Every amplifier device is drawn
       at or above the rated lengths, and the crossings print the largest
       abs(Vgs) and abs(Vds) of every device, held to 3.3 V.
     - ``tests/test_opamp_design.py`` holds every device of the amplifier
       at or above 0.6 um (NMOS) or 0.5 um (PMOS), and the sizing step
       refuses a shorter one (``tests/test_sizing.py``). ``make crossings``
       prints the largest abs(Vgs) and abs(Vds) of every device over the
       loop, swing and startup runs at 14 crossings: 3.300 V of gate
       voltage on the start-up pull-up MS3, whose gate sits at VSS, and
       3.299 V across the output PMOS MOP at the end of the swing sweep.
       None passes 3.3 V.
   * - T5
     - minor
     - A ramp written as 0 to 3.3 V tests start-up at 3.3 V in the 3.0 V
       crossings.
     - The ramp ends at {vdd}.
     - ``benches/startup.sp`` ramps VDD to ``{vdd}``, and ``make crossings``
       runs it at 3.0 and 3.3 V: settle_us is 0 at all 14 crossings.
   * - T6
     - minor
     - A beta multiplier rises by 50.6 % at ff, 125 C with rppd bcs, so
       190 uA at tt becomes about 286 uA when every branch copies it.
     - The output and summing branches take a reference with a flatter
       slope, and the schematic must show 250 uA or less at ff_hot.
     - ``signoff run signoff/laven_opamp.toml`` on the schematic, bench
       ``dc``: 183.2 uA at ff_hot, below the 250 uA the plan asks of the
       schematic, because the summing and output branches take the
       threshold-referenced source.

The schematic runs, a second simulation and a trial layout draw at
ef3644c added three cases (T7 to T9), and a review of the layout plan
three more (U1 to U3). The severity is our rating, because the review
gives none for these. T9 is mended. The others belong to the layout and
to the next release, and each is held by a row of ``signoff/pending``
until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 33 33 20

   * - Case
     - Severity
     - What goes wrong
     - Rule for the part
     - Status
   * - T7
     - serious
     - With MOP at L = 1 um the class-AB stacks, whose replica MQP1 stays
       at 0.5 um, leave MOP idling at about half its current. The gain at
       VDD/2 falls and both 6 dB gaps shrink, so design rows on the gap
       would pass output_pmos_long too.
     - A headroom bench of its own prints the saturated distance from each
       rail (open loop, 100 mV of overdrive, load to VDD/2). The rows
       headroom_high and headroom_low sit at 1.2 times the worst extracted
       figure. output_pmos_long names spec:headroom_high, and a second
       entry with the same patch names spec:phase_margin.
     - Not built. The first extracted run (``signoff run
       signoff/laven_opamp.toml`` with the layout named, .ci/run at
       4c8dcf8) met every row, and the headroom bench and its rows come with the next
       issue, so ``laven_opamp:faults:output_pmos_long`` stays in
       ``signoff/pending``. On the schematic the fault makes both gaps
       smaller (high 0.127 V against 0.154 V at tt), as the case says.
   * - T8
     - blocker
     - At the schematic's sizes the generators cannot draw MP1/MP2 (62
       fingers a device), MN1/MN2 (an odd count), the mirrors of one
       reference and several outputs, the cascodes with pinned folding
       nodes, the single capacitors CMN and CMP and the single resistors
       RA, RS and RB.
     - Five generator extensions, each signed off as a laven_cells cell at
       an amplifier size before the top cell is assembled.
     - Mended. ``signoff run signoff/laven_cells.toml`` signs off each
       extension at an amplifier size (SIGNOFF PASS): pair_p_mp12 (MP1/MP2,
       31 ABBA groups in four rows), matched_p_mp56 (MP5/MP6),
       mirror_p_mb3 (MB3 with its six outputs), cascode_n_mn36 (MN3 to MN6
       with b1 and b2 pinned), cmim_cmn and rppd_rs. The sizing gives
       matched devices even finger counts and mirror outputs whole units.
       ``make test`` runs the centroid and ring checks on each, and
       ``tests/test_pairs_multirow.py`` and ``tests/test_mirror_units.py``
       hold that a moved finger fails the centroid check.
       ``tests/test_opamp_groups.py`` draws every group of the amplifier at
       its sizing-table size and holds the laven_cells cells equal to
       them. The rows ``laven_opamp:spec:*`` wait for the top cell in
       ``signoff/pending``.
   * - T9
     - serious
     - A random draw of 36 composite cells (seed 20261225) broke V1.c and
       V1.c1 in three of them. The Via1 cuts of every dummy-gate pad filled
       the pad from edge to edge, so the side enclosure was 0 to 5 nm for
       every L with (L in nm + 180) mod 410 below 20 (L = 0.645, 1.05,
       1.46 um and so on), 92 of the 1911 lengths from 0.45 to 10 um, in
       the pair, the mirrors and the MOS generator with dummies. Separately,
       ``make`` alone on a fresh clone ended SIGNOFF FAIL laven_cells,
       because the finger_moved command read an extraction that only
       ``make test`` wrote.
     - Every Via1 array is placed from the overlap of the two metals, with
       V1.c on all four sides and V1.c1 on two opposite sides, from the
       kit's rule table. Grid cells and one composite at failing lengths
       keep the repair in signoff's DRC. The fault's command extracts what
       it reads, and CI runs ``make`` before ``make test``.
     - ``signoff run signoff/laven_mos.toml`` with grid_n11 (NMOS, L =
       1.05 um) and grid_p11 (PMOS, L = 1.46 um), both 4 fingers of 1 um,
       two-ended, with dummies, and ``signoff run
       signoff/laven_cells.toml`` with cascode_p_l065 (PMOS cascode mirror
       1:2, L = 0.65 um): both SIGNOFF PASS. The same three cells drawn by
       the generators of ef3644c fail V1.c and V1.c1 in signoff's DRC
       (4, 4 and 8 markers of each rule). Every cell that was drawn before is unchanged
       shape for shape (a layer-by-layer XOR against ef3644c). The fresh
       ``make`` is run by ``.ci/run`` before ``make test``.
   * - U1
     - serious
     - The extraction writes one PSP instance for each of the amplifier's
       416 fingers. A stand-in of that density took about 132 CPU-minutes
       for the amplifier's simulations, beyond the 90 core-minutes of all
       three runs and beyond 60 minutes on 2 cores.
     - The headroom has its own deck of one operating point, CI runs short
       forms of the ripple and gm benches with the full forms outside CI,
       and the first extracted run measures every bench's CPU time and
       restates the CI table.
     - The short forms run in CI (``benches/gm.sp``, ``benches/ripple.sp``)
       and the full forms in ``make fullbenches``; the design note gives
       both at the six corners on the schematic (gm identical, ripple
       within 0.38 %). The first ``signoff run signoff/laven_opamp.toml``
       on the extracted layout (.ci/run on a clean clone of 4c8dcf8)
       met every row; its spec took 1,555 s of wall time on 8 cores, and
       its faults on extracted copies (miller_quarter's loop bench corner
       by corner) were still running when .ci/run passed 60 minutes, so
       the configuration holds the schematic again. Still open: the
       headroom deck (next issue), per-bench CPU times on the extracted
       netlist (signoff writes none), and a fault run that fits CI.
   * - U2
     - serious
     - The reference buffer with tripled Miller capacitors and 1 mA of DC
       load current oscillates at 10 pF while its loop-gain probe reads 78
       to 82 deg, a local loop of the output stage.
     - The load-step row runs at 10 and 100 pF, sourcing and sinking, and
       the compensation is derived at the loaded operating points.
     - Not built. ``laven:next:reference-buffer`` in ``signoff/pending``.
   * - U3
     - serious
     - The buffer's own 10 kOhm load to VSS adds 165 uA to the VDD current
       at 1.65 V, so the quiescent-current row reads the load.
     - The buffer's figure is the VDD current less v(out)/RL, with a test
       that a bare resistor in place of the amplifier gives 0.
     - Not built. ``laven:next:reference-buffer`` in ``signoff/pending``.
   * - V1
     - serious
     - ``passives.draw_cmim(unit=9.325, rows=2, columns=4, dummy_ring=0)``
       broke TM1.b (TopMetal1 space, 1.64 um) with two markers at the array
       edge: without the ring the top-plate buses of CA ran to the edge of
       the last column, 0.6 um from the spine of CB. A DRC run of the
       drawing at 2e9a30c gave the same two markers at units of 1.65, 5,
       9.325 and 75 um unringed and none with one ring.
     - The top-plate buses end TM1.b short of the other capacitor's spine
       and still reach the last column's top plate, so the two capacitors
       keep the same wiring turned half round. The unringed array
       ``cmim_array_bare`` (8 units of 9.325 um each a capacitor, no dummy
       units) is a laven_cells cell.
     - ``signoff run signoff/laven_cells.toml`` (drc, lvs and pex on
       cmim_array_bare). A DRC and LVS sweep of 30 arrays (units 1.645 to
       75 um; 2 by 4, 4 by 4 and 2 by 8 units unringed, and 2 by 4 in one
       ring) through ``signoff run --only drc,lvs`` on a configuration
       outside the repository passed LVS on all 30 and gave no marker but
       MIM.gR, the recommended MIM area of a whole chip, which the 30
       arrays together exceed. The sweep is not part of CI.
   * - V2
     - serious
     - The centroids of A and B coincided, but an odd number of rows or
       one row of ABBA gave A more row ends, dummies and diffusion:
       matched_p_mp56 in three rows had SA 4 dummies and 7.64 um of
       diffusion against SB's 2 and 6.88 um, and the one-row pair_mn12
       had both dummies and 2.96 um of DA against 1.90 um of DB. The
       balance check read pair_n (one row) at 2.58 against 1.52 um2 of
       drain area and 2 against 0 row ends.
     - ``pair.draw`` and ``pair.draw_matched`` draw an even number of
       rows taking turns ABBA and BAAB, or one row of ABBA groups beside
       as many BAAB groups on a second island, or a single group as AB
       over BA, and refuse every other count by name. In a balanced
       mirror row the two devices trade places in the mirror image, and
       the end dummies stand on islands of their own, because Magic
       writes only the left diffusion of a dummy whose sides are one net.
       The centroid check also compares balanced devices on their
       extracted drain and source areas and perimeters, dummies
       included, and on their row-end fingers; the tolerance and its
       reason are in the design note, section Balance of matched
       devices.
     - ``make test``: ``python -m laven.checks`` runs the balance on
       every cell whose record names pairs (pair_n, pair_p, pair_p_mp12,
       matched_p_mp56, mirror_p_mb3, cascode_n_mn36), and ``--groups`` on
       the amplifier groups (pair_mn12, matched_mabp, matched_mabn,
       matched_mp56, mirror_mb3, cascode_mn36); all pass with equal
       figures. ``tests/test_balance.py`` holds a balanced pair, the
       one-row pair_n of 849c0a3, a row-end finger given to the other
       device, A larger than B and B larger than A, a hand calculation of
       a drain area, and missing or garbled netlists.
       ``tests/test_pair_balance.py`` and ``tests/test_mirror_balance.py``
       hold the refusals on both sides. The fault ``one_island`` of
       ``signoff run signoff/laven_cells.toml`` draws a one-row pair on
       one island, and the balance fails.
   * - V3
     - serious
     - signoff's LVS merges parallel fingers, so a pair whose schematic
       says ng = 10 passed against a layout of 8 fingers of the same total
       W. The own finger count covered only the single-device grid cells
       and their gate G.
     - ``laven.checks.fingers`` holds every device of every cell to its
       schematic: each extracted finger is given to the schematic device on
       its gate and diffusion nets, dummies skipped, and the count and the
       finger width must equal ng and w/ng (within 0.5 nm). Fingers that no
       device of the schematic has fail too.
     - ``make test`` runs it on the 37 cells of laven_mos and laven_cells
       and on the 29 amplifier groups with devices, each drawn alone by
       ``cells/laven_opamp/groups.py`` and netlisted with the sizing
       table's W, L and ng, so that a group is held to the sizing table and
       not to its generator's own record. The fault ``finger_count`` of
       ``signoff run signoff/laven_cells.toml`` gives MA of pair_p_mp12 64
       fingers in its schematic at the same W: LVS passes and the finger
       count fails (62 drawn of 9.905 um against 64 of 9.595 um).
       ``tests/test_fingers.py`` holds one device given too many and too
       few fingers, a width 0.6 nm off against 0.4 nm, fingers that match
       no device, and a missing or garbled netlist. The amplifier itself is
       held the same way once it is laid out.
   * - V4
     - serious
     - ``groups.draw`` sized a pair from device A alone with nf // 2, so
       MN1 at nf = 11 beside an MN2 of W = 50 um and nf = 4 drew 10
       fingers of 80.95 um each without an error.
     - A pair or matched pair whose devices differ in W, L or nf, or whose
       count is odd, is refused with a ``GroupError`` naming both devices,
       and so is a mirror output or cascode whose finger width or L differs
       from its reference's. Nothing is drawn for a refused group.
     - ``tests/test_opamp_groups.py``: each difference in W, L and nf with
       either device the larger, an odd pair, and mirror outputs and
       cascodes of another finger width or L. Every group at today's sizes
       still draws, and its finger count against the sizing table passes
       in ``make test`` (V3).
   * - V5
     - serious
     - A 60 nm nudge of one finger of pair_p_mp12 (62 fingers a device)
       moved its centroid by 0.97 nm, under the check's 5 nm, and the
       fault was planted only on a 4-finger pair and a one-row mirror.
     - The plant is a trade that keeps the netlist: a two-finger unit of
       A traded with the neighbouring unit of B, gates and drain strip
       together, on pair_p_mp12; two neighbouring pieces of MP3 and MP4
       trading drains in one row of mirror_p_mb3; two neighbouring
       cascode islands of MN5 and MN6 on cascode_n_mn36.
     - The faults ``pair_trade``, ``mirror_trade`` and ``cascode_trade``
       of ``signoff run signoff/laven_cells.toml``. Each command extracts
       the copy first, so it must pass LVS, and then fails the centroid
       check: 178.1 nm on pair_p_mp12, 540.8 nm on MP3/MP4 and 993.3 nm on
       MN5/MN6 (runs on copies on 2026-12-24). None passes the check, so
       no trade stands as a listed miss.
   * - V6
     - minor
     - ``mirror.draw`` and ``mirror.draw_units`` kept two placement codes,
       two records, two cascode routings and two dummy rules for one job.
     - ``mirror.draw`` is a thin call of ``draw_units`` (one reference
       unit for an even ratio, two for an odd one), and the older path is
       gone. The older cells keep their pins and schematics; their
       cascode middle nodes stay unlabelled.
     - ``signoff run signoff/laven_cells.toml``: mirror_n, mirror_p,
       cascode_n, cascode_p and cascode_p_l065 pass drc, lvs and pex and
       the row mirror_error (largest 0.452 % at ff_cold, cascode_n at
       2.7 V). ``tests/test_mirror_balance.py`` draws every older cell
       through ``draw_units``.
   * - V7
     - serious
     - mirror_p_mb3 was 241 by 31 um in two rows (aspect 7.8), wider than
       the block of about 200 um.
     - ``draw_units`` draws four rows, rows 4 and 3 the half-turn images
       of rows 1 and 2 about the cell's centre, with the row ends given
       one image pair each to four named devices and body ties between
       the rows; other four-row arrangements are refused. mirror_p_mb3 is
       drawn in four rows: 135.15 by 60.30 um, aspect 2.24.
     - ``signoff run signoff/laven_cells.toml`` (drc, lvs, pex, the
       mirror bench's MB3 outputs within 0.061 %); the centroid check
       gives 0.0 nm for every output in ``make test``.
       ``tests/test_mirror_balance.py`` holds the half-turn images, one
       image pair of row ends to each end device, every centroid on the
       centre and the refusals on both sides.
   * - V8
     - minor
     - CMRR missed 70 dB in one of 30 mismatch samples (63.3 dB) on the
       re-sized schematic. signoff prints a stretch row and gates nothing,
       and ``signoff/pending`` did not list it.
     - Each missed or unmeasured stretch row is listed in
       ``signoff/pending`` as ``laven:stretch:NAME`` with its figure and
       run, and dropped in the landing that meets it. ``.ci/run`` holds the
       list to the runs with ``python -m laven.stretch``, which fails on a
       stretch row missed and not listed, and on a listed row that no run
       missed.
     - ``laven:stretch:cmrr`` (63.3 dB, sample 29 of 30) and
       ``laven:stretch:area`` (not measured, no layout) in
       ``signoff/pending``. ``tests/test_stretch.py`` holds a miss not
       listed, a listed row that is met, a row missed in one run and met
       in another in both orders, and a missing or garbled report.
   * - W1
     - blocker
     - MABP/MFP and MABN/MFN have two fingers a device. Drawn A|BB|A,
       MABP's drain had 2.69 um2 against MFP's 1.50 um2, and no one-row
       pattern of 2 and 2 fingers is both common-centroid and balanced.
     - A single group is drawn as AB over BA in two rows; each
       generator's docstring gives the least finger count it can balance
       (``pair``: 2 fingers a device in two rows, 4 in one row).
     - ``make test`` (``laven.checks --groups``): matched_mabp and
       matched_mabn pass centroid and balance (drain 2.693 and 1.353 um2
       on each side). ``tests/test_pair_balance.py``.
   * - W2
     - serious
     - A finger moved by a whole pitch lands on its neighbour's poly,
       shorts DA to TAIL and fails LVS, so the centroid check measures
       nothing.
     - The plants trade whole units and keep the netlist, and each fault
       command extracts before it measures.
     - The faults ``pair_trade``, ``mirror_trade`` and ``cascode_trade``
       (V5): each copy passes LVS in ``signoff extract`` before the
       centroid fails.
   * - W3
     - serious
     - The mirror generator drew no tie between rows, so the inner rows
       of four would sit 23 to 27 um from the ring, past LU.a's 20 um,
       and two stacked two-row copies would put MB3's centroid 2.85 um
       from MBNS's.
     - The four-row arrangement of V7, with a body tie between each two
       rows.
     - ``make test``: LU.a of mirror_p_mb3 is 7.37 um at most (margin
       12.63 um), and every centroid offset is 0.0 nm;
       ``signoff run signoff/laven_cells.toml`` passes drc and lvs.
   * - W4
     - serious
     - cascode_n_mn36 had two rows, yet MN3 held both bottom-row ends and
       MN6 both cascode-row ends; MN3/MN4 weigh 1.68 times the input pair
       in the offset.
     - MN3/MN4, MN5/MN6 and MP3/MP4 are balanced pairs of their mirrors
       (``draw_units(balanced=...)``). Mirrors of three or more equal
       one-unit devices are exempt, with the reason in the design note.
     - ``make test``: cascode_n_mn36 and cascode_mn36 pass the balance
       (drain and source figures equal, one row end each), mirror_p_mb3
       and mirror_mb3 likewise for MP3/MP4.
   * - X1
     - serious
     - 10 kOhm to VSS: the follower oscillates at high output, and the
       low swing gap exceeds 0.2 V.
     - Unsupported; the documents name the VDD/2 return.
     - No bench loads VSS.
