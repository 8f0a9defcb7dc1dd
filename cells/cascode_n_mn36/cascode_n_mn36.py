"""Draws cascode_n_mn36: the amplifier's bottom mirror MN3 and MN4 (9.7 um by 3 um) under its cascodes MN5 and MN6."""

from laven import mirror

TYPED_VIEWS = True


def draw(layout):
    cascode = {"finger_width": 6.725, "length": 2.0, "units": {"REF": 3, "OUT": 3}, "gate": "CASC",
               "middles": {"REF": "B1", "OUT": "B2"}}
    return mirror.draw_units(layout, "cascode_n_mn36", "nmos", finger_width=9.7, length=3.0, reference=6,
                             outputs={"OUT": 6}, cascode=cascode, balanced=[("REF", "OUT")])
