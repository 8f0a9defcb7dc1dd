import re

import numpy
import pytest

from laven import crossings
from laven.crossings import BenchRun, Crossing, Peaks

HOT = Crossing("ss_hot_3v0", "ss", "wcs", "wcs", 125, 3.0)
GAIN = {"name": "dc_gain", "figure": "loop.dc_gain_db", "min": 80}
CURRENT = {"name": "quiescent_current", "figure": "dc.iq_ua", "max": 300}
CELL = "laven_opamp"

NETLIST = """** sch_path: laven_opamp.sch
.subckt laven_opamp inp inn out vdd vss
*.PININFO inp:I inn:I out:O vdd:B vss:B
XMOP out gp vdd vdd sg13_hv_pmos w=462.245u l=0.5u ng=47 m=1
XMON out gn vss
+ vss sg13_hv_nmos w=171.36u l=0.6u ng=18 m=1
XRA nas vss vss rppd w=0.5e-6 l=53.85e-6 m=1 b=0
XCMN out b2 cap_cmim w=49e-6 l=49e-6 m=1
.ends
"""

DECK = """* bench: two followers
VDD vdd 0 {vdd}
.lib /somewhere/models.lib mos_tt
Xlow inp_low fb_low out_low vdd 0 laven_opamp
Xmid inp_mid fb_mid out_mid vdd 0 laven_opamp
RL out_low 0 10k
.control
op
echo "done = 1"
quit
.endc
.end
"""

RAW = """Title: * bench
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(vdd)\tvoltage
\t2\tv(out_low)\tvoltage
\t3\tv(xlow.gp)\tvoltage
Values:
 0\t0.000000e+00
\t3.300000e+00
\t1.000000e-01
\t2.500000e+00
 1\t1.000000e+00
\t3.300000e+00
\t3.200000e+00
\t1.000000e-01
"""


# LIMITS
def test_min_limit_just_past_and_inside():
    assert crossings.hold(GAIN, (79.999, 90.0)) == "missed"
    assert crossings.hold(GAIN, (80.0, 90.0)) == "met"
    assert crossings.hold(GAIN, (80.001, 80.001)) == "met"


def test_max_limit_just_past_and_inside():
    assert crossings.hold(CURRENT, (150.0, 300.001)) == "missed"
    assert crossings.hold(CURRENT, (150.0, 300.0)) == "met"
    assert crossings.hold(CURRENT, (299.999, 299.999)) == "met"


def test_range_of_values_is_held_at_its_worst_end():
    both = {"name": "band", "figure": "x.y", "min": 1, "max": 2}
    assert crossings.hold(both, (1.5, 2.5)) == "missed"
    assert crossings.hold(both, (0.5, 1.5)) == "missed"
    assert crossings.hold(both, (1.2, 1.8)) == "met"


# FIGURES
def test_printout_gives_figures_ranges_and_verdicts():
    output = ("loop ss_hot_3v0: dc_gain_db=98.09, ugb_mhz=6.097, pm_deg=55..70.4\n"
              "row dc_gain, met on the schematic: 98.09 dB (at least 80) at ss_hot_3v0\n"
              "Not a sign-off.\n")
    figures, verdicts = crossings.parse_printout(output, "loop", "ss_hot_3v0")
    assert figures == {"dc_gain_db": (98.09, 98.09), "ugb_mhz": (6.097, 6.097), "pm_deg": (55.0, 70.4)}
    assert verdicts == {"dc_gain": "met on the schematic"}
    assert crossings.parse_value("181.04..204.99(sigma 6.69)") == (181.04, 204.99)


@pytest.mark.parametrize("printed", ["dc_gain_db=none", "dc_gain_db=abc", "dc_gain_db=nan", "ugb_mhz=6.1"])
def test_missing_or_garbled_figure_fails(printed):
    figures, verdicts = crossings.parse_printout(f"loop ss_hot_3v0: {printed}\n", "loop", "ss_hot_3v0")
    run = BenchRun("loop", HOT, figures, verdicts)
    holding = crossings.judge(GAIN, HOT, {("loop", HOT.name): run})
    assert not holding.met
    assert holding.status == "no figure"


def test_failed_run_and_absent_bench_fail():
    run = BenchRun("loop", HOT, {"dc_gain_db": (100.0, 100.0)}, {}, failure="signoff sim exited 2")
    assert not crossings.judge(GAIN, HOT, {("loop", HOT.name): run}).met
    assert not crossings.judge(GAIN, HOT, {}).met


def test_signoff_miss_overrides_own_hold():
    run = BenchRun("loop", HOT, {"dc_gain_db": (100.0, 100.0)}, {"dc_gain": "missed on the schematic"})
    holding = crossings.judge(GAIN, HOT, {("loop", HOT.name): run})
    assert not holding.met
    assert "signoff" in holding.status


# NETLIST
def test_netlist_terminals_are_parsed():
    pins, devices = crossings.parse_netlist(NETLIST, CELL)
    assert pins == ("inp", "inn", "out", "vdd", "vss")
    assert [(device.name, device.model, device.terminals) for device in devices] == [
        ("XMOP", "sg13_hv_pmos", ("out", "gp", "vdd", "vdd")),
        ("XMON", "sg13_hv_nmos", ("out", "gn", "vss", "vss")),
        ("XRA", "rppd", ("nas", "vss", "vss")),
        ("XCMN", "cap_cmim", ("out", "b2")),
    ]
    assert [device.is_mos for device in devices] == [True, True, False, False]


def test_netlist_without_the_cell_fails():
    with pytest.raises(crossings.CrossingError, match="no .subckt"):
        crossings.parse_netlist(NETLIST.replace("laven_opamp", "other"), CELL)


def test_instances_and_node_names():
    assert crossings.cell_instances(DECK, CELL) == [("xlow", ("inp_low", "fb_low", "out_low", "vdd", "0")),
                                              ("xmid", ("inp_mid", "fb_mid", "out_mid", "vdd", "0"))]
    pins, _ = crossings.parse_netlist(NETLIST, CELL)
    nets = ("inp_low", "fb_low", "out_low", "vdd", "0")
    assert crossings.node_vector("xlow", nets, pins, "out") == "v(out_low)"
    assert crossings.node_vector("xlow", nets, pins, "vss") is None
    assert crossings.node_vector("xlow", nets, pins, "gp") == "v(xlow.gp)"


def test_voltage_deck_writes_plots_before_quit():
    deck = crossings.voltage_deck(DECK, HOT, CELL)
    lines = deck.splitlines()
    assert "/somewhere/models.lib" not in deck
    assert "cornerRES.lib res_wcs" in deck and "cornerCAP.lib cap_wcs" in deck
    assert lines.index("  write voltages_{$plot_name}.raw") < lines.index("quit") < lines.index(".endc")


def test_stresses_from_a_raw_file(tmp_path):
    path = tmp_path / "voltages_dc1.raw"
    path.write_text(RAW)
    plot, names, values = crossings.read_raw(path)
    assert plot == "DC transfer characteristic"
    pins, devices = crossings.parse_netlist(NETLIST, CELL)
    nets = ("inp_low", "fb_low", "out_low", "vdd", "0")
    found = {(device.name, quantity): series
             for device, quantity, series in crossings.stresses(devices[:1], pins, "xlow", nets, names, values)}
    assert numpy.allclose(found[("XMOP", "vgs")], [2.5 - 3.3, 0.1 - 3.3])
    assert numpy.allclose(found[("XMOP", "vds")], [0.1 - 3.3, 3.2 - 3.3])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "voltages_dc1.raw"
    path.write_text(RAW)
    _, names, values = crossings.read_raw(path)
    pins, devices = crossings.parse_netlist(NETLIST, CELL)
    nets = ("inp_low", "fb_low", "out_low", "vdd", "0")
    with pytest.raises(crossings.CrossingError, match="xlow.gn"):
        list(crossings.stresses(devices[1:2], pins, "xlow", nets, names, values))


# LARGEST VOLTAGES
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_pick_in_both_orders(order):
    entries = [("XMOP", "vgs", -3.1, "ss_cold_3v3 swing"), ("XMOP", "vgs", 2.4, "ff_hot loop")]
    others = [("XMON", "vds", 2.9, "ff_cold loop"), ("XMON", "vds", -3.05, "ss_hot startup")]
    peaks = Peaks()
    for index in order:
        peaks.add(*entries[index])
        peaks.add(*others[index])
    assert peaks.found[("XMOP", "vgs")] == (3.1, "ss_cold_3v3 swing")
    assert peaks.found[("XMON", "vds")] == (3.05, "ss_hot startup")
    peaks.add("XMA1", "vgs", 0.9, "tt loop")
    assert peaks.largest("vgs") == ("XMOP", 3.1, "ss_cold_3v3 swing")
    assert peaks.largest("vds") == ("XMON", 3.05, "ss_hot startup")


def test_series_peak_names_its_point():
    peaks = Peaks()
    peaks.add_series("XMON", "vgs", numpy.array([0.5, -3.2, 1.0]), "ff_cold swing xdut",
                     numpy.array([0.0, 1.5, 3.0]), "v-sweep")
    assert peaks.found[("XMON", "vgs")] == (3.2, "ff_cold swing xdut, v-sweep = 1.5")


def test_voltage_hold_at_the_rating():
    assert crossings.over_rating(3.3001)
    assert crossings.over_rating(-3.3001)
    assert not crossings.over_rating(3.3)
    assert not crossings.over_rating(3.2999)


# CONFIGURATION
def test_locked_corner_stands_in_for_its_crossing():
    locked = [{"name": "ss_hot", "process": "ss", "vdd": 3.3, "temp": 125, "res": "wcs", "cap": "wcs"}]
    found = {crossing.name: crossing for crossing in crossings.crossings(locked)}
    assert found["ss_hot"].locked and found["ss_hot"].vdd == 3.3
    assert not found["ss_hot_3v0"].locked
    assert len(found) == 2 * len(crossings.RANGE)
    text = crossings.crossing_configuration(list(found.values()), crossings.ROOT / "signoff" / "block.toml")
    assert text.startswith('include = "signoff/block.toml"\n')
    assert 'name = "ss_hot"' not in text and 'name = "ss_hot_3v0"' in text
    assert 'name = "tt_hot_rbcs_3v3"\nprocess = "tt"\nvdd = 3.3\ntemp = 125\nres = "bcs"\n\n' in text


def test_section_between_the_markers_or_added(tmp_path):
    start, end = "<!-- crossings, typed by laven/crossings.py -->", "<!-- end of crossings -->"
    assert crossings.markers() == (start, end)
    target = tmp_path / "design.md"
    assert crossings.write_section("crossings", "table", "Crossings of block", target)
    assert target.read_text() == f"# Crossings of block\n\n{start}\ntable\n{end}\n"
    target.write_text("# design\n")
    assert crossings.write_section("crossings", "table", "Crossings of block", target)
    assert target.read_text() == f"# design\n\n{start}\ntable\n{end}\n"
    target.write_text(f"a\n{start}\nold\n{end}\nb\n")
    assert not crossings.write_section("crossings", "new", "Crossings of block", target)
    assert target.read_text() == f"a\n{start}\nnew\n{end}\nb\n"
    assert crossings.section_of(target.read_text()) == "new"
    assert crossings.section_of("a\n") is None
    target.write_text(f"{start}\nold\n")
    with pytest.raises(crossings.CrossingError, match="out of order"):
        crossings.write_section("crossings", "new", "Crossings of block", target)
    with pytest.raises(crossings.CrossingError, match="once each"):
        crossings.section_of(target.read_text())


# RANGES
def test_short_range_is_the_five_crossings():
    locked = [{"name": "ss_cold_corner", "process": "ss", "vdd": 3.3, "temp": -40, "res": "wcs", "cap": "wcs"},
              {"name": "ss_hot", "process": "ss", "vdd": 3.3, "temp": 125, "res": "wcs", "cap": "wcs"}]
    found = crossings.crossings(locked, crossings.RANGES["short"])
    assert [(crossing.name, crossing.process, crossing.res, crossing.cap, crossing.temp, crossing.vdd)
            for crossing in found] == [
        ("ss_cold_corner", "ss", "wcs", "wcs", -40, 3.3),
        ("ff_hot_3v0", "ff", "bcs", "bcs", 125, 3.0),
        ("tt_hot_rbcs", "tt", "bcs", "typ", 125, 3.3),
        ("ss_rbcs_cbcs", "ss", "bcs", "bcs", 27, 3.3),
        ("ff_rwcs_cwcs", "ff", "wcs", "wcs", 27, 3.3),
    ]
    assert [crossing.locked for crossing in found] == [True, False, False, False, False]
    assert len(crossings.crossings(locked, crossings.RANGES["full"])) == 14


# CHOSEN BENCHES
NOISE = {"name": "input_noise", "figure": "noise.vn_100k_nv", "max": 40}
SLEW = {"name": "slew_rate", "figure": "slew.rate_vus", "min": 3, "stretch": True}
BLOCK = {"bench": [{"name": "loop", "deck": "benches/loop.sp"}, {"name": "dc", "deck": "benches/dc.sp"},
                   {"name": "slew", "deck": "benches/slew.sp"}],
         "spec": [GAIN, CURRENT, NOISE, SLEW]}


def test_unchosen_bench_is_not_run_and_a_missing_bench_fails():
    rows, benches, absent = crossings.plan(BLOCK, ["loop"])
    assert benches == ["loop"]
    assert rows == [GAIN, CURRENT] and absent == [NOISE]
    runs = {("loop", HOT.name): BenchRun("loop", HOT, {"dc_gain_db": (90.0, 90.0)}, {})}
    holdings, misses, unrun, unchosen = crossings.outcome(rows, absent, [HOT], runs, benches)
    assert [holding.status for holding in holdings] == ["met", "not run (bench not chosen)"]
    assert not holdings[1].failed
    assert misses == [] and unchosen == ["quiescent_current"]
    assert unrun == ["input_noise: no noise bench in the configuration"]
    assert crossings.plan(BLOCK)[1] == ["dc", "loop"]


@pytest.mark.parametrize("chosen, message", [
    (["loop", "lopo"], "no bench lopo"),
    (["slew"], "slew feeds no binding row"),
])
def test_a_wrong_bench_choice_fails(chosen, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.plan(BLOCK, chosen)


# COMMAND LINE
TWO_CELLS = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["first", "second"]
layout = ""
schematic = "build/netlist/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 80
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "two.toml").write_text(TWO_CELLS)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "FOLDER", tmp_path / "build" / "crossings")

    def no_signoff():
        raise AssertionError("signoff was called")

    monkeypatch.setattr(crossings, "signoff_version", no_signoff)
    return tmp_path


@pytest.mark.parametrize("config, more, message", [
    ("missing.toml", [], "missing.toml is missing"),
    ("two.toml", ["--benches", "loop,lop"], "no bench lop"),
    ("two.toml", ["--schematic", "--voltages", "loop"], "lists 2 cells .first, second., so the device voltages "
                                                         "need --cell"),
    ("two.toml", ["--voltages", "loop", "--cell", "third"], "no cell third"),
    ("two.toml", ["--voltages", "loop", "--cell", "second"], "second.spice is missing"),
])
def test_command_line_fails_with_a_message(project, capsys, config, more, message):
    arguments = ["--config", str(project / "signoff" / config), "--range", "short",
                 "--target", str(project / "doc.md"), *more]
    assert crossings.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("crossings: ")
    assert re.search(message, error)
    assert not (project / "doc.md").exists()
    assert not (project / "build").exists()


def test_voltage_netlist_fills_the_cell():
    configuration = {"library": {"cells": ["laven_opamp"], "schematic": "build/netlist/{cell}.spice"}}
    cell = crossings.voltage_cell(configuration)
    assert crossings.voltage_netlist(configuration, cell) == crossings.ROOT / "build/netlist/laven_opamp.spice"


# SECTION
def test_section_names_the_run_and_says_no_voltages_were_taken():
    study = crossings.Study("python -m laven.crossings --config signoff/block.toml --range short --benches loop "
                            "--target doc/block.md", crossings.ROOT / "signoff" / "block.toml", "short", [HOT],
                            ["loop"], False, crossings.FOLDER / "block" / "crossings.toml", 4)
    rows, _, _ = crossings.plan(BLOCK, ["loop"])
    runs = {("loop", HOT.name): BenchRun("loop", HOT, {"dc_gain_db": (90.0, 90.0)}, {})}
    holdings, _, _, unchosen = crossings.outcome(rows, [], [HOT], runs, ["loop"])
    text = crossings.section(study, "2026-01-01 10:00", "signoff 1.6c", 90, rows, [], holdings, unchosen, Peaks(),
                             [], [], True)
    assert text.startswith("Run on 2026-01-01 10:00 with signoff 1.6c: `python -m laven.crossings --config "
                           "signoff/block.toml --range short --benches loop --target doc/block.md`, 1 crossings")
    assert "`signoff sim build/crossings/block/crossings.toml BENCH --corner C --samples 0 -j 1`" in text
    assert "| ss_hot_3v0 | 90 | not run (bench not chosen) |" in text
    assert "No device voltages were taken in this run." in text
    assert text.endswith("Every binding row that was run is met at every crossing.")
