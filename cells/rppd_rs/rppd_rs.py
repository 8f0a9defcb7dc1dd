"""Draws rppd_rs: RS, 21 rppd segments of 0.5 um by 18.725 um in series, 204.99 kOhm drawn with heads, for 205 kOhm."""

from laven import passives

TYPED_VIEWS = True

SEGMENTS = 21  # the box is nearest to square


def draw(layout):
    length = passives.plan_rppd_single(205e3, width=0.5, segments=SEGMENTS)
    return passives.draw_rppd_single(layout, "rppd_rs", width=0.5, length=length, segments=SEGMENTS, dummies=1)
