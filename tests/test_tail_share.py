import pytest

from laven import build

STUDY = build.load_script("doc/tail_share.py", "tail_share_study")


def test_corner_of_the_limits_sets_the_deck():
    found = STUDY.corner("ss_hot")
    assert (found["process"], found["temp"], found["vdd"]) == ("ss", 125, 3.3)
    text = STUDY.deck(found)
    assert "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_wcs" in text
    assert "dc VIN 0.2 3.1 0.05" in text
    assert "at=1.65" in text


def test_typical_passives_where_the_corner_names_none():
    assert "res_typ" in STUDY.deck(STUDY.corner("tt"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError, match="nocorner"):
        STUDY.corner("nocorner")
    assert STUDY.main(["--corner", "nocorner"]) == 1
