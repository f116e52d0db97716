import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_tables.py"
spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CONFIG = """
[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"

[[spec]]
name = "swing"
figure = "vco_start.vco_swing_v"
min = 0.6
unit = "V"
samples = 3

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
corners = ["tt"]
"""
VALUES = """row,where,value,unit,netlist
jitter,tt,0.96,ps,schematic
jitter,ss_hot,0.57,ps,schematic
jitter,ff_cold,1.05,ps,schematic
swing,tt sample 1,0.71,V,schematic
swing,tt sample 2,0.65,V,schematic
swing,tt sample 3,0.69,V,schematic
swing,ss_hot,0.67,V,schematic
swing,ff_cold,0.80,V,schematic
power,tt,8.6,mW,schematic
"""


def build(tmp_path, values=VALUES, config=CONFIG):
    (tmp_path / "c.toml").write_text(config)
    (tmp_path / "v.csv").write_text(values)
    return tables.main(["x", str(tmp_path / "v.csv"), "run R", str(tmp_path / "o.rst"), str(tmp_path / "c.toml")])


def cells(tmp_path, row):
    lines = (tmp_path / "o.rst").read_text().splitlines()
    start = lines.index(f"   * - {row}")
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


def test_corners_in_order_with_limit_and_source(tmp_path):
    assert build(tmp_path) == 0
    assert cells(tmp_path, "jitter") == ["≤ 1.5 ps", "0.96", "0.57", "1.05",
                                         "model, fitted to schematic block decks with the bank extracted"]


def test_worst_sample_follows_the_bound(tmp_path):
    assert build(tmp_path) == 0
    assert cells(tmp_path, "swing")[1] == "0.65 (worst of 3)"
    maxed = CONFIG.replace("min = 0.6", "max = 0.9")
    assert build(tmp_path, config=maxed) == 0
    assert cells(tmp_path, "swing")[1] == "0.71 (worst of 3)"


def test_row_of_one_corner(tmp_path):
    assert build(tmp_path) == 0
    assert cells(tmp_path, "power")[1:4] == ["8.6", "(not a corner of this row)", "(not a corner of this row)"]


def test_row_without_value_fails(tmp_path):
    assert build(tmp_path, values="\n".join(VALUES.splitlines()[:-1]) + "\n") == 1


def test_garbled_value_fails(tmp_path):
    assert build(tmp_path, values=VALUES.replace("0.57", "fast")) == 1


def test_unknown_corner_fails(tmp_path):
    assert build(tmp_path, values=VALUES.replace("ss_hot,0.67", "nokit,0.67")) == 1


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    assert tables.main(["x", str(tmp_path / "none.csv"), "R", str(tmp_path / "o.rst"), str(tmp_path / "c.toml")]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    samples = [0.65, 0.71] if order else [0.71, 0.65]
    assert tables.worst({"min": 0.6}, samples) == 0.65
    assert tables.worst({"max": 0.9}, samples) == 0.71
