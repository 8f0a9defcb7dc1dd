import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from laven import build, noise, spice

ROOT = Path(__file__).resolve().parent.parent
POST = build.load_script("benches/gamma_post.py", "gamma_post")
DECK = ROOT / "benches" / "gamma.sp"
CELL = next(cell for cell in build.load_grid().cells() if cell["name"] == POST.DEVICE)
RESISTOR_AMPLITUDE = math.sqrt(4 * noise.BOLTZMANN * 300.15 / 1e4)  # A/sqrt(Hz) of 10 kOhm at 27 C


def raw(columns, plot=POST.SPECTRA, kind=POST.AMPLITUDE):
    """ASCII raw text of a plot whose first column is the frequency."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: * test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else kind}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def device_columns(channel=3e-12, correlated=1e-12, flicker=(1e-12, 2.9e-13, 2.9e-14)):
    return {
        "frequency": [1e6, 1e7, 1e8],
        "onoise_n.xdut.x0.nsg13_hv_nmos_idid": [channel] * 3,
        "onoise_n.xdut.x0.nsg13_hv_nmos_igig": [correlated] * 3,
        "onoise_n.xdut.x0.nsg13_hv_nmos_flicker": list(flicker),
        "onoise_n.xdut.x0.nsg13_hv_nmos_rbulk": [5e-12] * 3,
        "onoise_n.xref.nsg13_hv_nmos_idid": [9e-12] * 3,
        "onoise_spectrum": [9e-12] * 3,
    }


def run_folder(folder, resistor=RESISTOR_AMPLITUDE, log_lines=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_resistor.raw").write_text(raw({"frequency": [1e3, 1e4], "onoise_r1_1overf": [0, 0],
                                                    "onoise_spectrum": [resistor] * 2}))
    for overdrive in POST.OVERDRIVES:
        (folder / f"noise_ov{overdrive}.raw").write_text(raw(device_columns()))
    lines = log_lines if log_lines is not None else (
        ["gdo_resistor = 1e-4", "thesat = 1.5"] + [f"gdo_ov{overdrive} = 5e-4" for overdrive in POST.OVERDRIVES])
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


# RAW FILES
def test_raw_file_reads_back(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw(device_columns()))
    plot, columns = POST.read_raw(path)
    assert plot == POST.SPECTRA
    assert columns[1][0] == "onoise_n.xdut.x0.nsg13_hv_nmos_idid" and columns[1][2] == [3e-12] * 3


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("Values:", "Numbers:"), "no Values"),
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "values for"),
    (lambda text: text.replace("No. Variables: 7", "No. Variables: seven"), "no variable or point count"),
    (lambda text: text.replace("3.000000000000000e-12", "garbage", 1), "unreadable value"),
])
def test_garbled_raw_fails(tmp_path, damage, message):
    path = tmp_path / "a.raw"
    path.write_text(damage(raw(device_columns())))
    with pytest.raises(POST.BenchError, match=message):
        POST.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(POST.BenchError, match="missing"):
        POST.read_raw(tmp_path / "none.raw")


def test_wrong_plot_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw(device_columns(), plot="Integrated Noise"))
    with pytest.raises(POST.BenchError, match="Integrated Noise"):
        POST.spectrum(path, POST.device_terms("xdut"))


# FREQUENCY AND TERMS
def test_reads_where_flicker_first_drops_below_one_percent():
    # channel density 1e-23 A2/Hz; flicker 1.01e-25 at 1 MHz is just past 1 %, 0.99e-25 at 10 MHz just inside
    columns = device_columns(channel=math.sqrt(1e-23), correlated=0.0,
                             flicker=(math.sqrt(1.01e-25), math.sqrt(0.99e-25), 1e-14))
    listed = [(name, POST.AMPLITUDE, values) for name, values in columns.items()]
    assert POST.quiet_point(listed, *POST.device_terms("xdut")) == (1e7, pytest.approx(math.sqrt(1e-23)))


def test_frequency_order_does_not_matter():
    columns = device_columns(flicker=(1e-12, 2.9e-13, 2.9e-14))
    forward = [(name, POST.AMPLITUDE, values) for name, values in columns.items()]
    backward = [(name, POST.AMPLITUDE, values[::-1]) for name, values in columns.items()]
    assert POST.quiet_point(forward, *POST.device_terms("xdut")) == POST.quiet_point(backward, *POST.device_terms("xdut"))


def test_channel_terms_of_the_device_only():
    channel, flicker = POST.device_terms("xdut")
    assert channel("onoise_n.xdut.x0.nsg13_hv_nmos_idid") and channel("onoise_n.xdut.xm1.nsg13_hv_nmos_igig")
    assert not channel("onoise_n.xref.nsg13_hv_nmos_idid")
    assert not channel("onoise_n.xdut.x0.nsg13_hv_nmos_rbulk")
    assert flicker("onoise_n.xdut.x0.nsg13_hv_nmos_flicker") and not flicker("onoise_n.xref.nsg13_hv_nmos_flicker")


def test_flicker_everywhere_fails():
    columns = device_columns(flicker=(1e-11, 1e-11, 1e-11))
    listed = [(name, POST.AMPLITUDE, values) for name, values in columns.items()]
    with pytest.raises(POST.BenchError, match="flicker noise is not below"):
        POST.quiet_point(listed, *POST.device_terms("xdut"))


def test_squared_spectrum_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw(device_columns(), kind="voltage^2-density"))
    with pytest.raises(POST.BenchError, match="not an amplitude density"):
        POST.spectrum(path, POST.device_terms("xdut"))


def test_no_channel_term_fails():
    listed = [("frequency", "frequency", [1e6]), ("onoise_spectrum", POST.AMPLITUDE, [1e-12])]
    with pytest.raises(POST.BenchError, match="no channel noise term"):
        POST.quiet_point(listed, *POST.device_terms("xdut"))


# FIGURES
def test_figures_by_hand(tmp_path):
    found, failure = POST.figures(run_folder(tmp_path), tmp_path / "run.log", 27.0)
    assert failure is None
    assert found["resistor"] == pytest.approx(1.0, rel=1e-9)
    # (3e-12)^2 + (1e-12)^2 = 1e-23 A2/Hz over 4 k (300.15 K) 5e-4 S = 8.28801e-24: 1.206562; read at 10 MHz
    assert found["sim_ov100"] == pytest.approx(1.206562, rel=1e-5)
    assert found["read_hz_ov100"] == 1e7
    mu0, vsat = noise.velocity_saturation("nmos", CELL["l"], 1.5)
    assert found["model_ov300"] == pytest.approx(noise.gamma(0.3, CELL["l"], mu0, vsat))


def test_density_given_by_mistake_is_caught(tmp_path):
    found, failure = POST.figures(run_folder(tmp_path, resistor=RESISTOR_AMPLITUDE**2), tmp_path / "run.log", 27.0)
    assert found["resistor"] < 1e-6
    assert "sim_ov100" not in found and "amplitude densities" in str(failure)


def test_missing_log_figure_fails(tmp_path):
    run_folder(tmp_path, log_lines=["gdo_resistor = 1e-4", "thesat = 1.5"])
    with pytest.raises(POST.BenchError, match="gdo_ov100"):
        POST.figures(tmp_path, tmp_path / "run.log", 27.0)


def test_garbled_log_fails(tmp_path):
    run_folder(tmp_path, log_lines=["gdo_resistor = lots"])
    with pytest.raises(spice.SpiceError, match="gdo_resistor"):
        POST.figures(tmp_path, tmp_path / "run.log", 27.0)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(POST.BenchError, match="nokit_cell"):
        POST.figures(run_folder(tmp_path), tmp_path / "run.log", 27.0, device="nokit_cell")


def test_post_script_prints_and_exits(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder(tmp_path)), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gamma_post.py")], env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert spice.figures(result.stdout)["resistor"] == pytest.approx(1.0)
    del environment["SIGNOFF_TEMP"]
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gamma_post.py")], env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 2


# THE DECK
def test_deck_reference_matches_the_device():
    text = DECK.read_text()
    assert re.search(rf"^Xdut d g 0 0 {POST.DEVICE}$", text, re.M)
    reference = re.search(r"^XREF \S+ g 0 0 sg13_hv_nmos w=(\S+)u l=(\S+)u ng=(\d+)$", text, re.M)
    assert (float(reference[1]), float(reference[2]), int(reference[3])) == (CELL["w"], CELL["l"], CELL["nf"])


def test_deck_on_the_schematic(tmp_path):
    output = spice.run(DECK.read_text(), tmp_path, includes=[ROOT / "cells" / "mos_grid" / "mos_grid.spice"])
    assert not spice.errors(output), spice.errors(output)
    found, failure = POST.figures(tmp_path, tmp_path / "run.out", 27.0)
    assert failure is None
    assert found["resistor"] == pytest.approx(1.0, abs=1e-3)
    for overdrive in POST.OVERDRIVES:
        assert 0.5 < found[f"sim_ov{overdrive}"] < 1.2
    models = [found[f"model_ov{overdrive}"] for overdrive in POST.OVERDRIVES]
    assert models == sorted(models)
