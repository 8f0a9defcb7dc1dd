import pytest

from laven import spice


def test_header_names_the_corner_section():
    text = spice.header("ss", 125, 3.0)
    assert "cornerMOShv.lib mos_ss" in text
    assert ".temp 125" in text
    assert ".param vdd=3.0" in text


def test_each_run_asks_for_one_thread():
    lines = spice.spiceinit().splitlines()
    assert lines[0] == "set num_threads=1"
    assert sum(line.startswith("osdi ") for line in lines) == 3


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="'xx'"):
        spice.header("xx")


def test_figures_and_errors_are_read():
    output = "Circuit: x\nid_error_pct = 0.25\nError: no such vector\nnote = garbled\n"
    with pytest.raises(spice.SpiceError, match="note"):
        spice.figures(output)
    assert spice.figures("a = 1\nb.c = -2e-3\n") == {"a": 1.0, "b.c": -0.002}
    assert spice.errors(output) == ["Error: no such vector"]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run("* title\n.end\n", tmp_path / "run")


def test_resistor_divider_by_hand(tmp_path):
    deck = "* divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    found = spice.figures(spice.run(deck, tmp_path, vdd=2.0))
    assert found["vb"] == pytest.approx(1.5)


def test_passive_libraries_name_both_corners():
    text = spice.passive_libraries("bcs", "wcs")
    assert "cornerRES.lib res_bcs" in text
    assert "cornerCAP.lib cap_wcs" in text
