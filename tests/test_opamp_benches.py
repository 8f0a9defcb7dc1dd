import cmath
import math
from pathlib import Path

import pytest

from laven import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "opamp"
DC = (ROOT / "benches" / "dc.sp").read_text()
LOOP = (ROOT / "benches" / "loop.sp").read_text()
PSRR = (ROOT / "benches" / "psrr.sp").read_text()
STAND_IN = (CASES / "stand_in.spice").read_text()
TWO_POLE = (CASES / "two_pole.spice").read_text()
LEVELS = {"low": 0.3, "mid": 1.65, "high": 3.0}
ROW_FIGURES = ["ugb_mhz", "pm_deg"]

# The elements of two_pole.spice and the bench's load
GM1, R1, C1, GM2 = 1e-3, 7e6, 300e-12, 10e-3
R2, RIN, RS = 10e3, 2e3, 20e3
RLOAD, CLOAD = 10e3, 10e-12
CONDUCTANCE = 1 / R2 + 1 / RIN + 1 / RS + 1 / RLOAD


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def simulate(folder, deck, cells=STAND_IN, **corner):
    """Run a bench on the given cells, with the resistor and capacitor models that signoff adds itself."""
    output = spice.run_bench(deck, folder, cells, **corner)
    return output, spice.figures(output)


def loop_gain(frequency, gm2=GM2):
    angular = 2j * math.pi * frequency
    return GM1 * R1 / (1 + angular * R1 * C1) * gm2 / (CONDUCTANCE + angular * CLOAD)


def crossover_hz(gm2=GM2):
    """Where |T| = 1: with two real poles, (1 + x / f1^2)(1 + x / f2^2) = A0^2 is a quadratic in x = f^2."""
    gain = GM1 * R1 * gm2 / CONDUCTANCE
    first = 1 / (2 * math.pi * R1 * C1)
    second = CONDUCTANCE / (2 * math.pi * CLOAD)
    square, linear, constant = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    return math.sqrt((-linear + math.sqrt(linear**2 - 4 * square * constant)) / (2 * square))


def margin_deg(gm2=GM2):
    return 180 + math.degrees(cmath.phase(loop_gain(crossover_hz(gm2), gm2)))


def output_admittance(frequency):
    """Current that out draws per volt on it with the loop closed: the second stage, R2, RIN, RS and the load."""
    angular = 2j * math.pi * frequency
    return GM2 * GM1 * R1 / (1 + angular * R1 * C1) + CONDUCTANCE + angular * CLOAD


# STAND-IN
def test_stand_in_dc(tmp_path):
    output, found = simulate(tmp_path, DC)
    assert not spice.errors(output)
    assert found["iq_ua"] == pytest.approx(189, abs=10)
    assert abs(found["vos_mv"]) < 0.5


def test_stand_in_loop(tmp_path):
    output, found = simulate(tmp_path, LOOP)
    assert not spice.errors(output)
    assert found["dc_gain_db"] == pytest.approx(104, abs=2)
    ugb = [found[f"ugb_{level}_mhz"] for level in LEVELS]
    pm = [found[f"pm_{level}_deg"] for level in LEVELS]
    assert all(6.3 < value < 9 for value in ugb), ugb
    assert all(60 < value < 77 for value in pm), pm
    assert found["ugb_mhz"] == min(ugb) == found["ugb_low_mhz"]
    assert found["pm_deg"] == min(pm) == found["pm_mid_deg"]


def test_stand_in_psrr(tmp_path):
    output, found = simulate(tmp_path, PSRR)
    assert not spice.errors(output)
    assert 55 < found["vdd_100k_db"] < 64
    assert 36 < found["vss_100k_db"] < 44


# HAND CASES
def test_loop_probe_gives_the_closed_form_loop_gain(tmp_path):
    # RIN loads the feedback node: here the voltage ratio alone reads 10.6 MHz, the current ratio alone 120 degrees.
    output, found = simulate(tmp_path, LOOP, TWO_POLE)
    assert not spice.errors(output)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop_gain(10))), abs=0.02)
    for level in LEVELS:
        assert found[f"ugb_{level}_mhz"] == pytest.approx(crossover_hz() / 1e6, rel=0.005)
        assert found[f"pm_{level}_deg"] == pytest.approx(margin_deg(), abs=0.3)


@pytest.mark.parametrize("scale, factor, least_ugb, least_pm", [
    ("v(inp, vss) / 1.65", lambda volts: volts / 1.65, "low", "high"),
    ("(3.3 - v(inp, vss)) / 1.65", lambda volts: (3.3 - volts) / 1.65, "high", "low"),
], ids=["rising", "falling"])
def test_least_of_three_levels(tmp_path, scale, factor, least_ugb, least_pm):
    # The second stage's gm follows the input level: more gm, more crossover, less margin.
    cells = changed(TWO_POLE, "G2 vss out n1 vss 10m", f"B2 vss out I = 10m * v(n1, vss) * {scale}")
    output, found = simulate(tmp_path, LOOP, cells)
    assert not spice.errors(output)
    for level, volts in LEVELS.items():
        gm2 = GM2 * factor(volts)
        assert found[f"ugb_{level}_mhz"] == pytest.approx(crossover_hz(gm2) / 1e6, rel=0.005)
        assert found[f"pm_{level}_deg"] == pytest.approx(margin_deg(gm2), abs=0.3)
    ugb = {level: found[f"ugb_{level}_mhz"] for level in LEVELS}
    pm = {level: found[f"pm_{level}_deg"] for level in LEVELS}
    assert len(set(ugb.values())) == 3 and len(set(pm.values())) == 3
    assert found["ugb_mhz"] == ugb[least_ugb] == min(ugb.values())
    assert found["pm_deg"] == pm[least_pm] == min(pm.values())


def test_dc_gives_the_current_of_vdd_and_the_offset_in_millivolts(tmp_path):
    # VDD feeds only RS, from VDD to out; the finite gain leaves out a little below inp + 2 mV.
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "G1 vss n1 shifted inn 1m\nVOS shifted inp 2m")
    output, found = simulate(tmp_path, DC, cells)
    second_stage = 1.65 / R2 + 1.65 / RIN - 1.65 / RS
    offset = 2e-3 - second_stage / (GM1 * R1 * GM2)
    assert found["vos_mv"] == pytest.approx(1e3 * offset, abs=0.01)
    assert found["iq_ua"] == pytest.approx(1e6 * (1.65 - offset) / RS, abs=0.01)


def test_psrr_gives_the_closed_form_rejection(tmp_path):
    output, found = simulate(tmp_path, PSRR, TWO_POLE)
    assert not spice.errors(output)
    admittance = output_admittance(100e3)
    assert found["vdd_100k_db"] == pytest.approx(20 * math.log10(abs(admittance * RS)), abs=0.02)
    assert found["vss_100k_db"] == pytest.approx(20 * math.log10(abs(admittance / (1 / R2 + 1 / RIN))), abs=0.02)


# NO FIGURE
def test_loop_level_left_out_prints_no_least(tmp_path):
    deck = changed(LOOP, "Xlow inp_low fb_low out_low vdd 0 laven_opamp\n", "")
    output, found = simulate(tmp_path, deck, TWO_POLE)
    assert "ugb_low_mhz" not in found and "pm_low_deg" not in found
    assert {"dc_gain_db", "ugb_mid_mhz", "pm_mid_deg", "ugb_high_mhz", "pm_high_deg"} <= set(found)
    assert not set(ROW_FIGURES) & set(found)
    assert "only 2 of 3 levels measured" in output


def test_loop_mid_level_left_out_prints_no_gain(tmp_path):
    deck = changed(LOOP, "Xmid inp_mid fb_mid out_mid vdd 0 laven_opamp\n", "")
    output, found = simulate(tmp_path, deck, TWO_POLE)
    assert not {"dc_gain_db", "ugb_mid_mhz", "pm_mid_deg", *ROW_FIGURES} & set(found)
    assert {"ugb_low_mhz", "ugb_high_mhz"} <= set(found)


@pytest.mark.parametrize("old, new", [
    ("G2 vss out n1 vss 10m", "B2 vss out I = 10m * v(n1, vss) * (v(inp, vss) > 0.5)"),
    ("G1 vss n1 inp inn 1m", "B1 vss n1 I = 1m * (v(inp, inn) + 0.2 * (v(inp, vss) < 0.5))"),
], ids=["second_stage_gives_out", "output_stops_short"])
def test_loop_level_that_the_output_cannot_reach_prints_no_least(tmp_path, old, new):
    # Below an input of 0.5 V the second stage stops driving, or the output settles 0.2 V above the input.
    output, found = simulate(tmp_path, LOOP, changed(TWO_POLE, old, new))
    assert "ugb_low_mhz" not in found and "pm_low_deg" not in found
    assert {"dc_gain_db", "ugb_mid_mhz", "ugb_high_mhz"} <= set(found)
    assert not set(ROW_FIGURES) & set(found)


def test_loop_with_the_inputs_swapped_prints_no_figure(tmp_path):
    # The linear follower still sits at its level, and 180 degrees plus the phase would read 242.
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "G1 vss n1 inn inp 1m")
    output, found = simulate(tmp_path, LOOP, cells)
    assert not found
    assert "only 0 of 3 levels measured" in output


@pytest.mark.parametrize("deck", [DC, LOOP, PSRR], ids=["dc", "loop", "psrr"])
def test_operating_point_that_fails_prints_no_figure(tmp_path, deck):
    cells = changed(TWO_POLE, "RS vdd out 20k", "RS vdd out 20k\nBX vss nx I = 1m * ln(v(inp, vss) - 0.5)\nRX nx vss 1k")
    output, found = simulate(tmp_path, deck, cells)
    assert spice.errors(output)
    assert not found


def test_dc_instance_left_out_prints_no_figure(tmp_path):
    deck = changed(DC, "Xdut inp out out vdd 0 laven_opamp\n", "")
    output, found = simulate(tmp_path, deck, TWO_POLE)
    assert not found
    assert "does not follow its input" in output


def test_dc_dead_amplifier_prints_no_figure(tmp_path):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "G1 vss n1 inp inn 0")
    output, found = simulate(tmp_path, DC, cells)
    assert not found


def test_psrr_instance_left_out_prints_only_the_other_figure(tmp_path):
    deck = changed(PSRR, "Xvdd inp out_vdd out_vdd vdd_ripple 0 laven_opamp\n", "")
    output, found = simulate(tmp_path, deck, TWO_POLE)
    assert "vdd_100k_db" not in found
    assert "vss_100k_db" in found


def test_psrr_dead_amplifier_prints_no_figure(tmp_path):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "G1 vss n1 inp inn 0")
    output, found = simulate(tmp_path, PSRR, cells)
    assert not found
