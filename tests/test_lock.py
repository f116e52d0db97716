import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wicktail import lock

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 12.5e-9
VDD = 1.2


def write_record(path, errors, idd=-10e-3, step=5e-12, div_width=None, copies=0, select_at=None):
    """A record with reference edges every PERIOD and divider edges displaced by errors; with copies,
    that many earlier edges where the reference copies the divider 60 ps late, and a select column
    that rises at select_at."""
    cycles = len(errors) + copies
    errors = np.concatenate([np.full(copies, -60e-12), errors])
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    first = 3e-9
    ref_edges = first + PERIOD * np.arange(cycles)
    div_edges = ref_edges + np.asarray(errors)
    width = div_width if div_width is not None else np.full(cycles, PERIOD / 2)

    def square(edges, widths):
        level = np.zeros_like(time)
        for start, high in zip(edges, widths):
            level += np.clip((time - start) / 50e-12 + 0.5, 0, 1) - np.clip((time - start - high) / 50e-12 + 0.5, 0, 1)
        return VDD * level

    table = np.column_stack([
        time,
        square(ref_edges, np.full(cycles, PERIOD / 2)),
        square(div_edges, width),
        np.full_like(time, 0.6),
        np.full_like(time, 0.6),
        np.full_like(time, VDD),
        np.full_like(time, idd),
    ])
    columns = lock.COLUMNS
    if select_at is not None:
        table = np.column_stack([table, VDD * (time >= select_at)])
        columns = lock.SELECTED
    np.savetxt(path, table, header=" ".join(columns), comments="")
    return ref_edges


def run(path):
    return subprocess.run([sys.executable, "-m", "wicktail.lock", str(path)], cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


def test_known_settle_and_hold(tmp_path):
    errors = np.concatenate([np.full(20, -200e-12), np.full(50, 10e-12)])
    write_record(tmp_path / "lock.dat", errors)
    result = figures(run(tmp_path / "lock.dat").stdout)
    assert result["settle_ns"] == pytest.approx(20 * PERIOD * 1e9, abs=0.01)
    assert result["hold_error_ps"] == pytest.approx(10, abs=0.5)
    assert result["initial_error_ps"] == pytest.approx(-200, abs=0.5)
    assert result["settled"] == 1


def test_sign_follows_the_lagging_divider(tmp_path):
    write_record(tmp_path / "lock.dat", np.concatenate([np.full(5, 300e-12), np.zeros(45)]))
    assert figures(run(tmp_path / "lock.dat").stdout)["initial_error_ps"] == pytest.approx(300, abs=0.5)


def test_rising_edges_only(tmp_path):
    # falling edges of div wander by 400 ps; the rising edges carry no error at all
    widths = PERIOD / 2 + 400e-12 * np.sin(np.arange(50))
    write_record(tmp_path / "lock.dat", np.zeros(50), div_width=widths)
    result = figures(run(tmp_path / "lock.dat").stdout)
    assert result["settle_ns"] == 0
    assert result["hold_error_ps"] < 0.5


@pytest.mark.parametrize("pair", [(12e-12, -25e-12), (-25e-12, 12e-12), (25e-12, -12e-12), (-12e-12, 25e-12)])
def test_hold_takes_the_largest_magnitude(tmp_path, pair):
    errors = np.zeros(60)
    errors[-30], errors[-10] = pair
    write_record(tmp_path / "lock.dat", errors)
    assert figures(run(tmp_path / "lock.dat").stdout)["hold_error_ps"] == pytest.approx(25, abs=0.5)


def test_power(tmp_path):
    write_record(tmp_path / "lock.dat", np.zeros(50), idd=-10e-3)
    assert figures(run(tmp_path / "lock.dat").stdout)["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_unsettled_record_prints_no_settling_time(tmp_path):
    errors = np.full(50, 5e-12)
    errors[-1] = 40e-12
    write_record(tmp_path / "lock.dat", errors)
    result = run(tmp_path / "lock.dat")
    assert result.returncode == 0
    assert figures(result.stdout)["settled"] == 0
    assert "settle_ns" not in result.stdout


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "lock.dat", np.zeros(20))
    result = run(tmp_path / "lock.dat")
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("name", ["lock_garbled_value.dat", "lock_wrong_header.dat", "lock_truncated_row.dat", "missing.dat"])
def test_bad_input_fails_without_figures(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""


# SELECT
def test_copied_edges_before_the_train_are_left_out(tmp_path):
    errors = np.concatenate([np.full(20, -200e-12), np.full(50, 10e-12)])
    ref_edges = write_record(tmp_path / "lock.dat", errors, copies=6, select_at=3e-9 + 5.6 * PERIOD)
    result = figures(run(tmp_path / "lock.dat").stdout)
    assert result["initial_error_ps"] == pytest.approx(-200, abs=0.5)
    assert result["settle_ns"] == pytest.approx(20 * PERIOD * 1e9, abs=0.01)
    assert result["cycles"] == 70


def test_copied_edges_count_without_select(tmp_path):
    errors = np.concatenate([np.full(20, -200e-12), np.full(50, 10e-12)])
    write_record(tmp_path / "lock.dat", errors, copies=6)
    result = figures(run(tmp_path / "lock.dat").stdout)
    assert result["initial_error_ps"] == pytest.approx(-60, abs=0.5)
    assert result["cycles"] == 76


@pytest.mark.parametrize("falls", [False, True])
def test_select_that_never_rises_or_falls_again_fails(tmp_path, falls):
    path = tmp_path / "lock.dat"
    write_record(path, np.zeros(50), copies=4, select_at=3e-9 + 3.6 * PERIOD if falls else 1.0)
    if falls:
        rows = np.loadtxt(path, skiprows=1)
        rows[rows[:, 0] > 30 * PERIOD, -1] = 0.0
        np.savetxt(path, rows, header=" ".join(lock.SELECTED), comments="")
    result = run(path)
    assert result.returncode != 0 and result.stdout == ""
