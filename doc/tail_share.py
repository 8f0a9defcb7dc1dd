"""The NMOS pair's share of laven_opamp's tail current against the common mode, loaded follower at tt, 27 C, 3.3 V.

A study for the design note, run by hand after make build (python doc/tail_share.py); it writes nothing
into the docs. It prints the share at every 50 mV from 0.2 V to 3.1 V and its value and slope at VDD/2, from
which the design note estimates the common-mode rejection of a mismatched input stage.
"""

import sys

from laven import spice
from laven.build import ROOT

NETLIST = ROOT / "build" / "netlist" / "laven_opamp.spice"
FOLDER = ROOT / "build" / "tail_share"
VDD = 3.3


def deck():
    return f"""tail_share: NMOS tail current of laven_opamp against the common mode
{spice.passive_libraries().rstrip()}
VDD vdd 0 {VDD}
VMID mid 0 {VDD / 2}
VIN inp 0 {VDD / 2}
Xdut inp out out vdd 0 laven_opamp
RL out mid 10k
CL out mid 10p
.control
save all @n.xdut.xmnm2.nsg13_hv_nmos[ids]
dc VIN 0.2 3.1 0.05
let itail = @n.xdut.xmnm2.nsg13_hv_nmos[ids]
let share = itail / itail[length(itail) - 1]
let slope = deriv(share)
print v(inp) itail share
meas dc share_mid find share at={VDD / 2}
meas dc slope_mid find slope at={VDD / 2}
let full_ua = itail[length(itail) - 1] * 1e6
echo "full_ua = $&full_ua"
.endc
.end
"""


def main():
    if not NETLIST.is_file():
        print(f"tail_share: {NETLIST} is missing; run make build first", file=sys.stderr)
        return 1
    output = spice.run(deck(), FOLDER, includes=[NETLIST], process="tt", temp=27, vdd=VDD)
    failures = spice.errors(output)
    figures = spice.figures(output)
    wanted = ("share_mid", "slope_mid", "full_ua")
    if failures or any(name not in figures for name in wanted):
        print(f"tail_share: ngspice gave no figures: {(failures or ['no error line'])[0]}", file=sys.stderr)
        return 1
    print(output[output.find("Index"):output.find("share_mid")].rstrip())
    for name in wanted:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
