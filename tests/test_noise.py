import math

import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from laven import build, mos, noise

MU0 = 0.0467  # m2/Vs
VSAT = 8.0e4  # m/s
TEMP_K = 300.15


def channel_gamma(dv, l, mu0, vsat, b):
    """gamma of the same channel by quadrature: I solved from the channel length, then (1 / I L^2) int Te g^2 dV over gdo.

    g0 = W Cox mu0 drops out, so it is set to one siemens per volt.
    """
    ec = vsat / mu0
    length = l * 1e-6
    top = b * dv

    def field(v, current):
        return current / ((dv - v) - current / ec)

    def spent(current):
        return quad(lambda v: 1.0 / field(v, current), 0, top)[0] - length

    ceiling = (dv - top) * ec
    current = brentq(spent, ceiling * 1e-9, ceiling * (1 - 1e-12), xtol=1e-30, rtol=1e-13)

    def integrand(v):
        ratio = field(v, current) / ec
        conductance = (dv - v) / (1 + ratio)
        return (1 + ratio) ** 2 * conductance**2

    noise_over_4kt = quad(integrand, 0, top, epsabs=0, epsrel=1e-11)[0] / (current * length**2)
    return noise_over_4kt / (dv / length)


# EXCESS NOISE FACTOR
def test_long_channel_limit_is_two_thirds():
    assert noise.gamma(1e-6, 10.0, MU0, VSAT, b=1) == pytest.approx(2 / 3, rel=1e-5)
    assert noise.gamma(1e-6, 10.0, MU0, VSAT) == pytest.approx(2 / 3, rel=1e-5)


def test_triode_end_is_one():
    assert noise.gamma_of(0.0, 1e-9) == pytest.approx(1.0, rel=1e-8)


@pytest.mark.parametrize("dv, l, fraction", [(0.1, 0.45, 1.0), (0.5, 0.45, 1.0), (0.3, 1.0, 0.6), (0.2, 0.6, 0.3)])
def test_closed_form_equals_the_channel_integral(dv, l, fraction):
    y = noise.field_ratio(dv, l, MU0, VSAT)
    b = noise.saturation_ratio(y) * fraction * (1 - 1e-9)
    # 1e-6 relative: a missing factor (1 + b y), a wrong b or a factor of 2 is far outside it
    assert noise.gamma(dv, l, MU0, VSAT, b=b) == pytest.approx(channel_gamma(dv, l, MU0, VSAT, b), rel=1e-6)


def test_saturation_ratio_is_where_the_drain_field_diverges():
    y = 0.7
    b = noise.saturation_ratio(y)
    assert 1 - b - b * b * y / 2 == pytest.approx(0, abs=1e-12)
    assert noise.saturation_ratio(0) == 1


def test_gamma_rises_with_overdrive_and_falls_with_length():
    overdrives = [0.05, 0.1, 0.2, 0.3, 0.5, 0.8]
    for b in (None, 1.0):
        by_overdrive = [noise.gamma(dv, 0.45, MU0, VSAT, b=b) for dv in overdrives]
        assert by_overdrive == sorted(by_overdrive) and len(set(by_overdrive)) == len(overdrives)
    by_length = [noise.gamma(0.3, l, MU0, VSAT) for l in (0.4, 0.6, 1.0, 3.0, 10.0)]
    assert by_length == sorted(by_length, reverse=True)


def test_gamma_by_hand():
    # y = 0.2 * 0.05 / (1e5 * 1e-6) = 0.1, b = 1: (1 + 0.1) * (1 - 1 + 1/3) / (1/2) = 0.73333
    assert noise.gamma(0.2, 1.0, 0.05, 1e5, b=1) == pytest.approx(0.733333, rel=1e-5)


@pytest.mark.parametrize("arguments, name", [
    ((0, 0.45, MU0, VSAT), "dV"),
    ((-0.1, 0.45, MU0, VSAT), "dV"),
    ((0.2, 0, MU0, VSAT), "L"),
    ((0.2, -1, MU0, VSAT), "L"),
    ((0.2, 0.45, 0, VSAT), "mu0"),
    ((0.2, 0.45, MU0, math.nan), "vsat"),
    ((0.2, 0.45, MU0, "fast"), "vsat"),
])
def test_bad_model_input_names_itself(arguments, name):
    with pytest.raises(noise.NoiseError, match=rf"^{name} ="):
        noise.gamma(*arguments)


def test_b_above_one_fails():
    with pytest.raises(noise.NoiseError, match="b = 1.01"):
        noise.gamma(0.2, 0.45, MU0, VSAT, b=1.01)


def test_gamma_from_noise_by_hand():
    # 4 k T gdo = 4 * 1.380649e-23 * 300.15 * 5e-4 = 8.28801e-24; (3e-12)^2 / 8.28801e-24 = 1.085901
    assert noise.gamma_from_noise(3e-12, 5e-4, 27.0) == pytest.approx(1.085901, rel=1e-5)
    assert noise.gamma_from_noise(math.sqrt(4 * noise.BOLTZMANN * TEMP_K / 1e4), 1e-4, 27.0) == pytest.approx(1.0)


@pytest.mark.parametrize("arguments, name", [((0, 1e-4, 27), "drain noise"), ((1e-12, -1, 27), "gdo"),
                                             ((1e-12, 1e-4, -300), "temperature")])
def test_bad_noise_input_fails(arguments, name):
    with pytest.raises(noise.NoiseError, match=name):
        noise.gamma_from_noise(*arguments)


# KIT CARD
def test_card_holds_the_model_numbers():
    card = noise.kit_card("nmos")
    assert card["uo"] > 0 and card["rshg"] > 0 and card["rgo"] > 0
    mu0, vsat = noise.velocity_saturation("nmos", 0.45, 1.5)
    assert mu0 == card["uo"]
    assert mu0 / (vsat * 0.45e-6) == pytest.approx(1.5)


def test_unknown_card_fails():
    with pytest.raises(noise.NoiseError, match="nokit"):
        noise.kit_card("nokit")


# GATE RESISTANCE
def test_two_ends_quarter_the_distributed_part():
    one = noise.gate_resistance(2.0, 0.5, 2, "one")
    two = noise.gate_resistance(2.0, 0.5, 2, "two")
    assert one.distributed == pytest.approx(4 * two.distributed, rel=1e-12)
    assert one.contact == pytest.approx(2 * two.contact, rel=1e-12)


def test_fingers_divide():
    one = noise.gate_resistance(2.0, 0.5, 1, "two", strap_squares=3)
    five = noise.gate_resistance(2.0, 0.5, 5, "two", strap_squares=3)
    assert one.distributed == pytest.approx(5 * five.distributed, rel=1e-12)
    assert one.contact == pytest.approx(5 * five.contact, rel=1e-12)
    assert one.strap == five.strap


def test_gate_resistance_by_hand():
    # 7 ohm/sq * 2 um / (3 * 0.5 um * 2) = 4.6667 ohm; one contact a finger end (L = 0.5 um): 15 / 2 = 7.5 ohm;
    # 6 squares of Metal1 at 0.11 ohm/sq = 0.66 ohm
    parts = noise.gate_resistance(2.0, 0.5, 2, "one", strap_squares=6)
    assert noise.contacts_per_end(0.5) == 1
    assert parts.distributed == pytest.approx(4.666667, rel=1e-6)
    assert parts.contact == pytest.approx(7.5)
    assert parts.strap == pytest.approx(0.66)
    assert parts.total == pytest.approx(12.826667, rel=1e-6)


def test_drawn_device_strap_counts_its_squares():
    _, record = mos.draw(build.new_layout(), "dut", "nmos", 16.0, 0.45, 16, contacts="two", tie=False)
    box = record.pins["G"][1]
    assert noise.strap_squares(record) == pytest.approx(box.width() / box.height() / 6)
    assert noise.gate_resistance_of(record).strap > 0


def test_psp_gate_resistance_by_hand():
    card = noise.kit_card("nmos")
    expected = card["rshg"] * (10 / 6 + 0.1) / (2 * 0.45) + card["rint"] / (10e-6 * 0.45e-6) + card["rgo"]
    assert noise.model_gate_resistance("nmos", 10, 0.45, 1) == pytest.approx(expected)


@pytest.mark.parametrize("arguments, message", [
    ((1.0, 0.5, 0, "one"), "nf = 0"),
    ((1.0, 0.5, 1.5, "one"), "nf = 1.5"),
    ((1.0, 0.5, 1, "three"), "contacts 'three'"),
    ((0.0, 0.5, 1, "one"), "finger width"),
    ((1.0, -0.5, 1, "one"), "L ="),
])
def test_bad_gate_input_fails(arguments, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.gate_resistance(*arguments)


# FINGER CHOICE
def test_share_by_hand():
    # 100 ohm * (1 mS)^2 / (0.8 * 1 mS) = 0.125
    assert noise.gate_noise_share(100, 1e-3, 1e-3, 0.8) == pytest.approx(0.125)


def test_finger_choice_is_the_smallest_that_passes():
    layout = build.new_layout()
    shares = {}
    for nf in (4, 5, 8, 10, 16, 20, 40):
        _, record = mos.draw(layout, f"dut{nf}", "nmos", 40.0, 0.6, nf, contacts="two", tie=False)
        shares[nf] = noise.gate_noise_share(noise.gate_resistance_of(record).total, 4e-3, 4e-3, 0.8)
    limit = sorted(shares.values())[3]
    expected = min(nf for nf, share in shares.items() if share < limit)
    picked, share = noise.choose_fingers("nmos", 40.0, 0.6, 4e-3, 4e-3, 0.8, share=limit, candidates=list(shares))
    assert (picked, share) == (expected, shares[expected])


def test_finger_choice_ignores_candidate_order():
    candidates = [3, 8, 4, 16, 5, 2]
    forward = noise.choose_fingers("nmos", 40.0, 0.6, 4e-3, 4e-3, 0.8, share=0.05, candidates=candidates)
    backward = noise.choose_fingers("nmos", 40.0, 0.6, 4e-3, 4e-3, 0.8, share=0.05, candidates=candidates[::-1])
    assert forward == backward


def test_finger_choice_skips_widths_outside_the_model_range():
    picked, _ = noise.choose_fingers("nmos", 40.0, 0.6, 1e-5, 1e-5, 0.8, candidates=[1, 2, 3, 4])
    assert picked == 4  # 40, 20 and 13.33 um fingers are out of range or off the grid


@pytest.mark.parametrize("arguments, message", [
    (("nokit", 4.0, 0.6, 1e-3, 1e-3, 0.8), "device 'nokit'"),
    (("nmos", 4.0, 0.6, 1e-3, 1e-3, 0.8, "three"), "contacts 'three'"),
    (("nmos", 4.0, 0.6, 1e-3, 1e-3, 0.8, "two", 0.1, [100, 200]), "no finger count"),
])
def test_finger_choice_bad_input_fails(arguments, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.choose_fingers(*arguments)


def test_rise_at_the_papers_length():
    # L = 0.18 um with mu0 = 0.04 m2/Vs and vsat = 1e5 m/s (Ec L = 0.45 V), from 0.1 to 0.5 V of overdrive
    rise = noise.gamma(0.5, 0.18, 0.04, 1e5) / noise.gamma(0.1, 0.18, 0.04, 1e5)
    assert rise == pytest.approx(1.576, abs=0.001)
