import importlib.util
import json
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


BLOCKS = ["vco", "lo_buffer", "mmd", "pfd", "pump_prop", "pump_int", "bias"]
CORNER_VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}


def write_run(folder, values=VALUES, noise_off=-95.0):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(values)
    for corner, vdd in CORNER_VDD.items():
        model = folder / "spec" / "model" / corner
        (model / "noise_n30").mkdir(parents=True, exist_ok=True)
        fit = {"vdd_v": vdd, **{block: {"current_a": 1e-3 * (index + 1)} for index, block in enumerate(BLOCKS)}}
        (model / "fit.json").write_text(json.dumps(fit))
        (model / "noise_n30" / "noise.json").write_text(json.dumps(
            {"vco_pn_1mhz_dbc": -103.0, "vco_pn_1mhz_nofilter_dbc": noise_off}))
    (folder / "spec" / "flow" / "tt").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "flow" / "tt" / "command.log").write_text("violations = 0\npower_mw = 2.730\n")


def build(tmp_path, values=VALUES, config=CONFIG):
    (tmp_path / "c.toml").write_text(config)
    write_run(tmp_path / "run", values)
    return tables.main(["x", str(tmp_path / "run"), "run R", str(tmp_path / "o.rst"), str(tmp_path / "c.toml")])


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
    assert build(tmp_path) == 0
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert tables.main(["x", str(tmp_path / "run"), "R", str(tmp_path / "o.rst"), str(tmp_path / "c.toml")]) == 1


# POWER AND FILTER TABLES
def test_power_is_current_times_supply(tmp_path):
    write_run(tmp_path)
    text = tables.power_table(tmp_path, "R")
    lines = text.splitlines()
    row = lines.index("   * - proportional pump")
    assert lines[row + 1:row + 4] == ["     - 6.00", "     - 5.70", "     - 6.30"]
    total = lines.index("   * - analog blocks together")
    assert lines[total + 1] == "     - 33.60"
    assert "     - 2.73" in lines


def test_filter_benefit_is_off_minus_on(tmp_path):
    write_run(tmp_path, noise_off=-95.0)
    lines = tables.filter_table(tmp_path, "R").splitlines()
    row = lines.index("   * - ss_hot")
    assert lines[row + 1:row + 4] == ["     - -103.0", "     - -95.0", "     - 8.0"]


def test_missing_filter_off_figure_fails(tmp_path):
    write_run(tmp_path, noise_off=None)
    with pytest.raises(tables.TableError):
        tables.filter_table(tmp_path, "R")


def test_missing_fit_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "model" / "ff_cold" / "fit.json").unlink()
    with pytest.raises(tables.TableError):
        tables.power_table(tmp_path, "R")


def test_controller_power_read_once(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "spec" / "flow" / "tt" / "command.log"
    log.write_text("power_mw = 2.7\npower_mw = 2.8\n")
    with pytest.raises(tables.TableError):
        tables.power_table(tmp_path, "R")
    log.write_text("power_mw = lots\n")
    with pytest.raises(tables.TableError):
        tables.power_table(tmp_path, "R")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    samples = [0.65, 0.71] if order else [0.71, 0.65]
    assert tables.worst({"min": 0.6}, samples) == 0.65
    assert tables.worst({"max": 0.9}, samples) == 0.71
