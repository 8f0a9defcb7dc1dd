"""Swing and start-up benches on amplifiers with a known gap or settling time, and on the stand-in."""

import math
import tomllib
from pathlib import Path

import pytest

from laven import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "opamp"
SWING = (ROOT / "benches" / "swing.sp").read_text()
STARTUP = (ROOT / "benches" / "startup.sp").read_text()
STAND_IN = (CASES / "stand_in.spice").read_text()
SATURATING = (CASES / "saturating.spice").read_text()
LATE_FOLLOWER = (CASES / "late_follower.spice").read_text()
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "laven_opamp.limits.toml").read_text())["spec"]}

VDD = 3.3
MID = VDD / 2
SIX_DB = 10 ** (-6 / 20)
ROOT_OF_FLOOR = math.sqrt(1 - SIX_DB)  # |V - VDD/2| / H where the tanh curve's gain is 6 dB down
GAP_TOLERANCE = 0.001  # V, the sweep's 1 mV output step

RAMP_US, STOP_US = 100, 250
BAND = 0.01
TIME_TOLERANCE = 0.05  # us, within the 0.1 us maximum step


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def simulate(folder, deck, cells):
    """Run a bench on the given cells, with the resistor and capacitor models that signoff adds itself."""
    output = spice.run_bench(deck, folder, cells, vdd=VDD)
    return output, spice.figures(output)


# STAND-IN
def test_stand_in_swing(tmp_path):
    output, found = simulate(tmp_path, SWING, STAND_IN)
    assert not spice.errors(output)
    assert found["low_gap_v"] == pytest.approx(0.153, abs=0.01)
    assert found["high_gap_v"] == pytest.approx(0.126, abs=0.01)


def test_stand_in_startup(tmp_path):
    output, found = simulate(tmp_path, STARTUP, STAND_IN)
    assert not spice.errors(output)
    assert found["settle_us"] == 0


# SWING
def saturating(high=2.2, low=2.2, gain=1e5):
    return changed(SATURATING, ".param gain=1e5 high=2.2 low=2.2", f".param gain={gain:g} high={high:.6f} low={low:.6f}")


def swing_for_gaps(high_gap, low_gap):
    """The tanh amplifier whose gain falls 6 dB at the given distances from VDD and VSS."""
    return saturating(high=(MID - high_gap) / ROOT_OF_FLOOR, low=(MID - low_gap) / ROOT_OF_FLOOR)


def test_gaps_of_a_known_transfer_curve(tmp_path):
    output, found = simulate(tmp_path, SWING, swing_for_gaps(high_gap=0.08, low_gap=0.15))
    assert not spice.errors(output)
    assert found["gain_mid"] == pytest.approx(1e5, rel=1e-3)
    assert found["high_gap_v"] == pytest.approx(0.08, abs=GAP_TOLERANCE)
    assert found["low_gap_v"] == pytest.approx(0.15, abs=GAP_TOLERANCE)


@pytest.mark.parametrize("gap", [0.195, 0.205])
@pytest.mark.parametrize("rail", ["high", "low"])
def test_gap_on_either_side_of_the_limit(tmp_path, rail, gap):
    gaps = {"high_gap": 0.1, "low_gap": 0.1, f"{rail}_gap": gap}
    output, found = simulate(tmp_path, SWING, swing_for_gaps(**gaps))
    limit = LIMITS[f"swing_{rail}"]["max"]
    assert LIMITS[f"swing_{rail}"]["figure"] == f"swing.{rail}_gap_v"
    assert found[f"{rail}_gap_v"] == pytest.approx(gap, abs=GAP_TOLERANCE)
    assert (found[f"{rail}_gap_v"] <= limit) == (gap < limit)


def test_first_drop_going_outward_counts(tmp_path):
    # A narrow dip of the gain near 2.2 V on the way up lies nearer mid-supply than the fall at the rail.
    dip = 5.5e-6  # u = v(inp) - v(inn) at the dip's centre
    width = 0.3e-6
    depth = 0.8
    cells = changed(saturating(high=1.9), "B1 out vss V = v(vdd, vss) / 2 + (",
                    f"B1 out vss V = v(vdd, vss) / 2 - {depth * 1e5 * width:g} * (v(inp, inn) > 0 ? "
                    f"tanh((v(inp, inn) - {dip:g}) / {width:g}) + tanh({dip / width:g}) : 0) + (")

    def level(u):
        return MID + 1.9 * math.tanh(1e5 * u / 1.9) - depth * 1e5 * width * (math.tanh((u - dip) / width)
                                                                             + math.tanh(dip / width))

    def gain(u):
        return 1e5 * (1 - math.tanh(1e5 * u / 1.9) ** 2) - depth * 1e5 * (1 - math.tanh((u - dip) / width) ** 2)

    inner, outer = 0.0, dip
    for _ in range(60):
        middle = (inner + outer) / 2
        inner, outer = (middle, outer) if gain(middle) > SIX_DB * 1e5 else (inner, middle)
    first = level(inner)
    assert gain(dip + 2e-6) > SIX_DB * 1e5 > gain(dip)  # the gain recovers beyond the dip
    output, found = simulate(tmp_path, SWING, cells)
    assert found["high_gap_v"] == pytest.approx(VDD - first, abs=GAP_TOLERANCE)
    assert 0.9 < found["high_gap_v"] < 1.2


@pytest.mark.parametrize("high, low, printed", [
    (None, None, set()),
    (2.2, None, {"high_gap_v"}),
    (None, 2.2, {"low_gap_v"}),
], ids=["neither", "low_never", "high_never"])
def test_gain_that_never_falls_6db_prints_no_gap(tmp_path, high, low, printed):
    # A side without tanh is linear out to the rail and beyond, with its full gain all the way.
    cells = saturating(high=high or 1, low=low or 1)
    if high is None:
        cells = changed(cells, "? {high} * tanh({gain} * v(inp, inn) / {high})", "? {gain} * v(inp, inn)")
    if low is None:
        cells = changed(cells, ": {low} * tanh({gain} * v(inp, inn) / {low})", ": {gain} * v(inp, inn)")
    output, found = simulate(tmp_path, SWING, cells)
    assert {"high_gap_v", "low_gap_v"} & set(found) == printed
    assert "never falls 6 dB" in output


def test_swing_instance_left_out_prints_no_gap(tmp_path):
    deck = changed(SWING, "Xdut mid inn out vdd 0 laven_opamp\n", "")
    output, found = simulate(tmp_path, deck, SATURATING)
    assert not {"high_gap_v", "low_gap_v"} & set(found)
    assert "not within 10 % of -1" in output


def test_swing_dead_amplifier_prints_no_gap(tmp_path):
    output, found = simulate(tmp_path, SWING, saturating(gain=0))
    assert not {"high_gap_v", "low_gap_v"} & set(found)


def test_swing_operating_point_that_fails_prints_no_gap(tmp_path):
    cells = SATURATING.replace(".ends", "BX vss nx I = 1m * ln(v(inp, vss) - 2)\nRX nx vss 1k\n.ends")
    output, found = simulate(tmp_path, SWING, cells)
    assert spice.errors(output)
    assert not found


# START-UP
def late(start_us=RAMP_US, tau_us=5):
    return changed(LATE_FOLLOWER, ".param start=100u tau=5u", f".param start={start_us:g}u tau={tau_us:g}u")


def test_load_alone_prints_the_whole_time_after_the_ramp(tmp_path):
    cells = ".subckt laven_opamp inp inn out vdd vss\n.ends laven_opamp\n"
    output, found = simulate(tmp_path, STARTUP, cells)
    assert not spice.errors(output)
    assert found["settle_us"] == pytest.approx(STOP_US - RAMP_US)
    assert found["settle_us"] > LIMITS["startup"]["max"]


def test_output_that_passes_the_band_during_the_ramp_and_leaves_it_fails(tmp_path):
    # Half the rising supply passes 1.0 V at 61 us and ends at 1.65 V.
    cells = ".subckt laven_opamp inp inn out vdd vss\nB1 out vss V = v(vdd, vss) / 2\n.ends laven_opamp\n"
    output, found = simulate(tmp_path, STARTUP, cells)
    assert found["settle_us"] == pytest.approx(STOP_US - RAMP_US)


def test_follower_that_settles_during_the_ramp_prints_zero(tmp_path):
    output, found = simulate(tmp_path, STARTUP, late(start_us=40))
    assert not spice.errors(output)
    assert found["entered"] * 1e6 == pytest.approx(40 + 5 * math.log(65), abs=TIME_TOLERANCE)
    assert found["settle_us"] == 0


@pytest.mark.parametrize("tau_us", [5, 12.5])
def test_follower_that_settles_after_the_ramp_prints_that_time(tmp_path, tau_us):
    output, found = simulate(tmp_path, STARTUP, late(tau_us=tau_us))
    expected = tau_us * math.log(0.65 / BAND)
    assert found["settle_us"] == pytest.approx(expected, abs=TIME_TOLERANCE)
    assert (found["settle_us"] <= LIMITS["startup"]["max"]) == (expected < LIMITS["startup"]["max"])


def test_last_entry_into_the_band_counts(tmp_path):
    # A ringing approach leaves and re-enters the band; the last entry is found on a fine grid.
    tau, period = 8e-6, 6e-6
    cells = changed(LATE_FOLLOWER, "0.65 * exp(-(time - {start}) / {tau})",
                    f"0.65 * exp(-(time - {{start}}) / {tau:g}) * cos(2 * pi * (time - {{start}}) / {period:g})")
    times = [index * 1e-9 for index in range(150_001)]
    outside = [abs(0.65 * math.exp(-t / tau) * math.cos(2 * math.pi * t / period)) > BAND for t in times]
    last = max(index for index in range(1, len(times)) if outside[index - 1] and not outside[index])
    assert sum(1 for index in range(1, len(times)) if outside[index - 1] and not outside[index]) > 1
    output, found = simulate(tmp_path, STARTUP, cells)
    assert found["settle_us"] == pytest.approx(times[last] * 1e6, abs=TIME_TOLERANCE)


def test_transient_that_stops_early_prints_no_figure(tmp_path):
    # From 150 us the logarithm has no real value, and ngspice gives up on the transient.
    cells = changed(LATE_FOLLOWER, "B1 out vss V =", "BX vss nx I = 1m * ln(150u - time)\nRX nx vss 1k\nB1 out vss V =")
    output, found = simulate(tmp_path, STARTUP, cells)
    assert "settle_us" not in found
    assert "stopped before the end of the run" in output


def test_startup_instance_left_out_prints_the_whole_time(tmp_path):
    deck = changed(STARTUP, "Xdut inp out out vdd 0 laven_opamp\n", "")
    output, found = simulate(tmp_path, deck, LATE_FOLLOWER)
    assert found["settle_us"] == pytest.approx(STOP_US - RAMP_US)


def test_ramp_ends_at_the_supply_of_the_corner():
    assert "pwl(0 0 100u {vdd})" in STARTUP
    assert "VMID mid 0 {vdd/2}" in STARTUP and "VIN inp 0 1.0" in STARTUP
