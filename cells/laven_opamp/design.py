"""The budget of laven_opamp: every device's role, nets, length and current or ratio, and its passives."""

from laven import passives, sizing
from laven.sizing import Budget

TITLE = "laven_opamp: rail-to-rail class-AB amplifier, typed by cells/laven_opamp/schematic.py from the sizing table"
A = 1e-6  # the budget's currents are in uA


def nmos(name, role, d, g, s, **sizing_values):
    return Budget(name, role, "nmos", (d, g, s, "vss"), **sizing_values)


def pmos(name, role, d, g, s, **sizing_values):
    return Budget(name, role, "pmos", (d, g, s, "vdd"), **sizing_values)


# BUDGET, currents at tt with the output at VDD/2, gm/ID as the tt tables give it at |Vds| = 1 V, source on the body
BUDGET = [
    # constant-gm reference for the input tails, with its start-up
    nmos("MA1", "beta multiplier, diode", "vna", "vna", "vss", l=2, current=3.57 * A, gm_id=9.0, step=2),
    nmos("MA2", "beta multiplier, K = 4", "pad", "vna", "nas", ratio=("MA1", 4), current=3.57 * A),
    pmos("MA3", "beta multiplier, mirror diode", "pad", "pad", "vdd", l=2, current=3.55 * A, gm_id=7.4, step=2),
    pmos("MA4", "beta multiplier, mirror", "vna", "pad", "vdd", ratio=("MA3", 1), unit=True),
    nmos("MS1", "start-up, injects into the reference", "pad", "st", "vss", l=1, width=1.0, startup=True),
    nmos("MS2", "start-up, turns MS1 off once running", "st", "vna", "vss", l=1, width=2.0, startup=True),
    pmos("MS3", "start-up, weak pull-up", "st", "vss", "vdd", l=80, width=0.5, startup=True),

    # input tails and the current switch that steers them
    pmos("MTP", "PMOS pair tail", "tailp", "pad", "vdd", ratio=("MA3", 5), unit=True),
    pmos("MSW", "current switch to the NMOS pair", "nsw", "vsw", "tailp", l=1, current=8.1 * A, gm_id=10.4),
    nmos("MNM1", "switched current, diode", "nsw", "nsw", "vss", l=2, current=8.1 * A, gm_id=8.5, step=2),
    nmos("MNM2", "NMOS pair tail", "tailn", "nsw", "vss", ratio=("MNM1", 1), unit=True),
    nmos("MNM3", "switched current to the top", "px", "nsw", "vss", ratio=("MNM1", 1), unit=True),
    pmos("MPX", "top make-up, diode", "px", "px", "vdd", l=2, current=8.6 * A, gm_id=6.8, step=4),
    pmos("MPX1", "top make-up into a1", "a1", "px", "vdd", ratio=("MPX", 0.5), unit=True),
    pmos("MPX2", "top make-up into a2", "a2", "px", "vdd", ratio=("MPX", 0.5), unit=True),
    pmos("MVS1", "switch level, diode", "vs1", "vs1", "vdd", l=1, current=3.68 * A, gm_id=10.7),
    nmos("MVS3", "switch level, sink", "vsw", "vna", "vss", ratio=("MA1", 1), unit=True),

    # complementary input pairs
    nmos("MN1", "NMOS input, inp", "a2", "inp", "tailn", l=0.6, current=4.08 * A, gm_id=27.2, fingers="noise", step=2),
    nmos("MN2", "NMOS input, inn", "a1", "inn", "tailn", ratio=("MN1", 1), unit=True),
    pmos("MP1", "PMOS input, inp", "b2", "inp", "tailp", l=1.0, current=4.81 * A, gm_id=24.0, fingers="noise", step=2),
    pmos("MP2", "PMOS input, inn", "b1", "inn", "tailp", ratio=("MP1", 1), unit=True),

    # threshold-referenced current for the summing circuit and the output, kicked by the beta multiplier
    nmos("MB1", "Vgs/R reference", "nbb", "nba", "vss", l=2, current=4.79 * A, gm_id=14.4),
    nmos("MB2", "Vgs/R follower", "pbd", "nbb", "nba", l=2, current=4.5 * A, gm_id=10.7),
    pmos("MB3", "Vgs/R mirror diode", "pbd", "pbd", "vdd", l=3, current=4.5 * A, gm_id=13.1, step=10),
    pmos("MB4", "Vgs/R mirror", "nbb", "pbd", "vdd", ratio=("MB3", 1), unit=True),
    pmos("MBK", "kick from the beta multiplier", "nbb", "pad", "vdd", l=2, width=0.5),

    # folded-cascode summing circuit
    pmos("MP3", "top source, a1", "a1", "pbd", "vdd", ratio=("MB3", 5), unit=True),
    pmos("MP4", "top source, a2", "a2", "pbd", "vdd", ratio=("MB3", 5), unit=True),
    pmos("MP5", "top cascode, left", "lt", "vbpc", "a1", l=2, current=22.6 * A, gm_id=11.6, step=2),
    pmos("MP6", "top cascode, right", "gp", "vbpc", "a2", ratio=("MP5", 1), unit=True),
    nmos("MN5", "bottom cascode, left", "lb", "vbnc", "b1", l=2, current=22.6 * A, gm_id=10.7, step=2),
    nmos("MN6", "bottom cascode, right", "gn", "vbnc", "b2", ratio=("MN5", 1), unit=True),
    nmos("MN3", "bottom mirror, left", "b1", "lb", "vss", l=3, current=27.4 * A, gm_id=12.4, step=2),
    nmos("MN4", "bottom mirror, right", "b2", "lb", "vss", ratio=("MN3", 1), unit=True),

    # floating current source and class-AB control
    pmos("MABP", "class-AB control, PMOS", "gn", "vabp", "gp", l=1, current=11.78 * A, gm_id=6.0, step=2),
    nmos("MABN", "class-AB control, NMOS", "gp", "vabn", "gn", l=1, current=10.82 * A, gm_id=8.0, step=2),
    pmos("MFP", "floating source, PMOS", "lb", "vabp", "lt", ratio=("MABP", 1), unit=True),
    nmos("MFN", "floating source, NMOS", "lt", "vabn", "lb", ratio=("MABN", 1), unit=True),

    # output stage
    pmos("MOP", "output, PMOS", "out", "gp", "vdd", l=0.5, current=77.4 * A, gm_id=17.2, fingers="noise"),
    nmos("MON", "output, NMOS", "out", "gn", "vss", l=0.6, current=77.4 * A, gm_id=18.8, fingers="noise"),

    # class-AB bias stacks, replicas of the output and the control devices
    nmos("MBN", "stack current, diode", "nbb2", "nbb2", "vss", l=2, current=1.81 * A, gm_id=11.5, step=2),
    pmos("MBNS", "stack current from the Vgs/R mirror", "nbb2", "pbd", "vdd", ratio=("MB3", 0.4), unit=True),
    pmos("MQP1", "PMOS stack, output replica", "q1", "q1", "vdd", ratio=("MOP", 0.0185)),
    pmos("MQP2", "PMOS stack, control replica", "vabp", "vabp", "q1", ratio=("MABP", 0.1625)),
    nmos("MQPS", "PMOS stack, sink", "vabp", "nbb2", "vss", ratio=("MBN", 1), unit=True),
    nmos("MQN1", "NMOS stack, output replica", "q2", "q2", "vss", ratio=("MON", 0.0205)),
    nmos("MQN2", "NMOS stack, control replica", "vabn", "vabn", "q2", ratio=("MABN", 0.1625)),
    pmos("MQNS", "NMOS stack, source", "vabn", "pbd", "vdd", ratio=("MB3", 0.4), unit=True),

    # cascode bias
    pmos("MCP", "top cascode bias, diode", "vbpc", "vbpc", "vdd", l=2, width=1.6),
    nmos("MCPS", "top cascode bias, sink", "vbpc", "nbb2", "vss", ratio=("MBN", 1), unit=True),
    nmos("MCN", "bottom cascode bias, diode", "vbnc", "vbnc", "vss", l=4, width=1.2),
    pmos("MCNS", "bottom cascode bias, source", "vbnc", "pbd", "vdd", ratio=("MB3", 0.4), unit=True),
]

# PASSIVES, each drawn as one LAVEN cell: rppd as straight segments in series, cap_cmim as one plate
# The schematic holds the drawn segments and plate, so it simulates the value that the layout has.
RPPD_WIDTH = 0.5  # um
PASSIVES = [
    {"kind": "rppd", "name": "RA", "ohm": 28e3, "segments": 8, "plus": "nas", "minus": "vss"},
    {"kind": "rppd", "name": "RS", "ohm": 205e3, "segments": 21, "plus": "vs1", "minus": "vsw"},
    {"kind": "rppd", "name": "RB", "ohm": 150e3, "segments": 18, "plus": "nba", "minus": "vss"},
    {"kind": "cmim", "name": "CMN", "farad": 3.83e-12, "plus": "out", "minus": "b2"},  # 90 % on the VSS side
    {"kind": "cmim", "name": "CMP", "farad": 0.42e-12, "plus": "out", "minus": "a2"},
]


def drawn(item):
    """The kit devices that draw one passive: rppd segments in series, or one cap_cmim plate."""
    if item["kind"] == "cmim":
        side, units = passives.plan_cmim_single(item["farad"])
        if units != 1:
            raise ValueError(f"{item['name']}: {units} units; the schematic writer takes one plate")
        return [{"kind": "cmim", "name": item["name"], "w": side, "l": side, "plus": item["plus"],
                 "minus": item["minus"]}]
    count = item["segments"]
    length = passives.plan_rppd_single(item["ohm"], RPPD_WIDTH, count)
    nets = [item["plus"]] + [f"{item['name'].lower()}_{index}" for index in range(1, count)] + [item["minus"]]
    return [{"kind": "rppd", "name": f"{item['name']}_{index + 1}", "w": RPPD_WIDTH, "l": length, "body": "vss",
             "plus": nets[index], "minus": nets[index + 1]} for index in range(count)]


def drawn_passives():
    return [device for item in PASSIVES for device in drawn(item)]


def sized():
    """The sizing table as rows of dicts for the schematic writer."""
    return [{"name": row.name, "model": row.model, "nets": dict(zip("dgsb", row.nets)), "w": row.w, "l": row.l,
             "nf": row.nf} for row in sizing.size(BUDGET)]


def rows():
    return sizing.size(BUDGET)
