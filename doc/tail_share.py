"""The NMOS pair's share of laven_opamp's tail current against the common mode, in a loaded follower.

A study for the design note, run by hand after make build (python doc/tail_share.py [--corner NAME]); it
writes nothing into the docs. At one corner of the specification (tt unless named) it prints the share at
every 50 mV from 0.2 V to VDD - 0.2 V, its value and slope at VDD/2, and the common modes where it passes
10 % and 90 %, from which the design note judges the common-mode rejection of a mismatched input stage.
"""

import argparse
import sys
import tomllib
from pathlib import Path

from laven import spice
from laven.build import ROOT

NETLIST = ROOT / "build" / "netlist" / "laven_opamp.spice"
LIMITS = ROOT / "signoff" / "laven_opamp.limits.toml"
FOLDER = ROOT / "build" / "tail_share"
FIGURES = ("share_mid", "slope_mid", "cm_10", "cm_90", "full_ua")


def corner(name, limits=LIMITS):
    for found in tomllib.loads(Path(limits).read_text())["corner"]:
        if found["name"] == name:
            return found
    raise KeyError(f"the limits name no corner {name!r}")


def deck(found):
    vdd = found["vdd"]
    return f"""tail_share: NMOS tail current of laven_opamp against the common mode
{spice.passive_libraries(found.get("res", "typ"), found.get("cap", "typ")).rstrip()}
VDD vdd 0 {vdd}
VMID mid 0 {vdd / 2}
VIN inp 0 {vdd / 2}
Xdut inp out out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p
.control
save all @n.xdut.xmnm2.nsg13_hv_nmos[ids]
dc VIN 0.2 {vdd - 0.2:g} 0.05
let itail = @n.xdut.xmnm2.nsg13_hv_nmos[ids]
let share = itail / itail[length(itail) - 1]
let slope = deriv(share)
print v(inp) itail share
meas dc share_mid find share at={vdd / 2}
meas dc slope_mid find slope at={vdd / 2}
meas dc cm_10 find v(inp) when share=0.1 cross=1
meas dc cm_90 find v(inp) when share=0.9 cross=1
let full_ua = itail[length(itail) - 1] * 1e6
echo "full_ua = $&full_ua"
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/tail_share.py")
    parser.add_argument("--corner", default="tt", help="a corner of the specification")
    name = parser.parse_args(argv).corner
    try:
        found = corner(name)
    except KeyError as error:
        print(f"tail_share: {error.args[0]}", file=sys.stderr)
        return 1
    if not NETLIST.is_file():
        print(f"tail_share: {NETLIST} is missing; run make build first", file=sys.stderr)
        return 1
    output = spice.run(deck(found), FOLDER / name, includes=[NETLIST], process=found["process"],
                       temp=found["temp"], vdd=found["vdd"])
    failures = spice.errors(output)
    figures = spice.figures(output)
    if failures or any(figure not in figures for figure in FIGURES):
        print(f"tail_share: ngspice gave no figures: {(failures or ['no error line'])[0]}", file=sys.stderr)
        return 1
    print(output[output.find("Index"):output.find("share_mid")].rstrip())
    print(f"corner = {name}")
    for figure in FIGURES:
        print(f"{figure} = {figures[figure]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
