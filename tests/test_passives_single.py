import math
from pathlib import Path

import klayout.db
import pytest

from laven import build, passives, spice, tech
from laven.checks import load, region, ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CMIM_DECK = (ROOT / "benches" / "cmim.sp").read_text()
RPPD_DECK = (ROOT / "benches" / "rppd.sp").read_text()
CMIM_ARRAY = (CASES / "cmim" / "cmim_array.spice").read_text()
RPPD_ARRAY = (CASES / "rppd" / "stand_in.spice").read_text()
CMN = (CASES / "passives_single" / "cmim_cmn.spice").read_text()
RS = (CASES / "passives_single" / "rppd_rs.spice").read_text()


def drawn(script, tmp_path):
    layout = build.new_layout()
    cell, record = build.load_script(f"cells/{script}/{script}.py", script).draw(layout)
    path = tmp_path / f"{script}.gds"
    layout.write(str(path))
    return path, record


def simulate(folder, deck, cells):
    output = spice.run_bench(deck, folder, cells)
    return output, spice.figures(output)


# REFUSALS
@pytest.mark.parametrize("arguments, message", [
    ((0,), r"capacitance = 0 F is below one unit"),
    ((-3.83e-12,), r"capacitance = -3\.83e-12 F is below one unit of the least side 1\.64 um"),
    (("3.83p",), r"capacitance = '3\.83p' F is no finite number"),
    ((math.nan,), r"capacitance = nan F is no finite number"),
    ((True,), r"capacitance = True F is no finite number"),
    ((4.0e-15,), r"capacitance = 4e-15 F is below one unit of the least side 1\.64 um set by TopMetal1 width TM1\.a"),
    ((7e-11,), r"capacitance = 7e-11 F is above 8 units of the largest side 75 um set by the MIM area Mim\.g"),
    ((3.83e-12, 0), r"units = 0 is illegal; a single capacitor has 1 to 8 units"),
    ((3.83e-12, -1), r"units = -1 is illegal"),
    ((3.83e-12, 1.5), r"units = 1\.5 is illegal"),
    ((3.83e-12, 9), r"units = 9 is illegal"),
    ((2e-14, 8), r"units = 8 is too many for 2e-14 F; each unit would be below the least side 1\.64 um"),
    ((10e-12, 1), r"units = 1 is too few for 1e-11 F; each unit would pass the MIM area Mim\.g of 5625 um2"),
])
def test_capacitor_refused_and_nothing_drawn(arguments, message):
    layout = build.new_layout()
    with pytest.raises(passives.CmimError, match=message):
        passives.draw_cmim_single(layout, "dut", *arguments)
    assert layout.cells() == 0


@pytest.mark.parametrize("parameters, message", [
    ({"width": 0.45}, r"width = 0\.45 um is illegal; an rppd segment is at least 0\.5 um wide \(Rppd\.a\)"),
    ({"width": 0.502}, r"width = 0\.502 um is illegal"),
    ({"length": 0.45}, r"length = 0\.45 um is illegal; .* at least 0\.5 um long \(Rppd\.e\)"),
    ({"length": 18.726}, r"length = 18\.726 um is illegal; .* on the 5 nm grid"),
    ({"segments": 0}, r"segments = 0 is illegal; a single resistor has 1 to 64 segments"),
    ({"segments": -2}, r"segments = -2 is illegal"),
    ({"segments": 65}, r"segments = 65 is illegal"),
    ({"segments": 21.0}, r"segments = 21\.0 is illegal"),
    ({"dummies": -1}, r"dummies = -1 is illegal; each end of the row has 0 to 4 dummy segments"),
    ({"dummies": 5}, r"dummies = 5 is illegal"),
])
def test_resistor_refused_and_nothing_drawn(parameters, message):
    layout = build.new_layout()
    arguments = {"width": 0.5, "length": 18.725, "segments": 21, "dummies": 1} | parameters
    with pytest.raises(passives.PassiveError, match=message):
        passives.draw_rppd_single(layout, "dut", **arguments)
    assert layout.cells() == 0


@pytest.mark.parametrize("arguments, message", [
    ((396.0, 0.5, 1), r"resistance = 396\.0 ohm is below 1 segment\(s\) of the least length 0\.5 um \(Rppd\.e\) "
                      r"at 0\.5 um wide, 396\.9 ohm"),
    ((8000.0, 0.5, 21), r"resistance = 8000\.0 ohm is below 21 segment\(s\)"),
    ((0, 0.5, 1), r"resistance = 0 ohm is below"),
    ((-205e3, 0.5, 21), r"resistance = -205000\.0 ohm is below"),
    ((math.inf, 0.5, 21), r"resistance = inf ohm is no finite number"),
    (("205k", 0.5, 21), r"resistance = '205k' ohm is no finite number"),
    ((205e3, 0.45, 21), r"width = 0\.45 um is illegal"),
    ((205e3, 0.5, 0), r"segments = 0 is illegal"),
    ((205e3, 0.5, 65), r"segments = 65 is illegal"),
])
def test_resistor_plan_refused(arguments, message):
    with pytest.raises(passives.PassiveError, match=message):
        passives.plan_rppd_single(*arguments)


# PLANS
def test_capacitor_plan_is_the_nearest_on_the_grid():
    side, units = passives.plan_cmim_single(3.83e-12)
    assert (side, units) == (50.475, 1)
    for other in (side - 0.005, side + 0.005):
        assert abs(passives.cmim_unit_capacitance(round(other * 1000)) - 3.83e-12) > \
            abs(passives.cmim_unit_capacitance(round(side * 1000)) - 3.83e-12)


def test_capacitor_past_mim_g_splits_into_units():
    side, units = passives.plan_cmim_single(10e-12)
    assert units == 2 and side ** 2 <= tech.rule("Mim.g")
    assert passives.plan_cmim_single(0.42e-12, units=3)[1] == 3


def test_resistor_plan_is_the_nearest_on_the_grid():
    length = passives.plan_rppd_single(205e3, 0.5, 21)
    error = {other: abs(21 * passives.rppd_segment_resistance(0.5, other) - 205e3)
             for other in (length - 0.005, length, length + 0.005)}
    assert min(error, key=error.get) == length


# CMN
def test_cmn_area_by_hand_and_against_the_kit_model(tmp_path):
    path, record = drawn("cmim_cmn", tmp_path)
    _, top = load(path)
    mims = region(top, "MIM")
    assert mims.count() == record.units == 1
    side = record.side
    assert mims.area() * 1e-6 == pytest.approx(side ** 2 * record.units, abs=1e-9)
    assert side ** 2 <= tech.rule("Mim.g")
    by_hand = record.units * (1.5e-3 * (side * 1e-6) ** 2 + 40e-12 * 4 * side * 1e-6)
    assert record.capacitance() == pytest.approx(by_hand, rel=1e-12)
    assert record.capacitance() == pytest.approx(3.83e-12, rel=1e-3)

    deck = (f"* kit cap_cmim of the drawn size\nVT top 0 dc 0 ac 1\n"
            f"XC top 0 cap_cmim w={side}e-6 l={side}e-6 m={record.units}\n"
            ".control\nac lin 1 1meg 1meg\nlet c = -imag(i(vt)) / (2 * pi * real(frequency))\n"
            "echo \"c_f = $&c\"\n.endc\n.end\n")
    output, found = simulate(tmp_path / "kit", deck, "* kit model only\n")
    assert not spice.errors(output)
    assert found["c_f"] == pytest.approx(record.capacitance(), rel=0.02)


def test_cmn_pins(tmp_path):
    _, record = drawn("cmim_cmn", tmp_path)
    assert [(net, metal) for net, (metal, _) in record.pins.items()] == [
        ("TOP", "TopMetal1"), ("BOT", "Metal4"), ("VSS", "Metal1")]
    assert record.ring == "p"
    assert [port for port, _ in record.schematic()["ports"]] == ["TOP", "BOT", "VSS"]


# RS
def test_rs_resistance_by_hand_and_against_the_kit_model(tmp_path):
    path, record = drawn("rppd_rs", tmp_path)
    _, top = load(path)
    bodies = region(top, "GatPoly") & region(top, "SalBlock")
    assert bodies.count() == record.segments + 2 * record.dummies
    assert {polygon.bbox().height() for polygon in bodies.each()} == {round(record.length * 1000)}
    body = 260 * record.length / (record.width + 0.006)
    heads = 2 * 35 / record.width
    assert record.resistance() == pytest.approx(record.segments * (body + heads), rel=1e-12)
    assert record.resistance() == pytest.approx(205e3, rel=1e-3)

    nets = record.nets()
    lines = [f"XR{index} {nets[index]} {nets[index + 1]} 0 rppd w={record.width}e-6 l={record.length}e-6 m=1 b=0"
             for index in range(record.segments)]
    deck = ("* kit rppd segments in series\nVT R1 0 1\nVR R2 0 0\n" + "\n".join(lines) +
            "\n.control\nop\nlet r = 1 / i(vr)\necho \"r_ohm = $&r\"\n.endc\n.end\n")
    output, found = simulate(tmp_path / "kit", deck, "* kit model only\n")
    assert not spice.errors(output)
    assert found["r_ohm"] == pytest.approx(record.resistance(), rel=0.02)


def test_rs_pins_and_schematic(tmp_path):
    _, record = drawn("rppd_rs", tmp_path)
    assert set(record.pins) == {"R1", "R2", "VSS"} and record.ring == "p"
    devices = record.schematic()["devices"]
    assert [device["name"] for device in devices] == [f"R_{index}" for index in range(1, 22)]
    assert devices[0]["plus"] == "R1" and devices[-1]["minus"] == "R2"
    assert all(device["body"] == "VSS" for device in devices)
    assert 15 <= record.segments <= 25 and 0.8 < record.box.width() / record.box.height() < 1.25


@pytest.mark.parametrize("script", ["cmim_cmn", "rppd_rs"])
def test_ring_check_passes(tmp_path, script):
    path, record = drawn(script, tmp_path)
    result = ring.check(path, kind=record.ring)
    assert result.passed, result.reason
    assert result.fingers == 0 and result.bodies + result.plates >= 1


def test_ring_check_fails_with_the_capacitor_outside(tmp_path):
    path, record = drawn("cmim_cmn", tmp_path)
    layout = klayout.db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.bbox()
    mim = layout.layer(*tech.layer("MIM"))
    top.shapes(mim).insert(klayout.db.Box(box.right + 2000, 0, box.right + 4000, 2000))
    moved = tmp_path / "outside.gds"
    layout.write(str(moved))
    result = ring.check(moved, kind="p")
    assert not result.passed and "1 of 2 devices outside the ring" in result.reason


# BENCHES
def test_bench_reads_the_stand_in_capacitor(tmp_path):
    output, found = simulate(tmp_path, CMIM_DECK, CMIM_ARRAY + CMN)
    assert not spice.errors(output)
    assert found["cmn_pf"] == pytest.approx(3.85, rel=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_bench_reads_the_stand_in_resistor(tmp_path):
    output, found = simulate(tmp_path, RPPD_DECK, RPPD_ARRAY + RS)
    assert not spice.errors(output)
    assert found["rs_kohm"] == pytest.approx(205, rel=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("deck, cells, figure", [(CMIM_DECK, CMIM_ARRAY, "cmn_pf"), (RPPD_DECK, RPPD_ARRAY, "rs_kohm")])
def test_missing_new_cell_prints_no_figure_for_it(tmp_path, deck, cells, figure):
    output, found = simulate(tmp_path, deck, cells)
    assert not spice.errors(output)
    assert figure not in found and "not measured" in output
    assert list(found)[-1] == "ratio_error_pct"


@pytest.mark.parametrize("deck, cells", [(CMIM_DECK, CMN), (RPPD_DECK, RS)])
def test_new_cell_alone_prints_nothing(tmp_path, deck, cells):
    output, found = simulate(tmp_path, deck, cells)
    assert spice.errors(output)
    assert not found
