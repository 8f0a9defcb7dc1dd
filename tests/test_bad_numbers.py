import copy
import math
import os
import re
import subprocess
import sys

import pytest

from laven import build, mirror, mos, pair, passives

RPPD_WIDTH = r"at least 0\.5 um wide .* at most 1000 um"
RPPD_LENGTH = r"at least 0\.5 um long .* at most 1000 um"
FINGER = r"0\.3 to 10 um"
GATE = r"0\.45 to 100 um"
UNITS = r"1 to 50\b"

# GENERATORS, each with legal arguments and whether it draws into a layout
GENERATORS = {
    "mos.draw": (mos.draw, mos.MosError, True, {"device": "nmos", "w": 1.0, "l": 1.0, "nf": 1}),
    "pair.draw": (pair.draw, pair.PairError, True,
                  {"device": "nmos", "finger_width": 2.0, "length": 1.0, "groups": 2, "rows": 1}),
    "pair.draw_matched": (pair.draw_matched, pair.PairError, True,
                          {"device": "nmos", "finger_width": 2.0, "length": 1.0, "groups": 2, "rows": 1}),
    "mirror.draw": (mirror.draw, mirror.MirrorError, True,
                    {"device": "nmos", "finger_width": 2.0, "length": 1.0, "ratio": 2}),
    "mirror.draw_units": (mirror.draw_units, mirror.MirrorError, True,
                          {"device": "nmos", "finger_width": 2.0, "length": 1.0, "reference": 1, "outputs": {"OUT": 2},
                           "rows": 1, "cascode": {"finger_width": 2.0, "length": 1.0, "units": {"REF": 1, "OUT": 2}}}),
    "passives.draw_rppd": (passives.draw_rppd, passives.PassiveError, True,
                           {"width": 0.5, "length": 7.5, "segments": 4, "dummies": 1}),
    "passives.draw_rppd_single": (passives.draw_rppd_single, passives.PassiveError, True,
                                  {"width": 0.5, "length": 7.5, "segments": 3, "dummies": 1}),
    "passives.plan_rppd_single": (passives.plan_rppd_single, passives.PassiveError, False,
                                  {"resistance": 20e3, "width": 0.5, "segments": 3}),
    "passives.draw_cmim": (passives.draw_cmim, passives.CmimError, True,
                           {"unit": 10.0, "rows": 2, "columns": 4, "dummy_ring": 1}),
    "passives.draw_cmim_single": (passives.draw_cmim_single, passives.CmimError, True,
                                  {"capacitance": 1e-12, "units": 1}),
    "passives.plan_cmim_single": (passives.plan_cmim_single, passives.CmimError, False,
                                  {"capacitance": 1e-12, "units": 1}),
}

# NUMERIC PARAMETERS as (generator, path into the arguments, name in the message, kind, legal range)
PARAMETERS = [
    ("mos.draw", ("w",), "w", "length", FINGER),
    ("mos.draw", ("l",), "l", "length", GATE),
    ("mos.draw", ("nf",), "nf", "count", r"1 to 100\b"),
    *[(generator, (key,), key, kind, legal) for generator in ("pair.draw", "pair.draw_matched")
      for key, kind, legal in (("finger_width", "length", FINGER), ("length", "length", GATE),
                               ("groups", "count", r"1 to 50 groups"), ("rows", "count", r"1 to 2 rows"))],
    ("mirror.draw", ("finger_width",), "finger_width", "length", FINGER),
    ("mirror.draw", ("length",), "length", "length", GATE),
    ("mirror.draw", ("ratio",), "ratio", "count", r"1:1 to 1:8"),
    ("mirror.draw_units", ("finger_width",), "finger_width", "length", FINGER),
    ("mirror.draw_units", ("length",), "length", "length", GATE),
    ("mirror.draw_units", ("reference",), "reference", "count", UNITS),
    ("mirror.draw_units", ("outputs", "OUT"), "outputs['OUT']", "count", UNITS),
    ("mirror.draw_units", ("rows",), "rows", "count", r"1 or 2 rows"),
    ("mirror.draw_units", ("cascode", "finger_width"), "cascode finger_width", "length", FINGER),
    ("mirror.draw_units", ("cascode", "length"), "cascode length", "length", GATE),
    ("mirror.draw_units", ("cascode", "units", "REF"), "cascode units['REF']", "count", UNITS),
    ("passives.draw_rppd", ("width",), "width", "length", RPPD_WIDTH),
    ("passives.draw_rppd", ("length",), "length", "length", RPPD_LENGTH),
    ("passives.draw_rppd", ("segments",), "segments", "count", r"1 to 16 segments"),
    ("passives.draw_rppd", ("dummies",), "dummies", "count from 0", r"0 to 4 dummy"),
    ("passives.draw_rppd_single", ("width",), "width", "length", RPPD_WIDTH),
    ("passives.draw_rppd_single", ("length",), "length", "length", RPPD_LENGTH),
    ("passives.draw_rppd_single", ("segments",), "segments", "count", r"1 to 64 segments"),
    ("passives.draw_rppd_single", ("dummies",), "dummies", "count from 0", r"0 to 4 dummy"),
    ("passives.plan_rppd_single", ("resistance",), "resistance", "value", r"legal range is \S+ to \S+ ohm"),
    ("passives.plan_rppd_single", ("width",), "width", "length", RPPD_WIDTH),
    ("passives.plan_rppd_single", ("segments",), "segments", "count", r"1 to 64 segments"),
    ("passives.draw_cmim", ("unit",), "unit", "length", r"1\.64 to 75 um"),
    ("passives.draw_cmim", ("rows",), "rows", "count", r"2 or more, at most 16"),
    ("passives.draw_cmim", ("columns",), "columns", "count", r"\(4, 8, \.\.\.\) up to 16"),
    ("passives.draw_cmim", ("dummy_ring",), "dummy_ring", "count from 0", r"0 or more, at most 4"),
    *[(generator, (key,), key, kind, legal) for generator in ("passives.draw_cmim_single", "passives.plan_cmim_single")
      for key, kind, legal in (("capacitance", "value", r"legal range is \S+ to \S+ F"),
                               ("units", "optional count", r"1 to 8 units"))],
]


def bad_values(kind, legal_value):
    """Every bad value for a parameter of `kind`; 0 and None are legal for some counts."""
    values = [-1, math.nan, math.inf, -math.inf, "1", True]
    if kind != "count from 0":
        values.append(0)
    if kind != "optional count":
        values.append(None)
    if kind == "length":
        values += [1e9, round(legal_value + 0.0025, 4)]
    elif kind == "value":
        values.append(1e9)
    else:
        values += [10**9, 1e9, 2.5]
    return values


def lookup(arguments, path):
    for key in path:
        arguments = arguments[key]
    return arguments


def changed(arguments, path, value):
    result = copy.deepcopy(arguments)
    lookup(result, path[:-1])[path[-1]] = value
    return result


def run(generator, arguments, layout):
    """Run the generator, into `layout` unless it only plans."""
    function, _, draws, _ = GENERATORS[generator]
    if draws:
        function(layout, "dut", **arguments)
    else:
        function(**arguments)


CASES = [pytest.param(generator, path, name, value, legal, id=f"{generator}-{name}-{value!r}")
         for generator, path, name, kind, legal in PARAMETERS
         for value in bad_values(kind, lookup(GENERATORS[generator][3], path))]


# REFUSALS
def test_every_generator_is_covered():
    assert {generator for generator, *_ in PARAMETERS} == set(GENERATORS)


@pytest.mark.parametrize("generator", GENERATORS)
def test_legal_arguments_pass(generator):
    run(generator, GENERATORS[generator][3], build.new_layout())


@pytest.mark.parametrize("generator, path, name, value, legal", CASES)
def test_bad_number_refused_and_nothing_drawn(generator, path, name, value, legal):
    _, error, _, arguments = GENERATORS[generator]
    layout = build.new_layout()
    with pytest.raises(error) as caught:
        run(generator, changed(arguments, path, value), layout)
    message = str(caught.value)
    assert message.startswith(f"{name} "), message
    assert re.search(legal, message), message
    assert layout.cells() == 0


# LIMITS, each just inside (drawn) and just outside (refused)
TOP_RESISTANCE = 3 * passives.rppd_segment_resistance(0.5, 1000.0)
TOP_CAPACITANCE = 8 * passives.cmim_unit_capacitance(75000)
ONE_SEGMENT = {"segments": 1, "dummies": 0}

INSIDE = [
    ("mos.draw", {"l": 100.0}),
    ("mos.draw", {"device": "pmos", "l": 100.0}),
    ("mos.draw", {"w": 30.0, "nf": 100}),
    ("mos.draw", {"w": 10.0}),
    *[(generator, changes) for generator in ("pair.draw", "pair.draw_matched")
      for changes in ({"groups": 50}, {"finger_width": 10.0}, {"length": 100.0})],
    ("mirror.draw", {"finger_width": 10.0}),
    ("mirror.draw", {"length": 100.0}),
    ("mirror.draw_units", {"reference": 50, "outputs": {"OUT": 50}, "cascode": {"units": {"REF": 50, "OUT": 50}}}),
    ("mirror.draw_units", {"finger_width": 10.0, "length": 100.0,
                           "cascode": {"finger_width": 10.0, "length": 100.0}}),
    *[(generator, {key: 1000.0, **ONE_SEGMENT}) for generator in ("passives.draw_rppd", "passives.draw_rppd_single")
      for key in ("width", "length")],
    ("passives.plan_rppd_single", {"resistance": TOP_RESISTANCE}),
    ("passives.draw_cmim", {"unit": 75.0, "dummy_ring": 0}),
    ("passives.draw_cmim_single", {"capacitance": TOP_CAPACITANCE, "units": 8}),
    ("passives.plan_cmim_single", {"capacitance": TOP_CAPACITANCE, "units": 8}),
]

OUTSIDE = [
    ("mos.draw", {"l": 100.005}, "l"),
    ("mos.draw", {"device": "pmos", "l": 100.005}, "l"),
    ("mos.draw", {"w": 30.3, "nf": 101}, "nf"),
    ("mos.draw", {"w": 10.005}, "w"),
    *[(generator, changes, name) for generator in ("pair.draw", "pair.draw_matched")
      for changes, name in (({"groups": 51}, "groups"), ({"finger_width": 10.005}, "finger_width"),
                            ({"length": 100.005}, "length"))],
    ("mirror.draw", {"finger_width": 10.005}, "finger_width"),
    ("mirror.draw", {"length": 100.005}, "length"),
    ("mirror.draw_units", {"reference": 51}, "reference"),
    ("mirror.draw_units", {"outputs": {"OUT": 51}}, "outputs['OUT']"),
    ("mirror.draw_units", {"cascode": {"units": {"REF": 51, "OUT": 2}}}, "cascode units['REF']"),
    ("mirror.draw_units", {"finger_width": 10.005}, "finger_width"),
    ("mirror.draw_units", {"length": 100.005}, "length"),
    ("mirror.draw_units", {"cascode": {"finger_width": 10.005}}, "cascode finger_width"),
    ("mirror.draw_units", {"cascode": {"length": 100.005}}, "cascode length"),
    *[(generator, {key: 1000.005, **ONE_SEGMENT}, key)
      for generator in ("passives.draw_rppd", "passives.draw_rppd_single") for key in ("width", "length")],
    ("passives.plan_rppd_single", {"resistance": TOP_RESISTANCE * 1.0001}, "resistance"),
    ("passives.plan_rppd_single", {"width": 1000.005}, "width"),
    ("passives.draw_cmim", {"unit": 75.005, "dummy_ring": 0}, "unit"),
    ("passives.draw_cmim", {"rows": 18}, "rows"),
    ("passives.draw_cmim", {"columns": 20}, "columns"),
    ("passives.draw_cmim", {"dummy_ring": 5}, "dummy_ring"),
    ("passives.draw_cmim_single", {"capacitance": TOP_CAPACITANCE * 1.0001, "units": None}, "capacitance"),
    ("passives.plan_cmim_single", {"capacitance": TOP_CAPACITANCE * 1.0001, "units": None}, "capacitance"),
]


@pytest.mark.parametrize("generator, changes", INSIDE, ids=lambda item: repr(item) if isinstance(item, dict) else item)
def test_just_inside_draws(generator, changes):
    layout = build.new_layout()
    run(generator, GENERATORS[generator][3] | changes, layout)
    assert layout.cells() > 0 or not GENERATORS[generator][2]


@pytest.mark.parametrize("generator, changes, name", OUTSIDE,
                         ids=lambda item: repr(item) if isinstance(item, dict) else item)
def test_just_outside_refused(generator, changes, name):
    _, error, _, arguments = GENERATORS[generator]
    layout = build.new_layout()
    with pytest.raises(error, match=rf"^{re.escape(name)} "):
        run(generator, arguments | changes, layout)
    assert layout.cells() == 0


def test_longest_resistance_plans_the_longest_segment():
    assert passives.plan_rppd_single(TOP_RESISTANCE, 0.5, 3) == 1000.0


def test_largest_cmim_counts_pass_validation():
    # 16 by 16 units in 4 rings of dummies take minutes to draw, so the largest counts are validated only.
    assert passives.cmim_validate(75.0, 16, 16, 4) == 75000


# COMMAND LINE
@pytest.mark.parametrize("arguments, message", [
    (["--w", "nan", "--l", "1"], "w = nan is illegal"),
    (["--w", "inf", "--l", "1"], "w = inf is illegal"),
    (["--w=-inf", "--l", "1"], "w = -inf is illegal"),
    (["--w", "1", "--l", "nan"], "l = nan is illegal"),
    (["--w", "1", "--l", "1e9"], "l = 1000000000.0 um is above"),
    (["--w", "1e9", "--l", "1"], "w = 1000000000.0 um gives a finger width"),
    (["--w", "1", "--l", "1", "--nf", "0"], "nf = 0 is illegal"),
    (["--w", "1", "--l", "1", "--nf", "1000"], "nf = 1000 is illegal"),
])
def test_command_line_refuses_with_the_generator_error(tmp_path, arguments, message):
    path = tmp_path / "x.gds"
    result = subprocess.run([sys.executable, "-m", "laven", "mos", "nmos", *arguments, "-o", str(path)],
                            cwd=build.ROOT, env=dict(os.environ), capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith(f"error: {message}"), result.stderr
    assert "Traceback" not in result.stderr
    assert not path.exists()
