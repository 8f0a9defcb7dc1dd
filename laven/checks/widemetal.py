"""Space beside wide metal lines against M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""

import argparse
import sys

import klayout.db as kdb

from laven import tech
from laven.checks import CheckError, Measurement, load, region

SEARCH = 3  # neighbours are looked for up to this many times the rule

# RULES
# (layer, rule as reported, rule in the kit's table). TopMetal1 has no wide-line
# space rule (5.22 lists only TM1.a to TM1.d), so it is not measured.
RULES = [
    ("Metal1", "M1.e", "M1.e"),
    ("Metal1", "M1.f", "M1.f"),
    *[(f"Metal{n}", f"M{n}.{letter}", f"Mn.{letter}") for n in range(2, 6) for letter in "ef"],
    ("TopMetal2", "TM2.bR", "TM2.bR"),
]


# MEASUREMENT
# As in the kit's deck: a line is wide where it survives an opening by half the
# width limit, so only parts strictly wider than the limit count; the parallel run
# is the projection of a metal edge onto the facing edge of a wide part and must be
# at least one database unit over the run limit; metal and its wide parts are
# checked as two layers, so a notch within one polygon is measured like a space.
def space_beside_wide(cell, rule, key, metal, held, dbu):
    """The least space from `metal` to the wide parts of `held` along a run over the rule's run limit."""
    limit, width, run = tech.rule(key), tech.rule(f"{key}_w"), tech.rule(f"{key}_cr")
    half = round(width / 2 / dbu)
    wide = held.sized(-half).sized(half)
    if wide.is_empty():
        return Measurement(cell, rule, None, limit, "min", note=f"no line wider than {width:g} um")

    # Shielding is off, so a space may be measured across a shape in between: with
    # it on, klayout finds no pair between two wide lines, whose metal and wide
    # edges coincide, and the kit's deck misses that case.
    search = SEARCH * limit
    pairs = metal.separation_check(wide, round(search / dbu), False, kdb.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return Measurement(cell, rule, None, limit, "min",
                           note=f"no space under {search:g} um beside a line wider than {width:g} um "
                                f"along a run over {run:g} um")

    # nearest pair and its place
    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    center = nearest.bbox().to_dtype(dbu).center()
    return Measurement(cell, rule, nearest.distance() * dbu, limit, "min", where=(center.x, center.y))


def measure(path, cell=None):
    """One measurement for each wide-metal rule, of the cell in the GDS file at `path`."""
    layout, top = load(path, cell)
    metals = {name: region(top, name) for name in {layer for layer, _, _ in RULES}}

    # TM2.bR note 1: not checked within IND
    inductor = region(top, "IND")

    measurements = []
    for layer, rule, key in RULES:
        metal = metals[layer]
        held = metal - inductor if layer == "TopMetal2" else metal
        measurements.append(space_beside_wide(top.name, rule, key, metal, held, layout.dbu))
    return measurements


def worst(measurements):
    """The measurement of least margin, or None when nothing is held to a rule."""
    measured = [m for m in measurements if m.margin is not None]
    return min(measured, key=lambda m: m.margin, default=None)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks.widemetal")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            measurements = measure(path)
        except (CheckError, tech.KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue

        for m in measurements:
            print(m.line())
        least = worst(measurements)
        cell = measurements[0].cell
        if least is None:
            print(f"{cell:16} worst    none: no wide line with a neighbour")
        else:
            print(f"{cell:16} worst    {least.rule} margin {least.margin:+.3f} um")
        failed = failed or not all(m.passed for m in measurements)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
