"""Draws cmim_array: CA and CB of 8 units of 10 um by 10 um each, about 1.2 pF apiece, in one ring of dummies."""

from laven import passives


def draw(layout):
    return passives.draw_cmim(layout, "cmim_array", unit=10.0, rows=4, columns=4, dummy_ring=1)
