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


def make_fit(folder, tree=None):
    folder.mkdir(parents=True, exist_ok=True)
    source = FIT
    if tree is not None:
        source = folder / "fit.json"
        source.write_text(json.dumps(tree))
    subprocess.run([sys.executable, "-m", "wicktail.fitfile", str(source), str(folder / "fit.svh")], cwd=ROOT, check=True)
    return folder


# BAD BANKS
# Bands 0 to 9 raised by 15 MHz and 10 to 15 lowered by 35 MHz leave 2400 MHz (N = 30) between
# bands 9 and 10.
def gapped_fit():
    tree = json.loads(FIT.read_text())
    for band in range(16):
        shift = 15e6 if band < 10 else -35e6
        for key in ("f_vi_hz", "f_vp_hz"):
            tree["vco"][key][band] = [value + shift for value in tree["vco"][key][band]]
    return tree


# Bank bits 1 and 2 swapped, so that codes 9 and 12 hold the two bands around 2400 MHz.
def swapped_fit():
    tree = json.loads(FIT.read_text())
    vco = tree["vco"]

    def physical(code):
        return (code & 0b1001) | ((code >> 1) & 1) << 2 | ((code >> 2) & 1) << 1

    for key, value in vco.items():
        if isinstance(value, list) and len(value) == 16 and key not in ("vi_v", "vp_v"):
            vco[key] = [value[physical(code)] for code in range(16)]
    return tree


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
    code = 2 * math.pi * 2e6 * n / (vco["kvp_hz_per_v"][band] * unit * pump["charge_gain"] * pump["r_ohm"])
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


def test_cold_start_reports_its_lock(built):
    found = figures(run(*built, "+n=30").stdout)
    assert found["locked"] == 1 and found["settled"] == 1 and found["railed"] == 0
    assert found["lock_time_us"] < found["watch_us"]
    fit = json.loads(FIT.read_text())
    assert fit["vi_window"]["low_v"] < found["vi_v"] < fit["vi_window"]["high_v"]


def test_unreachable_target_ends_with_search_fail(built):
    result = run(*built, "+n=27")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "lock_time_us" not in found
    assert found["search_fail"] == 1 and found["locked"] == 0 and found["settled"] == 0
    assert found["band"] == 15
    assert CLOSE_US < found["watch_us"] < CLOSE_US + ACQUIRE_US


# vi held above the window leaves the search a band it passes, and the integrator then rails.
def test_railed_integrator_ends_the_watch(built):
    result = run(*built, "+n=30", "+vi_pin=1.0")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "lock_time_us" not in found
    assert found["search_fail"] == 0 and found["railed"] == 1 and found["locked"] == 0
    assert CLOSE_US < found["watch_us"] < CLOSE_US + ACQUIRE_US


def test_gap_between_bands_ends_with_search_fail(tmp_path):
    folder = make_fit(tmp_path / "fit", gapped_fit())
    result = run(folder, tmp_path / "build", "+n=30")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "lock_time_us" not in found
    assert found["search_fail"] == 1 and found["locked"] == 0
    assert found["band"] in (9, 10)


def test_gap_keeps_the_other_target(tmp_path):
    folder = make_fit(tmp_path / "fit", gapped_fit())
    found = figures(run(folder, tmp_path / "build", "+n=31").stdout)
    assert found["search_fail"] == 0 and found["locked"] == 1
    assert found["band"] == 7


# The search at N = 30 ends in code 9, 16 MHz above the target at vmid, within the mean
# tolerance, so the loop locks there with vi well below vmid.
def test_swapped_bits_lock_near_the_window_edge(tmp_path):
    folder = make_fit(tmp_path / "fit", swapped_fit())
    result = run(folder, tmp_path / "build", "+n=30")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["band"] == 9 and found["search_fail"] == 0
    assert found["locked"] == 1 and CLOSE_US < found["lock_time_us"]
    assert found["vi_v"] < 0.5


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
