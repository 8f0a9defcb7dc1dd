import shutil
from pathlib import Path

import numpy as np
import pytest

from laven import build, sizing, xschem

ROOT = Path(__file__).resolve().parent.parent
DOC = build.load_script("doc/opamp_design.py", "opamp_design_doc")
CASE = Path(__file__).resolve().parent / "cases" / "opamp_doc"


def copy(tmp_path):
    """A run folder laid out as signoff leaves it, with the trimmed report.json and values.csv."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", run / "report.json")
    shutil.copy(CASE / "values.csv", run / "spec" / "values.csv")
    return run


def specs():
    return DOC.specification()[1]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def row(name, model, source, current=None):
    return sizing.Row(name, "check", model, ("d", "g", source, "vdd" if model == "pmos" else "vss"),
                      1.0, 1.0, 1, current)


def point(devices, vdd_current=0.0, corner="tt"):
    filled = {name: dict.fromkeys(DOC.VALUES, 0.0) | values for name, values in devices.items()}
    return DOC.Point(corner, filled, vdd_current)


@pytest.fixture(scope="module")
def rows():
    return sizing.size(DOC.DESIGN.BUDGET)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "laven_opamp.spice"
    xschem.netlist(ROOT / "cells" / "laven_opamp", path)
    return path


# FORMULAS
HAND = {
    "MN1": {"gm": 100e-6, "gds": 0.1e-6},
    "MP1": {"gm": 150e-6, "gds": 0.2e-6},
    "MP6": {"gm": 200e-6, "gds": 2e-6},
    "MP4": {"gm": 300e-6, "gds": 0.4e-6},
    "MPX2": {"gm": 50e-6, "gds": 0.5e-6},
    "MN6": {"gm": 100e-6, "gds": 1e-6},
    "MN4": {"gm": 300e-6, "gds": 0.8e-6},
    "MOP": {"ids": -82.08e-6, "gm": 1.5e-3, "gds": 50e-6, "cgg": 0.6e-12},
    "MON": {"ids": 82.08e-6, "gm": 1.5e-3, "gds": 50e-6, "cgg": 0.4e-12},
    "MTP": {"ids": -20e-6},
    "MA1": {"vgs": 0.8},
    "MA3": {"vgs": -0.9},
}
CMN, CMP = 3.6e-12, 0.4e-12
TT = {"name": "tt", "vdd": 3.3, "temp": 27}

# gm/ID falls by 10 /V a decade of ID/W between 1 and 10 A/m
TABLE = sizing.Table("nmos", 0.6, "tt", 27.0, 1.0, gate=np.array([0.4, 0.6, 0.8, 1.0]),
                     overdrive=np.array([-0.2, 0.0, 0.2, 0.4]), gm_id=np.array([25.0, 20.0, 10.0, 2.0]),
                     density=np.array([0.1, 1.0, 10.0, 100.0]), gds_id=np.zeros(4), ft=np.zeros(4),
                     vdsat=np.zeros(4), thesat=1.0)
OUTPUT_ROWS = [sizing.Row("MON", "output, NMOS", "nmos", ("out", "gn", "vss", "vss"), 50.0, 0.6, 5),
               sizing.Row("MOP", "output, PMOS", "pmos", ("out", "gp", "vdd", "vdd"), 50.0, 0.5, 5)]


def hand_table(model, length):
    return TABLE


def test_formulas_at_one_point_by_hand():
    found = point(HAND)
    # R_up = 100 / 1 uS, R_down = 100 / 1 uS, A_out = 3 mS / 0.2 mS
    assert DOC.node_resistance(found) == pytest.approx((100e6, 100e6, 50e6))
    assert DOC.output_gain(found) == pytest.approx(15)
    # 20 log10(250 uS 50 MOhm 15) = 20 log10(187500)
    assert DOC.dc_gain_db(found) == pytest.approx(105.460, abs=1e-3)
    # 250 uS / (2 pi 4 pF)
    assert DOC.unity_gain(found, CMN, CMP) == pytest.approx(9.9472e6, rel=1e-4)
    # 3 mS 4 pF / (2 pi (10 pF 5 pF + 1 pF 4 pF))
    assert DOC.second_pole(found, CMN, CMP) == pytest.approx(35.368e6, rel=1e-4)
    assert DOC.phase_margin(found, CMN, CMP) == pytest.approx(74.291, abs=1e-3)
    # 20 log10(99.47) + 20
    assert DOC.psrr_db(found, CMN, CMP) == pytest.approx(59.954, abs=1e-3)


def test_gm_id_between_table_points():
    # 20 - 10 log10(4.6416)
    assert DOC.gm_id_at(TABLE, 10 ** (2 / 3)) == pytest.approx(13.333, abs=1e-3)
    assert DOC.gm_id_at(TABLE, 0.1) == pytest.approx(25.0)
    with pytest.raises(DOC.RunError, match="ID/W = 200 A/m is outside the range 0.1 to 100 A/m"):
        DOC.gm_id_at(TABLE, 200.0)


def test_swing_gap_by_hand():
    # 2 / 0.15 V = 13.33 /V at 4.642 A/m of the table, 4.642 A/m 50 um = 232.08 uA = 1.5 V / 10 kOhm + 82.08 uA
    gap, current = DOC.swing_gap(point(HAND), OUTPUT_ROWS[0], TABLE, 3.3)
    assert gap == pytest.approx(0.150, abs=1e-4)
    assert current == pytest.approx(232.08e-6, rel=1e-3)
    assert DOC.swing_gap(point(HAND), OUTPUT_ROWS[1], TABLE, 3.3)[0] == pytest.approx(0.150, abs=1e-4)


def test_swing_gap_needs_the_device_and_the_table_range():
    with pytest.raises(DOC.RunError, match="holds no ids of MON"):
        DOC.swing_gap(point({"MOP": HAND["MOP"]}), OUTPUT_ROWS[0], TABLE, 3.3)
    narrow = sizing.Row("MON", "output, NMOS", "nmos", ("out", "gn", "vss", "vss"), 1.0, 0.6, 1)
    with pytest.raises(DOC.RunError, match="outside the range"):
        DOC.swing_gap(point(HAND), narrow, TABLE, 3.3)


def test_input_noise_by_hand():
    # sqrt(8 k 300.15 K 2/3 900 uS) / 250 uS
    assert DOC.input_noise(point(HAND), 27) == pytest.approx(17.840e-9, rel=1e-3)
    with pytest.raises(DOC.RunError, match="holds no gm of MPX2"):
        DOC.input_noise(point({name: HAND[name] for name in ("MN1", "MP1", "MP4", "MN4")}), 27)


def test_slew_rate_by_hand():
    # 20 uA / 4 pF
    assert DOC.slew_rate(point(HAND), CMN, CMP) == pytest.approx(5e6)
    with pytest.raises(DOC.RunError, match="holds no ids of MTP"):
        DOC.slew_rate(point({"MN1": HAND["MN1"]}), CMN, CMP)


def test_wake_up_by_hand():
    # 0.8 V + 0.9 V of a ramp to 3.4 V in 100 us
    supply, time = DOC.wake_up(point(HAND), 3.4)
    assert supply == pytest.approx(1.7)
    assert time == pytest.approx(50e-6)
    with pytest.raises(DOC.RunError, match="holds no vgs of MA3"):
        DOC.wake_up(point({"MA1": HAND["MA1"]}), 3.4)
    with pytest.raises(DOC.RunError, match="needs 1.700 V, more than the 1.5 V"):
        DOC.wake_up(point(HAND), 1.5)


def test_estimates_table_prints_the_hand_figures():
    values = {("dc_gain", "tt"): 100.0, ("unity_gain_bandwidth", "tt"): 5.0, ("phase_margin", "tt"): 70.0,
              ("psrr_vdd", "tt"): 60.0, ("quiescent_current", "tt"): 200.0, ("swing_low", "tt"): 0.15,
              ("swing_high", "tt"): 0.3, ("input_noise", "tt"): 20.0, ("slew_rate", "tt"): 4.0,
              ("startup", "tt"): 0.0}
    hand_rows = [row("MA", "pmos", "vdd", 60e-6), row("MB", "pmos", "vdd", 40e-6), row("MC", "pmos", "vdd"),
                 row("MD", "nmos", "vss", 500e-6), row("ME", "pmos", "x", 500e-6)] + OUTPUT_ROWS
    text = DOC.estimates_table(hand_rows, point(HAND), values, CMN, CMP, TT, table_lookup=hand_table)
    assert "| DC gain (dB) | 20 log10((gm_MN1 + gm_MP1) R_node A_out) | 105.5 | 100.0 | +5.5 dB |" in text
    assert "| UGB (MHz) | (gm_MN1 + gm_MP1) / (2 pi (Cmn + Cmp)) | 9.95 | 5.00 | x1.99 |" in text
    assert "| phase margin (deg) | 90 - atan(UGB / p2) | 74.3 | 70.0 | +4.3 deg |" in text
    assert "| 60.0 | 60.0 | -0.0 dB |" in text
    assert "| quiescent current (uA) | sum of the sizing rows' ID whose source is vdd | 100.0 | 200.0 | x0.50 |" in text
    assert "| R_node | R_up R_down / (R_up + R_down) | 50.0 MOhm |" in text
    assert "| p2 |" in text and "| 35.37 MHz |" in text
    assert "leaves out MC and MOP, sized by width" in text
    assert ("| swing gap to VSS (V) | 2 / (gm/ID)_MON at ID = (VDD/2 - gap) / 10 kOhm + ID_MON | 0.150 | 0.150 | "
            "x1.00 |" in text)
    assert "| swing gap to VDD (V) |" in text and "| 0.150 | 0.300 | x0.50 |" in text
    assert "| 17.8 | 20.0 | x0.89 |" in text
    assert "| slew rate (V/us) | ID_MTP / (Cmn + Cmp) | 5.00 | 4.00 | x1.25 |" in text
    assert "| 0 (VDD = 1.70 V at 51.5 us) | 0.0 | +0.0 us |" in text
    assert "| ID_MON, ID_MOP at the gaps | (VDD/2 - gap) / 10 kOhm + ID at VDD/2 | 232.1, 232.1 uA |" in text
    assert "at T = 300.15 K" in text and "Flicker noise at 100 kHz is left out" in text


def test_missing_simulated_figure_fails():
    with pytest.raises(DOC.RunError, match="phase_margin"):
        DOC.estimates_table([], point(HAND), {("dc_gain", "tt"): 100.0, ("unity_gain_bandwidth", "tt"): 5.0}, CMN, CMP,
                            TT)


def test_missing_output_row_fails():
    values = {(name, "tt"): 1.0 for name in ("dc_gain", "unity_gain_bandwidth", "phase_margin", "psrr_vdd",
                                             "quiescent_current", "swing_low", "swing_high", "input_noise",
                                             "slew_rate", "startup")}
    with pytest.raises(DOC.RunError, match="the sizing rows hold no MOP"):
        DOC.estimates_table(OUTPUT_ROWS[:1], point(HAND), values, CMN, CMP, TT, table_lookup=hand_table)


def test_miller_capacitances_from_the_passives():
    cmn, cmp = DOC.miller([{"kind": "cmim", "name": "CMN", "w": 20.0, "l": 10.0},
                           {"kind": "cmim", "name": "CMP", "w": 10.0, "l": 10.0},
                           {"kind": "rppd", "name": "RA", "w": 0.5, "l": 50.0}])
    assert (cmn, cmp) == pytest.approx((0.3e-12, 0.15e-12))
    with pytest.raises(DOC.RunError, match="CMN and CMP"):
        DOC.miller([{"kind": "cmim", "name": "CMN", "w": 20.0, "l": 10.0}])


# BUDGET
BLOCK_ROWS = [row("MA3", "pmos", "vdd"), row("MS3", "pmos", "vdd"), row("MTP", "pmos", "vdd"),
              row("MSW", "pmos", "tailp"), row("MP4", "pmos", "vdd"), row("MQNS", "pmos", "vdd"),
              row("MABP", "pmos", "gp"), row("MOP", "pmos", "vdd"), row("MON", "nmos", "vss"),
              row("MBN", "nmos", "vss")]
BLOCK_CURRENTS = {"MA3": 3e-6, "MS3": 1e-6, "MTP": 20e-6, "MSW": 8e-6, "MP4": 25e-6, "MQNS": 2e-6, "MABP": 10e-6,
                  "MOP": -80e-6, "MON": 80e-6, "MBN": 2e-6}


def test_block_split_on_a_hand_point():
    found = point({name: {"ids": current} for name, current in BLOCK_CURRENTS.items()}, vdd_current=131e-6)
    blocks = DOC.split(BLOCK_ROWS, found)
    assert blocks["bias and start-up"] == (["MA3", "MS3"], pytest.approx(4e-6))
    assert blocks["input tails"] == (["MTP"], pytest.approx(20e-6))
    assert blocks["summing circuit"] == (["MP4"], pytest.approx(25e-6))
    assert blocks["class-AB control"] == (["MQNS"], pytest.approx(2e-6))
    assert blocks["output quiescent"] == (["MOP"], pytest.approx(80e-6))
    assert DOC.check_total(blocks, found) == pytest.approx(131e-6)


def test_block_total_against_the_vdd_current():
    found = point({name: {"ids": current} for name, current in BLOCK_CURRENTS.items()}, vdd_current=135e-6)
    with pytest.raises(DOC.RunError, match="131.00 uA, the VDD current is 135.00 uA"):
        DOC.check_total(DOC.split(BLOCK_ROWS, found), found)


def test_vdd_device_outside_every_block_fails():
    found = point({"MZ1": {"ids": 1e-6}})
    with pytest.raises(DOC.RunError, match="MZ1 draws from VDD but falls in no block"):
        DOC.split([row("MZ1", "pmos", "vdd")], found)


def test_blocks_do_not_overlap():
    assert DOC.block_of("MSW") == "input tails"
    assert DOC.block_of("MBNS") == "class-AB control"
    assert DOC.block_of("MB4") == "bias and start-up"
    assert DOC.block_of("MN1") is None
    assert sum(planned for _, _, planned in DOC.BLOCKS) == DOC.BUDGET_TOTAL


# OPERATING POINT
def test_ngspice_error_and_missing_figure_fail():
    rows = [row("MOP", "pmos", "vdd")]
    figures = "".join(f"MOP.{value} = 1e-6\n" for value in DOC.VALUES)
    assert DOC.read_point(figures + "vdd_current = 2e-6\n", rows, "tt").vdd_current == 2e-6
    with pytest.raises(DOC.RunError, match="failed: Error: unknown subckt"):
        DOC.read_point("Error: unknown subckt: xa\n" + figures, rows, "tt")
    with pytest.raises(DOC.RunError, match="no vdd_current"):
        DOC.read_point(figures, rows, "tt")
    with pytest.raises(DOC.RunError, match="MOP.gm"):
        DOC.read_point(figures.replace("MOP.gm = 1e-6", "MOP.gm = nan") + "vdd_current = 2e-6\n", rows, "tt")


def test_deck_reads_every_device_and_the_corner_libraries():
    corner = {"name": "ss_hot", "process": "ss", "vdd": 3.3, "temp": 125, "res": "wcs", "cap": "wcs"}
    deck = DOC.follower_deck([row("MOP", "pmos", "vdd"), row("MON", "nmos", "vss")], corner)
    assert "cornerRES.lib res_wcs" in deck and "cornerCAP.lib cap_wcs" in deck
    assert "XA inp out out vdd 0 laven_opamp\n" in deck and "VIN inp 0 1.65\n" in deck
    assert "let value = @n.xa.xmop.nsg13_hv_pmos[cgg]\n" in deck
    assert "let value = @n.xa.xmon.nsg13_hv_nmos[gds]\n" in deck
    typical = DOC.follower_deck([], {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27})
    assert "cornerRES.lib res_typ" in typical and "cornerCAP.lib cap_typ" in typical


def test_missing_and_dead_netlist_fail(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    with pytest.raises(DOC.RunError, match="make build"):
        DOC.operating_point([], corner, tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(DOC.RunError, match="unknown subckt"):
        DOC.operating_point([row("MOP", "pmos", "vdd")], corner, empty)


# MARKERS
def test_fill_replaces_only_the_marked_part():
    start, end = DOC.markers("budget")
    text = f"head\n{start}\nold\n{end}\ntail\n"
    assert DOC.fill(text, "budget", "new") == f"head\n{start}\nnew\n{end}\ntail\n"


@pytest.mark.parametrize("text", [
    "no markers",
    "{start}\nold\n",
    "{start}\nold\n{end}\n{start}\nold\n{end}\n",
    "{start}\nold\n{end}\n{end}\n",
    "{end}\nold\n{start}\n",
])
def test_fill_fails_on_missing_doubled_or_reversed_markers(text):
    start, end = DOC.markers("rows")
    with pytest.raises(DOC.RunError, match="once"):
        DOC.fill(text.format(start=start, end=end), "rows", "new")


# RUN FOLDER
def test_missing_run_report_or_values_fail(tmp_path):
    with pytest.raises(DOC.RunError, match="is missing; run `signoff run"):
        DOC.read_report(tmp_path / "absent")
    run = copy(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DOC.RunError, match="values.csv is missing"):
        DOC.read_values(run, specs())
    (run / "report.json").unlink()
    with pytest.raises(DOC.RunError, match="report.json is missing"):
        DOC.read_report(run)


@pytest.mark.parametrize("old, new, message", [
    ("dc_gain,tt,103.856,", "dc_gain,tt,high,", "no number in 'high'"),
    ("dc_gain,tt,103.856,", "dc_gain,tt,nan,", "not finite"),
    ("dc_gain,tt,103.856,dB,schematic", "dc_gain,tt,103.856,dB", "five cells"),
    ("dc_gain,tt,103.856,dB,", "dc_gain,tt,103.856,mV,", "in 'mV', its limits in 'dB'"),
    ("dc_gain,tt,", "dc_gain_db,tt,", "does not name"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "columns"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    run = copy(tmp_path)
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DOC.RunError, match=message):
        DOC.read_values(run, specs())


def test_rows_table_from_the_case(tmp_path):
    run = copy(tmp_path)
    corners, limit_rows = DOC.specification()
    report, made = DOC.read_report(run)
    text = DOC.rows_table(limit_rows, DOC.read_values(run, limit_rows), [corner["name"] for corner in corners],
                          report, made)
    assert "| row | limit | tt | ss_hot | ff_cold | ff_hot | sf | fs |" in text
    assert "| dc_gain | at least 80 dB | 103.9 | 96.96 | 104.1 | 84.36 | 103.4 | 104.6 |" in text
    assert ("| quiescent_current_mismatch | at most 300 uA | 177 (worst of 3 samples, sample 3) | not measured |"
            in text)
    assert "| offset_sigma (stretch) | at most 2 mV | 1.475 (sigma of 30 samples) | not measured |" in text
    assert "| swing_low | at most 0.2 V | 0.154 | " + " | ".join(["not measured"] * 5) + " |" in text
    assert "| psrr_vss (stretch) | no limit | 40.29 |" in text
    assert f"(signoff 1.6c, verdict OPEN) of {made}, on the schematic, typed by doc/opamp_design.py." in text


def test_row_at_an_unknown_corner_fails(tmp_path):
    run = copy(tmp_path)
    edit(run / "spec" / "values.csv", "dc_gain,fs,", "dc_gain,ff_warm,")
    values = DOC.read_values(run, specs())
    with pytest.raises(DOC.RunError, match="ff_warm"):
        DOC.corner_cells(specs()[0], values, ["tt", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"])


# WHOLE RUN
def test_sections_from_the_case(tmp_path, rows, netlist):
    bodies = DOC.sections(copy(tmp_path), DOC.LIMITS, netlist, rows)
    assert list(bodies) == list(DOC.SECTIONS)
    assert bodies["devices"].count("\n| M") == len(rows)
    assert "| MOP | output, PMOS |" in bodies["devices"]
    assert "| output quiescent | MOP | 70 |" in bodies["budget"]
    assert "| DC gain (dB) |" in bodies["estimates"] and "| 103.9 |" in bodies["estimates"]
    assert "| quiescent current (uA) |" in bodies["estimates"] and "| 181.1 |" in bodies["estimates"]
    assert "| swing gap to VSS (V) |" in bodies["estimates"] and "| 0.154 |" in bodies["estimates"]
    assert "| input noise at 100 kHz (nV/rtHz) |" in bodies["estimates"] and "| 23.1 |" in bodies["estimates"]
    assert "| slew rate (V/us) |" in bodies["estimates"] and "| 4.22 |" in bodies["estimates"]
    assert "| start-up after the ramp (us) |" in bodies["estimates"]
    assert "| phase_margin | at least 55 deg | 68.18 |" in bodies["rows"]


def test_main_fills_a_scratch_copy(tmp_path, monkeypatch, rows, netlist, capsys):
    target = tmp_path / "opamp_design.md"
    target.write_text("# note\n" + "".join(f"\n{start}\nstale text\n{end}\nkept {name}\n"
                                           for name in DOC.SECTIONS for start, end in [DOC.markers(name)]))
    monkeypatch.setattr(DOC, "RUN", copy(tmp_path))
    monkeypatch.setattr(DOC, "NETLIST", netlist)
    assert DOC.main([str(target)]) == 0
    text = target.read_text()
    assert "stale text" not in text and all(f"kept {name}" in text for name in DOC.SECTIONS)
    assert "| block | devices drawing from VDD |" in text

    monkeypatch.setattr(DOC, "NETLIST", tmp_path / "absent.spice")
    assert DOC.main([str(target)]) == 1
    assert "absent.spice is missing; run `make build` first" in capsys.readouterr().err
    assert target.read_text() == text


def test_rows_table_of_a_layout_run(tmp_path):
    run = copy(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",schematic\n", ",layout\n"))
    corners, limit_rows = DOC.specification()
    report, made = DOC.read_report(run)
    values = DOC.read_values(run, limit_rows)
    assert values.netlist == "layout" and values[("dc_gain", "tt")] == pytest.approx(103.856)
    text = DOC.rows_table(limit_rows, values, [corner["name"] for corner in corners], report, made)
    assert "| dc_gain | at least 80 dB | 103.9 |" in text
    assert f"of {made}, on the extracted layout, typed by doc/opamp_design.py." in text


def test_layout_figures_come_before_schematic_ones(tmp_path):
    run = copy(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "dc_gain,tt,90.5,dB,layout\n")
    values = DOC.read_values(run, specs())
    assert values.netlist == "layout" and values == {("dc_gain", "tt"): 90.5}


def test_values_on_an_unknown_netlist_fail(tmp_path):
    run = copy(tmp_path)
    edit(run / "spec" / "values.csv", "dc_gain,tt,103.856,dB,schematic", "dc_gain,tt,103.856,dB,joined")
    with pytest.raises(DOC.RunError, match="netlist 'joined'"):
        DOC.read_values(run, specs())
