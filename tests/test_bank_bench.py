import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bank.sp"
STANDINS = ROOT / "tests" / "cases" / "bank_ideal.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
OMEGA = 2 * math.pi * 2.44e9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, c_tank="1p", r_tank="2609", c_single="0", standins=True):
    deck = DECK.read_text()
    include = f".include {STANDINS}" if standins else ".include missing_bias.spice"
    deck = deck.replace(".include build/xschem/bias.spice", include, 1)
    params = f".param vdd=1.2 c_tank={c_tank} r_tank={r_tank} c_single={c_single}\n"
    lines = deck.split("\n")
    lines.insert(1, params)
    text = "\n".join(lines)
    # The pump reference diodes are kit devices; the stand-in bias takes no load.
    text = re.sub(r"(?m)^xpump_[pi] .*$", "", text)
    path = tmp_path / "bank.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result, dict((name, float(value)) for name, value in FIGURE.findall(result.stdout))


def test_known_q_and_capacitance(tmp_path):
    result, figures = run_deck(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["q_all_in"] == pytest.approx(OMEGA * 1e-12 * 2609, rel=0.01)
    assert figures["c_diff_ff"] == pytest.approx(1000, rel=0.01)


def test_lossier_bank_reads_lower(tmp_path):
    _, figures = run_deck(tmp_path, r_tank="1304.5")
    assert figures["q_all_in"] == pytest.approx(20.0, rel=0.01)


def test_single_ended_capacitor_counts_a_quarter(tmp_path):
    _, figures = run_deck(tmp_path, c_tank="1p", c_single="400f")
    assert figures["c_diff_ff"] == pytest.approx(1100, rel=0.01)


def test_missing_bias_fails(tmp_path):
    result, figures = run_deck(tmp_path, standins=False)
    assert "q_all_in" not in figures
