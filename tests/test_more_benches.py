import cmath
import math
from pathlib import Path

import pytest

from laven import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "opamp"
NAMES = ("noise", "cmrr", "gm", "gm_full", "slew", "ripple", "ripple_full")
BENCHES = {name: (ROOT / "benches" / f"{name}.sp").read_text() for name in NAMES}
INSTANCES = {
    "noise": "Xdut inp out out vdd 0 laven_opamp\n",
    "cmrr": "Xdut inp inn out vdd 0 laven_opamp\n",
    "gm": "Xdut inp fb out vdd 0 laven_opamp\n",
    "gm_full": "Xdut inp fb out vdd 0 laven_opamp\n",
    "slew": "Xdut inp out out vdd 0 laven_opamp\n",
    "ripple": "Xdut inp out out vdd shared laven_opamp\n",
    "ripple_full": "Xdut inp out out vdd shared laven_opamp\n",
}
GM_FIGURES = {"least_mhz", "least_at_v", "most_mhz", "most_at_v", "variation_pct"}
FIGURES = {
    "noise": {"vn_100k_nv"},
    "cmrr": {"dc_db"},
    "gm": GM_FIGURES,
    "gm_full": GM_FIGURES,
    "slew": {"rise_vus", "fall_vus", "rate_vus"},
    "ripple": {"out_pp_mv"},
    "ripple_full": {"out_pp_mv"},
}
STAND_IN = (CASES / "stand_in.spice").read_text()
TWO_POLE = (CASES / "two_pole.spice").read_text()
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# The elements of two_pole.spice and the bench's load
R1, C1, GM2 = 7e6, 300e-12, 10e-3
R2, RIN, RS = 10e3, 2e3, 20e3
RLOAD, CLOAD = 10e3, 10e-12
CONDUCTANCE = 1 / R2 + 1 / RIN + 1 / RS + 1 / RLOAD


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def case(name):
    return (CASES / f"{name}.spice").read_text()


def simulate(folder, deck, cells=STAND_IN, **corner):
    """Run a bench on the given cells, with the resistor and capacitor models that signoff adds itself."""
    output = spice.run_bench(deck, folder, cells, **corner)
    return output, spice.figures(output)


def crossover_hz(gm1):
    """Where the loop gain of two_pole.spice with the first stage's gm1 falls through 1, from its quadratic in f^2."""
    gain = gm1 * R1 * GM2 / CONDUCTANCE
    first = 1 / (2 * math.pi * R1 * C1)
    second = CONDUCTANCE / (2 * math.pi * CLOAD)
    square, linear, constant = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    return math.sqrt((-linear + math.sqrt(linear**2 - 4 * square * constant)) / (2 * square))


def ramp_seconds(current, start, stop, capacitance=2e-12, resistance=1e9):
    """Time for a capacitor fed with a constant current and discharged by a resistor to go from start to stop."""
    final = current * resistance
    return resistance * capacitance * math.log((final - start) / (final - stop))


# STAND-IN
def test_stand_in_noise(tmp_path):
    output, found = simulate(tmp_path, BENCHES["noise"])
    assert not spice.errors(output)
    assert 20 < found["vn_100k_nv"] < 32


def test_stand_in_cmrr(tmp_path):
    output, found = simulate(tmp_path, BENCHES["cmrr"])
    assert not spice.errors(output)
    assert 80 < found["dc_db"] < 110


@pytest.mark.parametrize("bench", ["gm", "gm_full"])
def test_stand_in_gm(tmp_path, bench):
    output, found = simulate(tmp_path, BENCHES[bench])
    assert not spice.errors(output)
    assert 5 < found["least_mhz"] < found["most_mhz"] < 10
    assert 20 < found["variation_pct"] < 40
    expected = 100 * (found["most_mhz"] - found["least_mhz"]) / found["least_mhz"]
    assert found["variation_pct"] == pytest.approx(expected, rel=1e-4)


def test_stand_in_slew(tmp_path):
    output, found = simulate(tmp_path, BENCHES["slew"])
    assert not spice.errors(output)
    assert 3.5 < found["rise_vus"] < 5 and 3.5 < found["fall_vus"] < 5
    assert found["rate_vus"] == min(found["rise_vus"], found["fall_vus"])


@pytest.mark.parametrize("bench", ["ripple", "ripple_full"])
def test_stand_in_ripple(tmp_path, bench):
    output, found = simulate(tmp_path, BENCHES[bench])
    assert not spice.errors(output)
    assert 0.5 < found["out_pp_mv"] < 2


# HAND CASES
@pytest.mark.parametrize("temp", [27, 125])
def test_noise_is_the_thermal_noise_of_the_series_resistor(tmp_path, temp):
    output, found = simulate(tmp_path, BENCHES["noise"], case("noise_follower"), temp=temp)
    assert not spice.errors(output)
    density = math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * 20e3)
    assert found["vn_100k_nv"] == pytest.approx(1e9 * density, rel=1e-3)


def test_cmrr_from_a_known_mismatch(tmp_path):
    # vp = vcm and vn = out + vcm, so out = R (gp - gn) vcm / (1 + R gn).
    output, found = simulate(tmp_path, BENCHES["cmrr"], case("common_mode"))
    assert not spice.errors(output)
    plus, minus, resistance = 1.0005e-3, 0.9995e-3, 10e6
    assert found["dc_db"] == pytest.approx(20 * math.log10((1 + resistance * minus) / (resistance * (plus - minus))), abs=0.01)


@pytest.mark.parametrize("gm, least, most", [
    ("(1m + 0.25m * (v(inp, vss) > 1.05))", (1e-3, 0.0), (1.25e-3, 1.1)),
    ("(1.25m - 0.25m * (v(inp, vss) > 1.05))", (1e-3, 1.1), (1.25e-3, 0.0)),
    ("(1m + 0.25m * (v(inp, vss) > 1.45) * (v(inp, vss) < 1.85))", (1e-3, 0.0), (1.25e-3, 1.5)),
], ids=["rising", "falling", "bump"])
def test_gm_step_gives_the_closed_form_crossovers(tmp_path, gm, least, most):
    # The first stage's gm follows the common mode; the loop is perturbed at inn alone, so its gain is -gm exactly.
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", f"B1 vss n1 I = v(inp, inn) * {gm}")
    output, found = simulate(tmp_path, BENCHES["gm_full"], cells)
    assert not spice.errors(output)
    low, high = crossover_hz(least[0]), crossover_hz(most[0])
    assert found["least_mhz"] == pytest.approx(low / 1e6, rel=0.005)
    assert found["most_mhz"] == pytest.approx(high / 1e6, rel=0.005)
    assert found["least_at_v"] == pytest.approx(least[1], abs=1e-6)
    assert found["most_at_v"] == pytest.approx(most[1], abs=1e-6)
    assert found["variation_pct"] == pytest.approx(100 * (high - low) / low, abs=0.2)


# The short form sees the rails and the band from VDD - 1.9 V to VDD - 0.9 V, so a step is found at the
# band's first point and a bump just outside the band is not found at all.
@pytest.mark.parametrize("gm, least, most, vdd", [
    ("(1m + 0.25m * (v(inp, vss) > 1.05))", (1e-3, 0.0), (1.25e-3, 1.4), 3.3),
    ("(1.25m - 0.25m * (v(inp, vss) > 1.05))", (1e-3, 1.4), (1.25e-3, 0.0), 3.3),
    ("(1m + 0.25m * (v(inp, vss) > 1.45) * (v(inp, vss) < 1.85))", (1e-3, 0.0), (1.25e-3, 1.5), 3.3),
    ("(1m + 0.25m * (v(inp, vss) > 3.25))", (1e-3, 0.0), (1.25e-3, 3.3), 3.3),
    ("(1m + 0.25m * (v(inp, vss) > 1.35) * (v(inp, vss) < 1.45))", (1e-3, 0.0), (1.25e-3, 1.4), 3.3),
    ("(1m + 0.25m * (v(inp, vss) > 2.35) * (v(inp, vss) < 2.45))", (1e-3, 0.0), (1.25e-3, 2.4), 3.3),
    ("(1m + 0.25m * (v(inp, vss) > 1.05) * (v(inp, vss) < 1.15))", (1e-3, 0.0), (1.25e-3, 1.1), 3.0),
], ids=["rising", "falling", "bump", "top_rail", "band_first", "band_last", "band_at_3v0"])
def test_gm_short_form_gives_the_closed_form_crossovers(tmp_path, gm, least, most, vdd):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", f"B1 vss n1 I = v(inp, inn) * {gm}")
    output, found = simulate(tmp_path, BENCHES["gm"], cells, vdd=vdd)
    assert not spice.errors(output)
    low, high = crossover_hz(least[0]), crossover_hz(most[0])
    assert found["least_mhz"] == pytest.approx(low / 1e6, rel=0.005)
    assert found["most_mhz"] == pytest.approx(high / 1e6, rel=0.005)
    assert found["least_at_v"] == pytest.approx(least[1], abs=1e-6)
    assert found["most_at_v"] == pytest.approx(most[1], abs=1e-6)
    assert found["variation_pct"] == pytest.approx(100 * (high - low) / low, abs=0.2)


@pytest.mark.parametrize("low, high", [(1.25, 1.35), (2.45, 2.55)], ids=["below_band", "above_band"])
def test_gm_short_form_misses_a_bump_outside_its_band(tmp_path, low, high):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m",
                    f"B1 vss n1 I = v(inp, inn) * (1m + 0.25m * (v(inp, vss) > {low}) * (v(inp, vss) < {high}))")
    output, short = simulate(tmp_path / "short", BENCHES["gm"], cells)
    output, full = simulate(tmp_path / "full", BENCHES["gm_full"], cells)
    assert short["variation_pct"] == pytest.approx(0, abs=0.01)
    assert full["variation_pct"] > 10
    assert full["most_at_v"] == pytest.approx((low + high) / 2, abs=1e-6)


@pytest.mark.parametrize("charging, discharging", [(10e-6, 5e-6), (5e-6, 10e-6)], ids=["slower_fall", "slower_rise"])
def test_slew_limited_amplifier_gives_its_current_over_its_capacitor(tmp_path, charging, discharging):
    cells = changed(case("slew_limited"), "max(min(1m * v(inp, inn), 10u), -5u)",
                    f"max(min(1m * v(inp, inn), {charging}), {-discharging})")
    output, found = simulate(tmp_path, BENCHES["slew"], cells)
    assert not spice.errors(output)
    rise = 1.2 / ramp_seconds(charging, 1.05, 2.25) / 1e6
    fall = 1.2 / ramp_seconds(-discharging, 2.25, 1.05) / 1e6
    assert found["rise_vus"] == pytest.approx(rise, rel=1e-3)
    assert found["fall_vus"] == pytest.approx(fall, rel=1e-3)
    assert found["rate_vus"] == min(found["rise_vus"], found["fall_vus"])
    assert found["rate_vus"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("bench", ["ripple", "ripple_full"])
def test_ripple_is_a_tenth_of_the_shared_ground(tmp_path, bench):
    # The shared ground reaches 0.5 ohm x 5 mA + 1 nH x 5 mA / 0.2 ns on the rising edge, -25 mV on the falling one.
    output, found = simulate(tmp_path, BENCHES[bench], case("ground_ripple"))
    assert not spice.errors(output)
    highest, lowest = 0.5 * 5e-3 + 1e-9 * 5e-3 / 0.2e-9, -1e-9 * 5e-3 / 0.2e-9
    assert found["out_pp_mv"] == pytest.approx(0.1 * 1e3 * (highest - lowest), rel=1e-3)


# NO FIGURE
@pytest.mark.parametrize("bench", list(BENCHES))
def test_instance_left_out_prints_no_figure(tmp_path, bench):
    deck = changed(BENCHES[bench], INSTANCES[bench], "")
    output, found = simulate(tmp_path, deck, TWO_POLE)
    assert not FIGURES[bench] & set(found)


@pytest.mark.parametrize("bench", list(BENCHES))
def test_dead_amplifier_prints_no_figure(tmp_path, bench):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "G1 vss n1 inp inn 0")
    output, found = simulate(tmp_path, BENCHES[bench], cells)
    assert not FIGURES[bench] & set(found)


def test_noise_of_a_follower_with_half_gain_prints_no_figure(tmp_path):
    cells = changed(case("noise_follower"), "E1 out vss noisy inn 1meg", "E1 out vss noisy inn 1")
    output, found = simulate(tmp_path, BENCHES["noise"], cells)
    assert "vn_100k_nv" not in found
    assert "does not follow its input" in output


@pytest.mark.parametrize("bench, last_missed, measured", [
    ("gm_full", "0.2", "31 common modes measured, not every one"),
    ("gm", "0", "12 of 13 common modes measured"),
])
def test_gm_input_stage_that_stops_short_of_vss_prints_no_figure(tmp_path, bench, last_missed, measured):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "B1 vss n1 I = v(inp, inn) * 1m * (v(inp, vss) > 0.25)")
    output, found = simulate(tmp_path, BENCHES[bench], cells)
    assert not GM_FIGURES & set(found)
    assert f"with its inputs at {last_missed} V" in output and "with its inputs at 0.3 V" not in output
    assert measured in output


@pytest.mark.parametrize("bench, measured", [
    ("gm_full", "31 common modes measured, not every one"),
    ("gm", "12 of 13 common modes measured"),
])
def test_gm_follower_off_its_level_prints_no_figure(tmp_path, bench, measured):
    # Below 0.25 V the first stage carries a 0.2 V offset, so out settles 0.2 V above VDD/2 with its loop intact.
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "B1 vss n1 I = 1m * (v(inp, inn) + 0.2 * (v(inp, vss) < 0.25))")
    output, found = simulate(tmp_path, BENCHES[bench], cells)
    assert not GM_FIGURES & set(found)
    assert measured in output


@pytest.mark.parametrize("bench, measured", [
    ("gm_full", "0 common modes measured, not every one"),
    ("gm", "0 of 13 common modes measured"),
])
def test_gm_with_the_inputs_swapped_prints_no_figure(tmp_path, bench, measured):
    cells = changed(TWO_POLE, "G1 vss n1 inp inn 1m", "G1 vss n1 inn inp 1m")
    output, found = simulate(tmp_path, BENCHES[bench], cells)
    assert not GM_FIGURES & set(found)
    assert measured in output


@pytest.mark.parametrize("vdd, printed", [(2.0, True), (1.9, False)])
def test_gm_short_form_needs_room_for_its_band_above_vss(tmp_path, vdd, printed):
    output, found = simulate(tmp_path, BENCHES["gm"], TWO_POLE, vdd=vdd)
    assert ("variation_pct" in found) == printed
    assert ("leaves no room for the band below it" in output) != printed


@pytest.mark.parametrize("bench", ["ripple", "ripple_full"])
@pytest.mark.parametrize("gain, printed", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_ripple_needs_a_gain_within_a_tenth_of_one(tmp_path, bench, gain, printed):
    cells = changed(case("ground_ripple"), "E1 out 0 shifted inn 1meg", f"E1 out 0 shifted 0 {gain}")
    output, found = simulate(tmp_path, BENCHES[bench], cells)
    assert not spice.errors(output)
    assert ("out_pp_mv" in found) == printed


def test_slew_output_that_stops_short_of_the_upper_level_prints_no_figure(tmp_path):
    # Clipped at 2.4 V, the output still crosses both slope levels on each edge.
    cells = changed(case("slew_limited"), "E1 out vss n1 vss 1", "B2 out vss V = min(v(n1, vss), 2.4)")
    output, found = simulate(tmp_path, BENCHES["slew"], cells)
    assert not FIGURES["slew"] & set(found)
    assert "does not follow its input" in output
