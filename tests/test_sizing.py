import math
from pathlib import Path

import numpy as np
import pytest

from laven import noise, sizing, spice

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
GM_ID_TOLERANCE = 0.03  # a factor of 2 in W moves gm/ID at 15 /V by over 20 %


def hand_table(device="nmos", length=1.0):
    """A table by hand: gm/ID rises to 28 /V at 0.4 V, then falls, with ID/W = 100 exp(-gm/ID / 4) A/m."""
    gate = np.array([0.2, 0.3, 0.4, 0.6, 0.8, 1.2, 2.0])
    gm_id = np.array([20.0, 25.0, 28.0, 20.0, 12.0, 6.0, 2.0])
    falling = 100 * np.exp(-gm_id / 4)
    return sizing.Table(device, length, "tt", 27.0, 1.0,
                        gate=gate,
                        overdrive=gate - 0.6,
                        gm_id=gm_id,
                        density=np.concatenate([[1e-4, 1e-3], falling[2:]]),
                        gds_id=np.full(7, 0.05),
                        ft=np.linspace(1e6, 4e9, 7),
                        vdsat=np.array([0.10, 0.10, 0.10, 0.12, 0.18, 0.40, 1.00]),
                        thesat=0.6)


def sweep_text(device, rows):
    header = " v-sweep " + " ".join(sizing.psp_vector(device, name) for name in sizing.PSP_VALUES)
    return header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n"


def fake_run(monkeypatch, text, output=""):
    def run(deck, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / sizing.SWEEP_FILE).write_text(text)
        return output

    monkeypatch.setattr(sizing.spice, "run", run)


def lookup_of(table):
    return lambda model, l: table


# KIT SWEEPS
def echo(instance, figures):
    return "".join(f"let {name} = {expression.format(device=instance)}\necho \"{name} = $&{name}\"\n"
                   for name, expression in figures.items())


def test_sized_device_meets_its_gm_id_in_an_operating_point(tmp_path):
    table = sizing.sweep("nmos", 1.0)
    row = sizing.size([sizing.Budget("M1", "check", "nmos", ("d", "g", "0", "0"), l=1.0, current=10e-6, gm_id=15)],
                      lookup_of(table))[0]
    assert row.nf > 1

    # gate for 10 uA at 1 V of drain
    deck = ("* gm/ID of a sized device\nVG g 0 0\nVD d 0 1.0\n" + sizing.netlist_line(row) + "\n.control\n"
            "dc VG 0.3 1.2 0.001\nlet current = -i(VD)\nmeas dc gate find v(g) when current=10u\n"
            "alter VG dc = $&gate\nop\n"
            + echo("@n.xm1.nsg13_hv_nmos", {"gm_id": "{device}[gm] / {device}[ids]", "ids": "{device}[ids]"})
            + ".endc\n.end\n")
    output = spice.run(deck, tmp_path)
    assert not spice.errors(output)
    found = spice.figures(output)
    assert found["ids"] == pytest.approx(10e-6, rel=2e-3)
    assert found["gm_id"] == pytest.approx(15, rel=GM_ID_TOLERANCE)

    part = table.monotonic()
    for factor in (0.5, 2.0):
        moved = np.interp(math.log(factor * sizing.density(table, 15)), np.log(table.density[part][::-1]),
                          table.gm_id[part][::-1])
        assert abs(moved / 15 - 1) > 3 * GM_ID_TOLERANCE


def test_table_point_equals_an_operating_point_of_the_sweep_device(tmp_path):
    table = sizing.sweep("nmos", 1.0)
    point = int(np.argmin(np.abs(table.gm_id - 15)))
    deck = (f"* one point of the sweep\nVG g 0 {table.gate[point]:.4f}\nVD d 0 1.0\n"
            "Xdut d g 0 0 sg13_hv_nmos w=10u l=1u ng=1\n.control\nop\n"
            + echo("@n.xdut.nsg13_hv_nmos", {"gm_id": "{device}[gm] / {device}[ids]",
                                             "density": "{device}[ids] / 10e-6", "ft": "{device}[fug]",
                                             "vdsat": "{device}[vdss]", "overdrive": "v(g) - {device}[vth]"})
            + ".endc\n.end\n")
    found = spice.figures(spice.run(deck, tmp_path))
    assert set(found) == {"gm_id", "density", "ft", "vdsat", "overdrive"}
    for name, value in found.items():
        assert getattr(table, name)[point] == pytest.approx(value, rel=1e-4), name


def test_pmos_sweep_reads_magnitudes(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "SWEEP_CACHE", {})
    table = sizing.sweep("pmos", 0.5, folder=tmp_path)
    assert (tmp_path / "pmos_l0.5_tt_27" / sizing.SWEEP_FILE).is_file()
    assert sizing.sweep("pmos", 0.5) is table
    assert np.all(np.diff(table.density) > 0) and np.all(table.vdsat > 0) and np.all(table.ft > 0)
    low, high = table.span()
    assert 20 < high < 40 and low < 3
    assert 0.3 < table.gate[np.argmin(np.abs(table.overdrive))] < 1.0
    assert table.thesat > 0


# GARBLED SWEEPS
@pytest.mark.parametrize("case, message", [
    ("empty.txt", "no points"),
    ("nan.txt", "not finite"),
    ("short.txt", "runs from 0.2 to 0.98 V"),
    ("cut.txt", "6 values at point 2"),
    (None, "no points"),
])
def test_garbled_sweep_fails_and_leaves_no_table(monkeypatch, tmp_path, case, message):
    fake_run(monkeypatch, None if case is None else (CASES / case).read_text())
    with pytest.raises(sizing.SizingError, match=message) as failure:
        sizing.sweep("nmos", 1.0, "ss", 125, folder=tmp_path)
    assert "sg13_hv_nmos L = 1 um at ss, 125 C" in str(failure.value)
    assert ("nmos", 1.0, "ss", 125.0, 1.0) not in sizing.SWEEP_CACHE


def test_error_line_of_ngspice_fails(monkeypatch, tmp_path):
    rows = [[gate, 1e-6 * gate, 1e-5, 1e-7, 1e-14, 1e-15, 1e-15, 0.6, 0.1, 0.6] for gate in (0.2, 1.0, 2.0)]
    fake_run(monkeypatch, sweep_text("pmos", rows), output="Error: no such vector @n.xdut.nsg13_hv_pmos[vdss]\n")
    with pytest.raises(sizing.SizingError, match="sg13_hv_pmos L = 0.5 um at ff, -40 C failed: Error: no such vector"):
        sizing.tables([("pmos", 0.5)], [("ff", -40)], folder=tmp_path)
    assert ("pmos", 0.5, "ff", -40.0, 1.0) not in sizing.SWEEP_CACHE


def test_columns_of_another_device_fail():
    rows = [[gate, 1e-6, 1e-5, 1e-7, 1e-14, 1e-15, 1e-15, 0.6, 0.1, 0.6] for gate in (0.2, 2.0)]
    with pytest.raises(sizing.SizingError, match="columns"):
        sizing.read_sweep(sweep_text("pmos", rows), "", "nmos", 1.0)


def test_points_in_either_order_give_one_table():
    # gm/ID of 20, 30, 25 and 5 /V: the peak is the second point of four, not the first or last
    rows = [[0.2, 1e-9, 2e-8, 1e-10, 1e-14, 1e-15, 1e-15, 0.6, 0.1, 0.6],
            [0.5, 1e-7, 3e-6, 1e-8, 2e-14, 1e-15, 1e-15, 0.6, 0.1, 0.6],
            [1.0, 1e-5, 2.5e-4, 1e-6, 3e-14, 1e-15, 1e-15, 0.6, 0.3, 0.6],
            [2.0, 1e-3, 5e-3, 1e-4, 3e-14, 1e-15, 1e-15, 0.6, 1.1, 0.6]]
    rising = sizing.read_sweep(sweep_text("nmos", rows), "", "nmos", 1.0)
    falling = sizing.read_sweep(sweep_text("nmos", rows[::-1]), "", "nmos", 1.0)
    assert list(rising.gate) == list(falling.gate) == [0.2, 0.5, 1.0, 2.0]
    assert rising.span() == falling.span() == pytest.approx((5.0, 30.0))
    assert rising.density[1] == pytest.approx(1e-7 / 10e-6)
    assert rising.ft[1] == pytest.approx(3e-6 / (2 * math.pi * 2.2e-14))


# LOOKUPS
def test_density_follows_the_falling_part():
    table = hand_table()
    assert table.span() == (2.0, 28.0)
    for gm_id in (2.0, 9.0, 16.0, 27.5):
        assert sizing.density(table, gm_id) == pytest.approx(100 * math.exp(-gm_id / 4), rel=1e-9)
    assert sizing.vdsat(table, 9.0) == pytest.approx(0.18 + 0.22 * 3 / 6)


@pytest.mark.parametrize("gm_id", [1.5, 28.5])
def test_gm_id_outside_the_table_fails(gm_id):
    with pytest.raises(sizing.SizingError, match=f"gm/ID = {gm_id:g} /V .*sg13_hv_nmos L = 1 um"):
        sizing.density(hand_table(), gm_id)


@pytest.mark.parametrize("gm_id, name", [(25, "weak"), (20.5, "weak"), (20, "moderate"), (10, "moderate"),
                                         (9.9, "strong")])
def test_region_bounds(gm_id, name):
    assert sizing.region(gm_id) == name


# SIZING
def entry(name, **options):
    options.setdefault("l", 1.0)
    return sizing.Budget(name, "test", options.pop("model", "nmos"), ("d", "g", "s", "b"), **options)


def test_width_rounds_up_to_the_grid_per_finger():
    rows = sizing.size([entry("MA", width=20.001), entry("MB", width=0.3), entry("MC", width=10.0),
                        entry("MD", width=25.0)], lookup_of(hand_table()))
    assert [(row.w, row.nf) for row in rows] == [(20.01, 3), (0.3, 1), (10.0, 1), (25.005, 3)]
    for row in rows:
        assert round(row.w * 1000) % (5 * row.nf) == 0


def test_current_sizes_from_the_density():
    row = sizing.size([entry("MA", current=20e-6, gm_id=14.0)], lookup_of(hand_table()))[0]
    w = 20e-6 / (100 * math.exp(-14.0 / 4)) * 1e6
    assert w < row.w < w + 0.015 and row.nf == math.ceil(w / 10)
    assert (row.current, row.gm_id, row.region, row.gate_share) == (20e-6, 14.0, "moderate", None)


@pytest.mark.parametrize("options, message", [
    ({"width": 2000.005}, "MX: W = 2000.005 um needs fingers wider than 10 um even at nf = 200"),
    ({"current": 0.1, "gm_id": 4.0}, "MX: W = 2718.285 um needs fingers wider than 10 um even at nf = 200"),
    ({"width": 0.295}, "MX: W = 0.295 um is below the narrowest finger of 0.3 um"),
    ({"width": 1.0, "l": 0.55}, "MX: L = 0.55 um is below the rated 0.6 um of an amplifier nmos"),
    ({"width": 1.0, "l": 0.45, "model": "pmos"}, "MX: L = 0.45 um is below the rated 0.5 um of an amplifier pmos"),
    ({"width": 1.0, "l": 0.4, "startup": True}, "MX: l = 0.4 um is below the sg13_hv_nmos minimum"),
    ({"current": 1e-6, "gm_id": 29.0}, "MX: gm/ID = 29 /V"),
])
def test_budget_no_device_can_meet_fails(options, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size([entry("MX", **options)], lookup_of(hand_table()))


def test_startup_device_may_be_short():
    row = sizing.size([entry("MS", width=1.0, l=0.45, startup=True)], lookup_of(hand_table()))[0]
    assert (row.w, row.l, row.nf, row.current) == (1.0, 0.45, 1, None)


@pytest.mark.parametrize("options", [{"width": 1.0, "ratio": ("MA", 1)}, {"current": 1e-6}, {"gm_id": 10.0},
                                     {}, {"ratio": ("MA", 0)}, {"width": 1.0, "fingers": "many"}])
def test_budget_form_fails(options):
    with pytest.raises(sizing.SizingError, match="MX"):
        entry("MX", **options)


# RATIOS
def ratio_budget():
    return [entry("MREF", l=2.0, current=5e-6, gm_id=9.0),
            entry("MOUT", l=None, ratio=("MREF", 4)),
            entry("MCOPY", l=None, ratio=("MOUT", 0.5)),
            entry("MBIG", l=None, ratio=("MCOPY", 30))]


def test_ratios_resolve_in_any_order():
    budget = ratio_budget()
    forward = sizing.size(budget, lookup_of(hand_table(length=2.0)))
    backward = sizing.size(budget[::-1], lookup_of(hand_table(length=2.0)))
    assert forward == backward[::-1]
    by_name = {row.name: row for row in forward}
    assert by_name["MOUT"].w == pytest.approx(4 * by_name["MREF"].w, abs=0.005)
    assert by_name["MOUT"].current == pytest.approx(20e-6, rel=1e-3)
    assert by_name["MCOPY"].w == pytest.approx(2 * by_name["MREF"].w, abs=0.005)
    assert by_name["MBIG"].nf > 1 and by_name["MBIG"].l == 2.0
    assert {row.gm_id for row in forward} == {9.0}


@pytest.mark.parametrize("budget, message", [
    ([entry("MA", l=None, ratio=("MB", 2)), entry("MB", l=None, ratio=("MA", 0.5)), entry("MC", width=1.0)],
     "ratio cycle: MA -> MB -> MA"),
    ([entry("MA", l=None, ratio=("MA", 1))], "ratio cycle: MA -> MA"),
    ([entry("MA", width=1.0), entry("MB", l=None, ratio=("MZ", 1))], "MB: copies 'MZ', which is not in the budget"),
    ([entry("MA", width=1.0), entry("MA", width=2.0)], "MA: the name is used twice"),
    ([entry("MA", width=1.0), entry("MB", l=2.0, ratio=("MA", 1))], "MB: L = 2 um differs from the 1 um of MA"),
    ([entry("MA", width=1.0), entry("MB", model="pmos", l=None, ratio=("MA", 1))], "MB: copies MA, a nmos"),
])
def test_bad_ratio_fails(budget, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size(budget, lookup_of(hand_table()))


# NOISE FINGERS
def test_least_passing_finger_count_in_either_order():
    # gm = 20 mA, W = 20 um, L = 1 um: nf = 2 is over a tenth, 5 and 8 are under it
    found = [sizing.noise_fingers("MN", "nmos", 20000, 1.0, 20e-3, 20e-3, 0.7, candidates=order)
             for order in ((2, 5, 8), (8, 5, 2), (5, 2, 8))]
    assert {nf for nf, _, _ in found} == {5}
    assert found[0] == found[1] == found[2]
    assert found[0][2] < sizing.GATE_NOISE_SHARE


def test_noise_entry_shows_its_gate_share():
    table = hand_table()
    rows = sizing.size([entry("MN", current=200e-6, gm_id=12.0, fingers="noise"),
                        entry("MM", l=None, ratio=("MN", 1), fingers="noise")], lookup_of(table))
    mu0, vsat = noise.velocity_saturation("nmos", 1.0, table.thesat)
    gamma_value = noise.gamma(sizing.overdrive(table, 12.0), 1.0, mu0, vsat)
    nf, w_nm, share = sizing.noise_fingers("MN", "nmos", round(rows[0].w * 1000), 1.0, 2.4e-3, 2.4e-3, gamma_value)
    assert (rows[0].nf, rows[0].w) == (nf, w_nm / 1000)
    assert rows[0].gate_share == pytest.approx(share, rel=1e-9)
    assert rows[1].gate_share == pytest.approx(share, rel=1e-6)
    assert "gate noise (%)" in sizing.format_table(rows)


def test_gamma_at_no_overdrive_is_the_long_channel_limit():
    table = hand_table()
    assert sizing.channel_gamma("nmos", table, 25.0, 1.0) == sizing.LONG_CHANNEL_GAMMA
    assert sizing.channel_gamma("nmos", table, 4.0, 1.0) > sizing.LONG_CHANNEL_GAMMA


def test_noise_fingers_need_a_current():
    with pytest.raises(sizing.SizingError, match="MW: noise fingers need a current"):
        sizing.size([entry("MW", width=5.0, fingers="noise")], lookup_of(hand_table()))


# OUTPUT
def test_netlist_line_and_table():
    row = sizing.Row("MN1", "input", "pmos", ("a2", "inp", "tail", "vdd"), 40.0, 0.6, 10, 1e-5, 15.0, 0.1,
                     "moderate", 0.004)
    assert sizing.netlist_line(row) == "XMN1 a2 inp tail vdd sg13_hv_pmos w=40u l=0.6u ng=10"
    lines = sizing.format_table([row, sizing.Row("MS", "start-up", "nmos", ("a", "b", "c", "d"), 0.455, 0.45, 1)])
    head, first, second = lines.splitlines()
    assert head.split()[:4] == ["device", "role", "W", "(um)"]
    assert first.split() == ["MN1", "input", "40", "0.6", "10", "10", "15", "100", "moderate", "0.4"]
    assert second.split() == ["MS", "start-up", "0.455", "0.45", "1", "-", "-", "-", "-", "-"]


def test_ratio_with_its_own_current_keeps_that_current():
    lookup = lookup_of(hand_table("nmos", 2.0))
    budget = [
        sizing.Budget("MA1", "diode", "nmos", ("a", "a", "0", "0"), l=2.0, current=4e-6, gm_id=15),
        sizing.Budget("MA2", "K device", "nmos", ("b", "a", "s", "0"), ratio=("MA1", 4), current=4e-6),
    ]
    first, second = sizing.size(budget, lookup)
    assert second.w == pytest.approx(4 * first.w, rel=1e-3)
    assert second.current == 4e-6


# FINGER STEPS AND UNIT FINGERS
def test_step_takes_the_next_multiple_of_fingers():
    rows = sizing.size([entry("MA", width=25.0, step=2), entry("MB", width=25.0, step=4),
                        entry("MC", width=8.0, step=2), entry("MD", width=25.0, step=1)], lookup_of(hand_table()))
    assert [row.nf for row in rows] == [4, 4, 2, 3]
    assert [row.w for row in rows] == [25.0, 25.0, 8.0, 25.005]


def test_step_past_the_narrowest_finger_fails():
    # 1.2 um in 4 fingers is 0.3 um a finger, in 6 it is 0.2 um
    assert sizing.size([entry("MA", width=1.2, step=4)], lookup_of(hand_table()))[0].nf == 4
    with pytest.raises(sizing.SizingError, match="MX: W = 1.2 um is below the narrowest finger of 0.3 um at nf = 6"):
        sizing.size([entry("MX", width=1.2, step=6)], lookup_of(hand_table()))


def test_unit_copies_take_whole_fingers_of_the_other_width():
    budget = [entry("MREF", width=20.0, step=4), entry("MHALF", l=None, ratio=("MREF", 0.5), unit=True),
              entry("MFIVE", l=None, ratio=("MREF", 5), unit=True), entry("MPLAIN", l=None, ratio=("MREF", 0.5))]
    rows = {row.name: row for row in sizing.size(budget, lookup_of(hand_table()))}
    assert (rows["MREF"].nf, rows["MREF"].w) == (4, 20.0)
    assert (rows["MHALF"].nf, rows["MHALF"].w) == (2, 10.0)
    assert (rows["MFIVE"].nf, rows["MFIVE"].w) == (20, 100.0)
    assert rows["MPLAIN"].nf == 1


@pytest.mark.parametrize("budget, message", [
    ([entry("MA", width=20.0, step=4), entry("MB", l=None, ratio=("MA", 0.3), unit=True)],
     "MB: 0.3 times the 4 fingers of MA is not a whole number of unit fingers"),
    ([entry("MA", width=20.0, step=4), entry("MB", l=None, ratio=("MA", 0.125), unit=True)],
     "MB: 0.125 times the 4 fingers of MA is not a whole number of unit fingers"),
    ([entry("MA", width=20.0, step=4), entry("MB", l=None, ratio=("MA", 0.25), unit=True, step=2)],
     "MB: 1 unit fingers are not a multiple of its step 2"),
])
def test_unit_copy_off_the_fingers_fails(budget, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size(budget, lookup_of(hand_table()))


@pytest.mark.parametrize("options", [{"width": 1.0, "step": 0}, {"width": 1.0, "step": -2}, {"width": 1.0, "step": 1.5},
                                     {"width": 1.0, "step": True}, {"width": 1.0, "unit": True}])
def test_step_and_unit_form_fails(options):
    with pytest.raises(sizing.SizingError, match="MX"):
        entry("MX", **options)


def test_noise_fingers_keep_to_the_step():
    found = sizing.noise_fingers("MN", "nmos", 20000, 1.0, 20e-3, 20e-3, 0.7, candidates=(2, 5, 8), step=2)
    assert found[0] == 8
