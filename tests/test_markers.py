import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import markers  # noqa: E402


def resistor_layout():
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    # Heads on GatPoly at both ends of a PolyRes body, and a gate elsewhere that must get no marker
    top.shapes(body).insert(db.DBox(0, 0, 0.5, 10))
    top.shapes(poly).insert(db.DBox(0, -1, 0.5, 0))
    top.shapes(poly).insert(db.DBox(0, 10, 0.5, 11))
    top.shapes(poly).insert(db.DBox(5, 0, 5.13, 2))
    return layout, top


def test_one_marker_around_each_resistor_body():
    layout, top = resistor_layout()
    assert markers.add_extblock(layout) == 1
    block = layout.find_layer(111, 0)
    boxes = [shape.dbox for shape in top.shapes(block).each()]
    assert boxes == [db.DBox(-0.18, -1.18, 0.68, 11.18)]


def test_no_resistor_no_marker():
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 100, 100))
    assert markers.add_extblock(layout) == 0


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "markers.py"), str(tmp_path / "none.gds"),
                             str(tmp_path / "out.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()
