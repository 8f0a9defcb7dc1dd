"""Draws rppd_array: two matched rppd resistors of about 16 kOhm, four 0.5 um by 7.5 um segments each in series."""

from laven import passives


def draw(layout):
    return passives.draw_rppd(layout, "rppd_array", width=0.5, length=7.5, segments=4, connection="series", dummies=1)
