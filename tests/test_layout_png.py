import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import layout_png  # noqa: E402


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    metal1 = layout.layer(68, 20)
    for box in boxes:
        cell.shapes(metal1).insert(db.DBox(*box))
    layout.write(str(path))


def test_wide_layout_gives_a_wide_picture(tmp_path):
    gds = tmp_path / "wide.gds"
    write_gds(gds, [(0, 0, 40, 10)])
    png = tmp_path / "wide.png"
    layout_png.render(gds, png, 400)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert width == 400
    assert 80 <= height <= 130


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit):
        layout_png.render(tmp_path / "absent.gds", tmp_path / "out.png", 400)


def test_empty_layout_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    write_gds(gds, [])
    with pytest.raises(SystemExit):
        layout_png.render(gds, tmp_path / "out.png", 400)
    assert not (tmp_path / "out.png").exists()
