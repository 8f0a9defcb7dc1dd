"""Types the gamma table of doc/noise_model.md from a finished signoff run of laven_mos (python doc/gamma_table.py)."""

import datetime
import json
import sys
import tomllib
from pathlib import Path

from laven import spice
from laven.build import ROOT, load_script

RUN = ROOT / "build" / "signoff" / "laven_mos"
LIMITS = ROOT / "signoff" / "laven_mos.limits.toml"
TARGET = ROOT / "doc" / "noise_model.md"
START = "<!-- gamma table, typed by doc/gamma_table.py -->"
END = "<!-- end of gamma table -->"
POST = load_script("benches/gamma_post.py", "gamma_post")


class RunError(RuntimeError):
    pass


def corners(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]


def corner_figures(run, corner):
    """Every figure that the post script of the gamma bench printed at one corner."""
    log = run / "spec" / "gamma" / corner / "post.log"
    if not log.is_file():
        raise RunError(f"{log} is missing")
    try:
        found = spice.figures(log.read_text())
    except spice.SpiceError as error:
        raise RunError(f"{log}: {error}") from None
    wanted = ["resistor", "vsat"] + [f"{kind}_ov{overdrive}" for overdrive in POST.OVERDRIVES
                                      for kind in ("sim", "model", "read_hz")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{log}: no {', '.join(missing)}")
    return found


def table(run, corner_names):
    report_path = run / "report.json"
    if not report_path.is_file():
        raise RunError(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    figures = {corner: corner_figures(run, corner) for corner in corner_names}
    lines = [
        "| corner | overdrive (V) | gamma from .noise | gamma of the model | read at (GHz) |",
        "|---|---|---|---|---|",
    ]
    for corner in corner_names:
        for overdrive in POST.OVERDRIVES:
            found = figures[corner]
            lines.append(f"| {corner} | {overdrive / 1000:g} | {found[f'sim_ov{overdrive}']:.3f} | "
                         f"{found[f'model_ov{overdrive}']:.3f} | {found[f'read_hz_ov{overdrive}'] / 1e9:.2f} |")
    lines.append("")
    lines.append("| corner | gamma of the 10 kOhm resistor | vsat of the model (m/s) |")
    lines.append("|---|---|---|")
    for corner in corner_names:
        lines.append(f"| {corner} | {figures[corner]['resistor']:.4f} | {figures[corner]['vsat']:.3g} |")
    made = datetime.date.fromtimestamp(report_path.stat().st_mtime).isoformat()
    lines += ["", f"From `signoff run signoff/laven_mos.toml` (signoff {report['version']}, verdict "
                  f"{report['verdict']}) of {made}, device {POST.DEVICE}."]
    return "\n".join(lines)


def fill(text, body):
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise RunError(f"the target must hold {START!r} once, followed by {END!r} once")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n{body}\n{END}{tail}"


def main():
    try:
        TARGET.write_text(fill(TARGET.read_text(), table(RUN, corners())))
    except RunError as error:
        print(f"gamma_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
