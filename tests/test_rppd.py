import re
from pathlib import Path

import pytest

from laven import build, passives, spice, tech, xschem
from laven.checks import widemetal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rppd"
DECK = (ROOT / "benches" / "rppd.sp").read_text()
STAND_IN = (CASES / "stand_in.spice").read_text()


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def simulate(folder, cells, deck=DECK):
    """ngspice on the deck with `cells` as the netlist and the kit's typical passive models, as signoff runs it."""
    output = spice.run_bench(deck, folder, cells)
    return output, spice.figures(output)


def draw(**parameters):
    layout = build.new_layout()
    arguments = {"width": 0.5, "length": 7.5, "segments": 4, "connection": "series", "dummies": 1} | parameters
    cell, record = passives.draw_rppd(layout, "dut", **arguments)
    return layout, cell, record


# RATIO ARITHMETIC
def test_ra_one_percent_above_rb_is_one_percent(tmp_path):
    output, found = simulate(tmp_path, STAND_IN)
    assert not spice.errors(output)
    assert found["r_a_ohm"] == pytest.approx(10100, rel=1e-6)
    assert found["r_b_ohm"] == pytest.approx(10000, rel=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["ratio_error_signed_pct"] == pytest.approx(1.0, abs=0.01)
    assert list(found)[-1] == "ratio_error_pct"


def test_a_and_b_swapped_give_the_same_magnitude(tmp_path):
    swapped = changed(changed(STAND_IN, "RA RA1 RA2 10.1k", "RA RA1 RA2 10k"), "RB RB1 RB2 10k", "RB RB1 RB2 10.1k")
    output, meant = simulate(tmp_path / "meant", STAND_IN)
    output, found = simulate(tmp_path / "swapped", swapped)
    assert found["ratio_error_pct"] == pytest.approx(meant["ratio_error_pct"], abs=1e-6)
    assert found["ratio_error_signed_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-4)


def test_equal_kit_segments_give_no_error(tmp_path):
    output, found = simulate(tmp_path, (CASES / "segments.spice").read_text())
    assert not spice.errors(output)
    assert found["ratio_error_pct"] == pytest.approx(0, abs=1e-6)
    assert 14000 < found["r_a_ohm"] < 18000


# NO FIGURE
def test_cell_missing_from_the_netlist_prints_no_figure(tmp_path):
    output, found = simulate(tmp_path, "* no cells\n")
    assert spice.errors(output)
    assert "ratio_error_pct" not in found


def test_cut_off_netlist_prints_no_figure(tmp_path):
    output, found = simulate(tmp_path, (CASES / "garbled.spice").read_text())
    assert "ratio_error_pct" not in found


def test_open_resistor_prints_no_figure(tmp_path):
    opened = changed(STAND_IN, "RA RA1 RA2 10.1k", "RA RA1 nowhere 10.1k")
    output, found = simulate(tmp_path, opened)
    assert "ratio_error_pct" not in found
    assert "a resistor draws no current, not measured" in output


def test_output_without_a_number_fails():
    with pytest.raises(spice.SpiceError, match="ratio_error_pct"):
        spice.figures("ratio_error_pct = nan\n")


# GENERATOR
@pytest.mark.parametrize("parameters, message", [
    ({"width": 0.45}, r"width = 0\.45 um is illegal; an rppd segment is at least 0\.5 um wide \(Rppd\.a\), on the 5 nm grid"),
    ({"width": 0.502}, r"width = 0\.502 um is illegal"),
    ({"width": "0.5"}, r"width = '0\.5' um is illegal"),
    ({"length": 0.45}, r"length = 0\.45 um is illegal; an rppd segment's SalBlock is at least 0\.5 um long \(Rppd\.e\)"),
    ({"length": 7.501}, r"length = 7\.501 um is illegal; .* on the 5 nm grid"),
    ({"segments": 0}, r"segments = 0 is illegal; each resistor has 1 to 16 segments"),
    ({"segments": 17}, r"segments = 17 is illegal; each resistor has 1 to 16 segments"),
    ({"segments": 2.0}, r"segments = 2\.0 is illegal"),
    ({"connection": "bent"}, r"connection 'bent' is unknown; the legal ones are series, parallel"),
    ({"dummies": -1}, r"dummies = -1 is illegal; each end of the row has 0 to 4 dummy segments"),
    ({"dummies": True}, r"dummies = True is illegal"),
])
def test_bad_input_fails_and_draws_nothing(parameters, message):
    layout = build.new_layout()
    arguments = {"width": 0.5, "length": 7.5, "segments": 4, "connection": "series", "dummies": 1} | parameters
    with pytest.raises(passives.PassiveError, match=message):
        passives.draw_rppd(layout, "dut", **arguments)
    assert layout.cells() == 0


def test_rules_read_from_the_kit():
    assert tech.rule("Rppd.a") == 0.5
    assert tech.rule("Rppd.c") == 0.2
    assert tech.rule("Rppd.e") == 0.5
    assert tech.rule("Rppd.b") == tech.rule("Rppd.d") == 0.18


@pytest.mark.parametrize("segments, pattern", [(1, "AB"), (2, "ABBA"), (3, "ABBAAB"), (4, "ABBAABBA")])
def test_pattern(segments, pattern):
    assert passives.rppd_pattern(segments) == pattern
    _, _, record = draw(segments=segments, dummies=2)
    assert record.pattern == "DD" + pattern + "DD"


@pytest.mark.parametrize("segments", [2, 4, 8])
def test_even_counts_share_one_centroid(segments):
    pattern = passives.rppd_pattern(segments)
    centres = {letter: sum(i for i, found in enumerate(pattern) if found == letter) / segments for letter in "AB"}
    assert centres["A"] == centres["B"]


def test_nominal_resistance_by_hand():
    _, _, record = draw()
    segment = 260 * 7.5 / 0.506 + 2 * 35 / 0.5
    assert record.resistance() == pytest.approx(4 * segment)
    _, _, parallel = draw(connection="parallel")
    assert parallel.resistance() == pytest.approx(segment / 4)
    assert record.ratio == 1


@pytest.mark.parametrize("connection, segments", [("series", 4), ("series", 3), ("series", 1), ("parallel", 4)])
def test_pins_are_labelled(connection, segments):
    layout, cell, record = draw(connection=connection, segments=segments)
    texts = set()
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*tech.layer(metal, "text"))
        if index is not None:
            texts |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert texts == {"RA1", "RA2", "RB1", "RB2", "VSS"}
    assert set(record.pins) == texts


def test_series_links_stay_in_metal1():
    layout, cell, _ = draw(segments=8)
    assert layout.find_layer(*tech.layer("Metal2")) is None


def test_parallel_bus_crossed_by_the_other_resistor_runs_in_metal2():
    layout, cell, record = draw(connection="parallel")
    assert {metal for metal, _ in record.pins.values()} == {"Metal1", "Metal2"}


# SCHEMATIC AND CELL
def test_schematic_holds_the_drawn_segments(tmp_path):
    layout = build.new_layout()
    _, record = build.load_script("cells/rppd_array/rppd_array.py", "rppd_array").draw(layout)
    text = xschem.netlist(ROOT / "cells" / "rppd_array", tmp_path / "rppd_array.spice")
    assert xschem.subckt(text, "rppd_array") == ["RA1", "RA2", "RB1", "RB2", "VSS"]
    lines = [line.split() for line in text.splitlines() if line.startswith("XR")]
    assert len(lines) == 2 * record.segments
    for words in lines:
        assert words[3:5] == ["VSS", "rppd"]
        assert f"w={record.width}e-6" in words and f"l={record.length}e-6" in words and "m=1" in words
    assert 10000 < record.resistance() < 20000


def test_wide_metal_of_the_array(tmp_path):
    layout = build.new_layout()
    cell, _ = build.load_script("cells/rppd_array/rppd_array.py", "rppd_array").draw(layout)
    path = tmp_path / "rppd_array.gds"
    layout.write(str(path))
    measurements = widemetal.measure(path)
    for measurement in measurements:
        print(measurement.line())
    assert {m.rule for m in measurements} >= {"M1.e", "M1.f", "M2.e"}
    assert all(m.passed for m in measurements)
    worst = widemetal.worst(measurements)
    print(f"worst wide-metal margin: {'none' if worst is None else f'{worst.margin:+.3f} um ({worst.rule})'}")
