import struct
import subprocess
import sys
import zlib

import klayout.db as kdb
import klayout.lay as klay
import pytest

from laven import build, tech

SCRIPT = build.ROOT / "doc" / "layout_picture.py"
DEVICE = {"device": "nmos", "w": 0.6, "l": 0.45, "nf": 2, "contacts": "one", "dummies": False}


def picture(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def png_size(path):
    """The (width, height) of a PNG whose every chunk has its right CRC."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[12:16] == b"IHDR"
    offset = 8
    while offset < len(data):
        length = struct.unpack(">I", data[offset:offset + 4])[0]
        body = data[offset + 4:offset + 8 + length]
        assert struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])[0] == zlib.crc32(body)
        offset += 12 + length
    assert offset == len(data) and body == b"IEND"
    return struct.unpack(">II", data[16:24])


@pytest.fixture
def device_gds(tmp_path):
    path = tmp_path / "dut.gds"
    build.write_mos(path, "dut", **DEVICE)
    return path


def write_layout(path, shapes):
    """A GDS with a top cell `top` holding one box on each named layer."""
    layout = build.new_layout()
    cell = layout.create_cell("top")
    for name, purpose in shapes:
        cell.shapes(layout.layer(*tech.layer(name, purpose))).insert(kdb.Box(0, 0, 1000, 500))
    layout.write(str(path))
    return path


# PICTURE
def test_picture_of_asked_width(device_gds, tmp_path):
    png = tmp_path / "pictures" / "dut.png"
    result = picture(device_gds, png, "--width", 320)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 320
    assert 0 < height <= 2 * width
    buffer = klay.PixelBuffer.read_png(str(png))
    assert (buffer.width(), buffer.height()) == (width, height)
    assert b"tEXtComment\0Drawn by doc/layout_picture.py from dut.gds, cell dut" in png.read_bytes()


def test_default_width_and_named_cell(device_gds, tmp_path):
    png = tmp_path / "dut.png"
    result = picture(device_gds, png, "--cell", "dut")
    assert result.returncode == 0, result.stderr
    assert png_size(png)[0] == 800
    assert png.stat().st_size < 150_000


def test_height_follows_drawn_box(tmp_path):
    gds = write_layout(tmp_path / "wide.gds", [("Metal1", "drawing")])
    png = tmp_path / "wide.png"
    assert picture(gds, png, "--width", 400).returncode == 0
    assert png_size(png) == (400, 211)  # 1 x 0.5 um with 30 nm of margin around


# FAILURES
def test_missing_gds_writes_nothing(tmp_path):
    png = tmp_path / "missing.png"
    result = picture(tmp_path / "missing.gds", png)
    assert result.returncode == 1
    assert "missing.gds is missing" in result.stderr
    assert not png.exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    png = tmp_path / "garbled.png"
    result = picture(gds, png)
    assert result.returncode == 1
    assert "cannot be read" in result.stderr
    assert not png.exists()


def test_unknown_cell_fails(device_gds, tmp_path):
    png = tmp_path / "dut.png"
    result = picture(device_gds, png, "--cell", "no_such_cell")
    assert result.returncode == 1
    assert "holds no cell no_such_cell" in result.stderr
    assert not png.exists()


@pytest.mark.parametrize("shapes", [[], [("Cont", "drawing"), ("Metal1", "pin")]], ids=["empty", "hidden"])
def test_nothing_drawn_fails(tmp_path, shapes):
    gds = write_layout(tmp_path / "blank.gds", shapes)
    png = tmp_path / "blank.png"
    result = picture(gds, png)
    assert result.returncode == 1
    assert "has nothing drawn" in result.stderr
    assert not png.exists()


def test_two_top_cells_need_a_name(tmp_path):
    layout = build.new_layout()
    for name in ("left", "right"):
        layout.create_cell(name).shapes(layout.layer(*tech.layer("Metal1"))).insert(kdb.Box(0, 0, 500, 500))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    assert "2 top cells (left, right)" in picture(gds, tmp_path / "two.png").stderr
    assert picture(gds, tmp_path / "right.png", "--cell", "right").returncode == 0


def test_failure_keeps_earlier_picture(device_gds, tmp_path):
    png = tmp_path / "dut.png"
    assert picture(device_gds, png).returncode == 0
    before = png.read_bytes()
    assert picture(device_gds, png, "--cell", "no_such_cell").returncode == 1
    assert png.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dut.gds", "dut.png"]


def test_width_out_of_range_fails(device_gds, tmp_path):
    png = tmp_path / "dut.png"
    result = picture(device_gds, png, "--width", 0)
    assert result.returncode == 1
    assert "width must be 16 to 4000 pixels, not 0" in result.stderr
    assert not png.exists()


def test_comment_refuses_other_data():
    script = build.load_script("doc/layout_picture.py", "layout_picture")
    with pytest.raises(script.PictureError, match="wrote no PNG"):
        script.with_comment(b"GIF89a" + bytes(40), "text")
