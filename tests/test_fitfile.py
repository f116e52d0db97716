import json
import shutil
import subprocess
import sys

import pytest

from wicktail import fitfile

TREE = {"corner": "tt", "vco": {"f_vi_hz": [[2.4e9, 2.41e9], [2.3e9, 2.31e9]]}, "pump_prop": {"r_ohm": 2500}}


def test_items_are_named_by_path_and_keep_their_order():
    text = fitfile.render(TREE)
    assert "real VCO_F_VI_HZ [0:1][0:1] = '{'{2400000000.0, 2410000000.0}, '{2300000000.0, 2310000000.0}};" in text
    assert "localparam real PUMP_PROP_R_OHM = 2500.0;" in text
    assert "CORNER" not in text


@pytest.mark.parametrize("bad", [{"x": [[1, 2], [3]]}, {"x": [1, "a"]}, {"x": []}, {"x": True}])
def test_ragged_or_non_numeric_leaves_fail(bad):
    with pytest.raises(fitfile.FitError):
        fitfile.render(bad)


def test_icarus_reads_the_values(tmp_path):
    (tmp_path / "fit.svh").write_text(fitfile.render(TREE))
    (tmp_path / "t.sv").write_text(
        '`include "fit.svh"\nmodule t;\n  import fit_params::*;\n'
        '  initial #1 $display("%g %g", VCO_F_VI_HZ[1][0], PUMP_PROP_R_OHM);\nendmodule\n')
    assert shutil.which("iverilog"), "iverilog is not installed"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "t.vvp"), str(tmp_path / "t.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True, check=True).stdout
    assert out.split()[:2] == ["2.3e+09", "2500"]


def test_missing_or_garbled_json_exits_non_zero(tmp_path):
    garbled = tmp_path / "fit.json"
    garbled.write_text('{"vco": {"f_vi_hz": [1, 2')
    for source in (garbled, tmp_path / "absent.json"):
        result = subprocess.run([sys.executable, "-m", "wicktail.fitfile", str(source), str(tmp_path / "fit.svh")],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert not (tmp_path / "fit.svh").exists()
