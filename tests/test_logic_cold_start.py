import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tb" / "run_cold_start.sh"
FIT = CASES / "logic_fit_tt.json"
FREF = 80e6

# Start-up, four search steps, the neighbour and two trim counts end at the close near
# cycle 4930 of 12.5 ns, and the loop then acquires within a few microseconds.
CLOSE_US = 61.6
ACQUIRE_US = 8.0


def make_fit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "-m", "wicktail.fitfile", str(FIT), str(folder / "fit.svh")], cwd=ROOT, check=True)
    return folder


def run(fit_folder, build_folder, *plusargs):
    return subprocess.run([str(SCRIPT), str(fit_folder), str(build_folder), *plusargs],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            result[name.strip()] = float(value)
    return result


def expected(n):
    """Nearest band at vmid, and the trim difference and Ip code that the fit implies for it."""
    fit = json.loads(FIT.read_text())
    vco, pump = fit["vco"], fit["pump_prop"]
    band = min(range(16), key=lambda b: abs(vco["f_vi_hz"][b][3] - n * FREF))
    swing = pump["vp_trim_up_v"] - pump["vp_trim_dn_v"]
    difference = vco["kvp_trim_chord_hz_per_v"][band] * swing * 1024 / (16 * FREF)
    unit = 0.5 * (pump["unit_up_a"] + pump["unit_dn_a"])
    code = 2 * math.pi * 2e6 * n / (vco["kvp_hz_per_v"][band] * unit * pump["r_ohm"])
    return band, difference, code


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cold_start")
    return make_fit(folder / "fit"), folder / "build"


@pytest.mark.parametrize("n", [30, 31])
def test_cold_start_known_answer(built, n):
    result = run(*built, f"+n={n}")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    band, difference, code = expected(n)
    assert CLOSE_US < found["lock_time_us"] < CLOSE_US + ACQUIRE_US
    assert found["band"] == band
    assert abs(found["trim_diff"] - difference) <= 2
    assert abs(found["ip_code"] - code) <= 0.1 * code + 1
    assert found["search_fail"] == 0 and found["trim_fail"] == 0


def test_targets_take_different_bands():
    assert expected(31)[0] < expected(30)[0]


def test_forced_band_stops_at_close(built):
    result = run(*built, "+n=30", "+band=3")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "lock_time_us" not in found
    assert found["band"] == 3
    assert found["search_fail"] == 1


def test_unreachable_target_fails_without_figures(built):
    result = run(*built, "+n=27")
    assert result.returncode != 0
    assert "lock_time_us" not in figures(result.stdout)


def test_modulus_out_of_range_fails(built):
    result = run(*built, "+n=15")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_fit_fails(tmp_path):
    result = run(tmp_path / "nofit", tmp_path / "build", "+n=30")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_garbled_fit_fails(tmp_path):
    folder = make_fit(tmp_path / "fit")
    text = (folder / "fit.svh").read_text()
    (folder / "fit.svh").write_text(text[: len(text) // 2])
    result = run(folder, tmp_path / "build", "+n=30")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
