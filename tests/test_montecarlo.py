import math

import pytest

from laven import montecarlo
from laven.montecarlo import Figure

CONFIGURED = {"dc": {}, "cmrr": {}, "loop": {}}
ROWS = [
    {"name": "quiescent_current", "figure": "dc.iq_ua", "max": 300, "unit": "uA"},
    {"name": "quiescent_current_mismatch", "figure": "dc.iq_ua", "max": 300, "unit": "uA", "samples": 30},
    {"name": "offset_sigma", "figure": "dc.vos_mv", "max": 2, "unit": "mV", "samples": 30, "statistic": "sigma",
     "stretch": True},
    {"name": "dc_gain", "figure": "loop.dc_gain_db", "min": 80, "unit": "dB"},
    {"name": "cmrr", "figure": "cmrr.dc_db", "min": 70, "unit": "dB", "samples": 30, "stretch": True},
]


# FIGURES
def test_default_figures_come_from_rows_with_samples():
    assert montecarlo.chosen_figures(ROWS, CONFIGURED) == [
        Figure("dc", "iq_ua", "uA", None, 300),
        Figure("dc", "vos_mv", "mV", None, None),
        Figure("cmrr", "dc_db", "dB", 70, None),
    ]


def test_tighter_of_two_limits_holds():
    rows = [{"name": "a", "figure": "dc.iq_ua", "max": 300, "samples": 30},
            {"name": "b", "figure": "dc.iq_ua", "max": 250, "min": 10, "samples": 30}]
    assert montecarlo.sampled_figures(rows) == [Figure("dc", "iq_ua", "", 10, 250)]


def test_named_figures_take_their_unit_and_sampled_limit():
    found = montecarlo.chosen_figures(ROWS, CONFIGURED, ["cmrr.dc_db", "loop.dc_gain_db"])
    assert found == [Figure("cmrr", "dc_db", "dB", 70, None), Figure("loop", "dc_gain_db", "dB", None, None)]


@pytest.mark.parametrize("rows, chosen, message", [
    (ROWS[:1], None, "no row with samples"),
    (ROWS, ["psrr.vdd_db"], "no bench psrr"),
    (ROWS, ["iq_ua"], "not BENCH.NAME"),
])
def test_wrong_figures_fail(rows, chosen, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.chosen_figures(rows, CONFIGURED, chosen)


def test_missing_configuration_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    arguments = ["--config", str(tmp_path / "missing.toml"), "--samples", "10", "--target", str(tmp_path / "doc.md")]
    assert montecarlo.main(arguments) == 1
    assert capsys.readouterr().err.startswith("montecarlo: the configuration")
    assert not (tmp_path / "doc.md").exists()


# STATISTICS
def test_statistics_at_one_point():
    spread = montecarlo.Spread("dc", "iq_ua", "uA", [1.0, 2.0, 3.0, 6.0], maximum=2.5)
    assert spread.mean == 3.0
    assert math.isclose(spread.sigma, math.sqrt((4 + 1 + 0 + 9) / 3))
    assert (spread.least, spread.greatest) == (1.0, 6.0)
    assert spread.above == 2 and spread.below is None
    assert montecarlo.past_text(spread) == "2 above 2.5 uA"
    below = montecarlo.Spread("cmrr", "dc_db", "dB", [69.9, 70.0, 85.0], minimum=70)
    assert below.below == 1
    assert montecarlo.past_text(below) == "1 below 70 dB"
    assert montecarlo.past_text(montecarlo.Spread("dc", "vos_mv", "mV", [0.1, 0.2])) == ""


# SAMPLES
def sample_runs(tmp_path, logs):
    for number, text in enumerate(logs, start=1):
        folder = tmp_path / "spec" / "dc" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_sample_values_in_order(tmp_path):
    out = sample_runs(tmp_path, [f"Circuit: dc\niq_ua = {value}\nvos_mv = 0.1\n" for value in (180, 190, 170)])
    assert montecarlo.sample_values(out, "dc", "iq_ua", 3) == ("tt", [180.0, 190.0, 170.0])


@pytest.mark.parametrize("log", ["vos_mv = 0.1\n", "iq_ua = none\n", "dc: the follower does not follow its input\n"])
def test_missing_or_garbled_sample_fails(tmp_path, log):
    out = sample_runs(tmp_path, ["iq_ua = 180\n", log])
    with pytest.raises(montecarlo.MonteCarloError, match="sample 2"):
        montecarlo.sample_values(out, "dc", "iq_ua", 2)


def test_missing_sample_run_fails(tmp_path):
    out = sample_runs(tmp_path, ["iq_ua = 180\n"])
    with pytest.raises(montecarlo.MonteCarloError, match="1 sample runs"):
        montecarlo.sample_values(out, "dc", "iq_ua", 2)


def test_printed_spread_is_read():
    output = "dc tt mismatch: iq_ua=181.04..204.99(sigma 6.69), vos_mv=-2.2159..3.059(sigma 1.44)\n"
    assert montecarlo.printed_spread(output, "dc", "tt", "vos_mv") == (-2.2159, 3.059, 1.44)
    assert montecarlo.printed_spread(output, "dc", "tt", "dc_db") is None
