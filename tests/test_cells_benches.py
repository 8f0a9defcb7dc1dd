import math
import re
from pathlib import Path

import pytest

from laven import spice

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = (ROOT / "tests" / "cases" / "cells_benches" / "cells.spice").read_text()
MIRROR = (ROOT / "benches" / "mirror.sp").read_text()
PAIR = (ROOT / "benches" / "pair.sp").read_text()
MB3_OUTPUTS = ["nbb", "a1", "a2", "nbb2", "vabn", "vbnc"]
MIRROR_ERRORS = ["err_mirror_n", "err_mirror_p", "err_cascode_n_1v2", "err_cascode_n_2v7",
                 "err_cascode_p_1v2", "err_cascode_p_2v7", "err_cascode_p_l065_1v2", "err_cascode_p_l065_2v7"]
MIRROR_ERRORS += [f"err_mirror_p_mb3_{net}" for net in MB3_OUTPUTS]
MIRROR_ERRORS += ["err_cascode_n_mn36_1v2", "err_cascode_n_mn36_2v7"]
CASCODES = {"xcascode_n_1v2": "nmos", "xcascode_n_2v7": "nmos", "xcascode_p_1v2": "pmos", "xcascode_p_2v7": "pmos",
            "xcascode_p_l065_1v2": "pmos", "xcascode_p_l065_2v7": "pmos",
            "xcascode_n_mn36_1v2": "nmos", "xcascode_n_mn36_2v7": "nmos"}


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def probed(deck, lines):
    """The deck with more control lines run after an operating point at the start of its control block."""
    start = ".control\nop\n" if ".control\nop\n" in deck else ".control\n"
    return changed(deck, start, ".control\nop\n" + "".join(line + "\n" for line in lines))


def simulate(folder, deck, cells=STAND_INS, **corner):
    output = spice.run_bench(deck, folder, cells, **corner)
    return output, spice.figures(output)


def cell_text(name, cells=STAND_INS):
    return re.search(rf"(?s)\.subckt {name} .*?\.ends {name}\n", cells)[0]


def with_cell(name, new, cells=STAND_INS):
    return changed(cells, cell_text(name, cells), new)


# MIRRORS
def test_stand_in_mirrors_are_within_the_limit(tmp_path):
    output, found = simulate(tmp_path, MIRROR)
    assert not spice.errors(output)
    assert abs(found["err_mirror_n"]) < 1e-4 and abs(found["err_mirror_p"]) < 1e-4
    assert all(abs(found[name]) < 0.5 for name in MIRROR_ERRORS)
    assert found["error_pct"] == pytest.approx(max(abs(found[name]) for name in MIRROR_ERRORS))
    assert list(found)[-1] == "error_pct"


def test_output_three_percent_stronger_gives_plus_three_percent(tmp_path):
    # m = 1.03 on the kit device is exactly 3 % more current; 1:4 drawn, 1:4.12 built.
    cells = changed(STAND_INS, "XMO OUT REF VSS VSS sg13_hv_nmos w=16u l=1u ng=8",
                    "XMO OUT REF VSS VSS sg13_hv_nmos w=16u l=1u ng=8 m=1.03")
    output, found = simulate(tmp_path, MIRROR, cells)
    assert found["err_mirror_n"] == pytest.approx(3.0, abs=0.01)
    assert found["error_pct"] == pytest.approx(3.0, abs=0.01)


def test_reference_three_percent_stronger_gives_the_other_sign(tmp_path):
    cells = changed(STAND_INS, "XMR REF REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2",
                    "XMR REF REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1.03")
    output, found = simulate(tmp_path, MIRROR, cells)
    assert found["err_mirror_n"] == pytest.approx(100 * (1 / 1.03 - 1), abs=0.01)
    assert found["error_pct"] == pytest.approx(-found["err_mirror_n"])


def test_reference_and_output_swapped_in_a_ratioed_mirror_is_a_large_error(tmp_path):
    swapped = changed(cell_text("mirror_n"), ".subckt mirror_n REF OUT VSS", ".subckt mirror_n OUT REF VSS")
    output, found = simulate(tmp_path, MIRROR, with_cell("mirror_n", swapped))
    assert found["err_mirror_n"] == pytest.approx(100 * (1 / 16 - 1), abs=0.1)
    assert found["error_pct"] > 90


def test_reference_and_output_swapped_in_a_one_to_one_mirror_flips_the_sign(tmp_path):
    stronger = changed(cell_text("mirror_p"), "XMO OUT REF VDD VDD sg13_hv_pmos w=8u l=1u ng=4",
                       "XMO OUT REF VDD VDD sg13_hv_pmos w=8u l=1u ng=4 m=1.03")
    swapped = changed(stronger, ".subckt mirror_p REF OUT VDD", ".subckt mirror_p OUT REF VDD")
    output, found = simulate(tmp_path / "meant", MIRROR, with_cell("mirror_p", stronger))
    assert found["err_mirror_p"] == pytest.approx(3.0, abs=0.01)
    output, found = simulate(tmp_path / "swapped", MIRROR, with_cell("mirror_p", swapped))
    assert found["err_mirror_p"] == pytest.approx(100 * (1 / 1.03 - 1), abs=0.01)


def test_output_current_read_the_wrong_way_is_beyond_minus_hundred(tmp_path):
    deck = changed(MIRROR, "VOUT_MN hold_mn out_mn 0", "VOUT_MN out_mn hold_mn 0")
    output, found = simulate(tmp_path, deck)
    assert found["err_mirror_n"] == pytest.approx(-200, abs=0.01)
    assert found["error_pct"] == pytest.approx(200, abs=0.01)


def test_reference_current_the_wrong_way_prints_no_figure(tmp_path):
    deck = changed(MIRROR, "IREF_MN vdd src_mn 10u", "IREF_MN src_mn vdd 10u")
    output, found = simulate(tmp_path, deck)
    assert "error_pct" not in found
    assert "only 15 of 16 outputs measured" in output


def test_mirror_missing_from_the_netlist_prints_no_figure(tmp_path):
    output, found = simulate(tmp_path, MIRROR, with_cell("cascode_p", ""))
    assert spice.errors(output)
    assert "error_pct" not in found


def test_mirror_left_out_of_the_deck_prints_no_figure(tmp_path):
    deck = changed(MIRROR, "Xmirror_n ref_mn out_mn 0 mirror_n\n", "")
    output, found = simulate(tmp_path, deck)
    assert "error_pct" not in found


# THE AMPLIFIER'S MIRRORS
@pytest.mark.parametrize("line, name", [
    ("XMA1 A1 REF VDD VDD sg13_hv_pmos w=352.5u l=3u ng=50", "err_mirror_p_mb3_a1"),
    ("XMNBB2 NBB2 REF VDD VDD sg13_hv_pmos w=28.2u l=3u ng=4", "err_mirror_p_mb3_nbb2"),
    ("XMNBB NBB REF VDD VDD sg13_hv_pmos w=70.5u l=3u ng=10", "err_mirror_p_mb3_nbb"),
])
def test_output_one_percent_off_its_ratio_reads_one_percent(tmp_path, line, name):
    # m = 1.01 on the kit device is exactly 1 % more current at the same voltages.
    output, found = simulate(tmp_path, MIRROR, changed(STAND_INS, line, line + " m=1.01"))
    assert found[name] == pytest.approx(1.0, abs=0.001)
    assert found["error_pct"] == pytest.approx(1.0, abs=0.001)


def test_cascode_output_one_percent_stronger_adds_one_percent(tmp_path):
    # The whole output branch 1 % wider keeps B2 and every other voltage, so its current is 1.01 times.
    output, before = simulate(tmp_path / "before", MIRROR)
    text = cell_text("cascode_n_mn36")
    stronger = text
    for line in ("XMO B2 REF VSS VSS sg13_hv_nmos w=116.4u l=3u ng=12",
                 "XMCO OUT CASC B2 VSS sg13_hv_nmos w=40.35u l=2u ng=6"):
        stronger = changed(stronger, line, line + " m=1.01")
    output, found = simulate(tmp_path / "after", MIRROR, with_cell("cascode_n_mn36", stronger))
    for level in ("1v2", "2v7"):
        name = f"err_cascode_n_mn36_{level}"
        assert found[name] == pytest.approx(100 * ((1 + before[name] / 100) * 1.01 - 1), abs=0.001)


@pytest.mark.parametrize("old, new, name", [
    ("VA2_MB a2_mb hold_mb 0", "VA2_MB hold_mb a2_mb 0", "err_mirror_p_mb3_a2"),
    ("VVABN_MB vabn_mb hold_mb 0", "VVABN_MB hold_mb vabn_mb 0", "err_mirror_p_mb3_vabn"),
    ("VOUT_CM27 lev_cm27 out_cm27 0", "VOUT_CM27 out_cm27 lev_cm27 0", "err_cascode_n_mn36_2v7"),
])
def test_amplifier_output_read_the_wrong_way_is_beyond_minus_hundred(tmp_path, old, new, name):
    output, found = simulate(tmp_path, changed(MIRROR, old, new))
    assert found[name] < -100
    assert found["error_pct"] == pytest.approx(-found[name])


def test_amplifier_mirror_missing_from_the_netlist_prints_no_figure(tmp_path):
    output, found = simulate(tmp_path, MIRROR, with_cell("mirror_p_mb3", ""))
    assert spice.errors(output)
    assert not any(name.startswith("err_mirror_p_mb3") for name in found)
    assert "error_pct" not in found


def test_worst_counts_only_the_outputs_measured(tmp_path):
    deck = changed(MIRROR, "IREF_MB src_mb 0 4.5u", "IREF_MB 0 src_mb 4.5u")
    output, found = simulate(tmp_path, deck)
    assert not any(name.startswith("err_mirror_p_mb3") for name in found)
    assert all(name in found for name in MIRROR_ERRORS if not name.startswith("err_mirror_p_mb3"))
    assert "mirror_p_mb3_a1: REF outside the rails, not measured" in output
    assert "only 10 of 16 outputs measured" in output
    assert "error_pct" not in found


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", 125), ("ff", -40)])
def test_cascode_bias_keeps_every_device_saturated(tmp_path, process, temp):
    lines = []
    for instance, kind in CASCODES.items():
        for device in ("xmr", "xmo", "xmcr", "xmco"):
            probe = f"@n.{instance}.{device}.nsg13_hv_{kind}"
            lines += [f"let margin = {probe}[vds] - {probe}[vdss]", f'echo "margin_{instance}_{device} = $&margin"']
    output, found = simulate(tmp_path, probed(MIRROR, lines), process=process, temp=temp)
    margins = {name: value for name, value in found.items() if name.startswith("margin_")}
    assert len(margins) == 4 * len(CASCODES)
    assert min(margins.values()) > 0.08, min(margins.items(), key=lambda item: item[1])
    assert "error_pct" in found


# PAIRS
def gate_step(cells, pair, device, millivolts):
    """One device of a pair behind a source in its gate: a threshold shift of that many millivolts."""
    text = cell_text(pair, cells)
    line = next(line for line in text.split("\n") if line.startswith(device + " "))
    _, drain, gate, rest = line.split(" ", 3)
    shifted = f"V{device} {gate} {gate}_{device} {millivolts}m\n{device} {drain} {gate}_{device} {rest}"
    return with_cell(pair, changed(text, line, shifted), cells)


def test_matched_pairs_print_no_offset(tmp_path):
    output, found = simulate(tmp_path, PAIR)
    assert not spice.errors(output)
    assert abs(found["vos_n_mv"]) < 1e-4 and abs(found["vos_p_mv"]) < 1e-4
    assert abs(found["vos_mv"]) < 1e-4


@pytest.mark.parametrize("pair", ["pair_n", "pair_p"])
@pytest.mark.parametrize("device, sign", [("XMA", 1), ("XMB", -1)])
def test_threshold_step_on_one_side_is_the_offset(tmp_path, pair, device, sign):
    # A 2 mV step in MA's gate needs V(INP) 2 mV above V(INN) for equal currents, in either pair.
    output, found = simulate(tmp_path, PAIR, gate_step(STAND_INS, pair, device, 2))
    name = "vos_n_mv" if pair == "pair_n" else "vos_p_mv"
    assert found[name] == pytest.approx(2 * sign, abs=0.01)
    assert found["vos_mv"] == found[name]


@pytest.mark.parametrize("pair, kind, sign", [("pair_n", "nmos", -1), ("pair_p", "pmos", 1)])
def test_two_percent_more_current_on_the_inp_side(tmp_path, pair, kind, sign):
    # m = 1.02 on MA is exactly 2 % more current at equal bias, which the loop cancels by
    # ln(1.02) / (gm / Id) of gate voltage: INN goes up in the NMOS pair and down in the PMOS pair.
    text = cell_text(pair)
    line = next(line for line in text.split("\n") if line.startswith("XMA "))
    cells = with_cell(pair, changed(text, line, line + " m=1.02"))
    probe = f"@n.x{pair}.xmb.nsg13_hv_{kind}"
    deck = probed(PAIR, [f"let gmid = {probe}[gm] / {probe}[ids]", 'echo "gmid = $&gmid"'])
    output, found = simulate(tmp_path, deck, cells)
    name = "vos_n_mv" if pair == "pair_n" else "vos_p_mv"
    expected = sign * 1000 * math.log(1.02) / found["gmid"]
    assert found[name] == pytest.approx(expected, rel=0.02)
    assert found["vos_mv"] == found[name]


def test_figure_is_the_larger_offset_with_its_sign(tmp_path):
    cells = gate_step(gate_step(STAND_INS, "pair_n", "XMA", 1), "pair_p", "XMB", 3)
    output, found = simulate(tmp_path, PAIR, cells)
    assert found["vos_n_mv"] == pytest.approx(1, abs=0.01)
    assert found["vos_p_mv"] == pytest.approx(-3, abs=0.01)
    assert found["vos_mv"] == found["vos_p_mv"]
    assert len(re.findall(r"(?m)^vos_mv = ", output)) == 1


def test_pair_whose_inn_reaches_no_gate_prints_no_figure(tmp_path):
    text = cell_text("pair_p")
    cells = with_cell("pair_p", changed(text, "XMB DB INN TAIL VDD", "XMB DB TAIL TAIL VDD"))
    output, found = simulate(tmp_path, PAIR, cells)
    assert "vos_mv" not in found
    assert "only 1 of 2 pairs measured" in output
