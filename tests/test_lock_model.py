import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wicktail import lock, lock_model, loop_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CODES_DECK = CASES / "lock_deck_codes.sp"
PERIOD = 12.5e-9
VDD = 1.2


# DECK OPERATING POINT
def test_codes_read_from_the_deck():
    point = lock_model.deck_point(CODES_DECK)
    assert (point["band"], point["p"], point["n"], point["ip_code"], point["ii_code"]) == (5, 11, 27, 38, 9)
    assert point["vi_lock_v"] == pytest.approx(0.655)


def test_the_lock_deck_reads():
    point = lock_model.deck_point()
    assert 0 <= point["band"] <= 15 and 16 <= point["n"] <= 31
    assert 0.3 < point["vi_lock_v"] < 0.9


@pytest.mark.parametrize("old, new", [
    ("ref_pfd lo_p lo_n high low", "ref_pfd lo_p lo_n open low"),
    ("+ low late vi_low", "+ late vi_low"),
    (".param vi_lock=0.655\n", ""),
    ("v(xpll.vi)={vi_lock}", "v(xpll.vi)=0.655"),
    ("xhi high vdd_bench 0 sg13g2_tiehi\n", ""),
    ("sg13g2_tielo", "sg13g2_tiehi"),
    ("swing_ok pll", "swing_ok pll_model"),
])
def test_garbled_deck_fails(tmp_path, old, new):
    text = CODES_DECK.read_text()
    assert old in text
    (tmp_path / "lock.sp").write_text(text.replace(old, new))
    with pytest.raises(loop_bench.BenchError):
        lock_model.deck_point(tmp_path / "lock.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        lock_model.deck_point(tmp_path / "lock.sp")


# FIT HELD TO THE DECK
def linear_fit():
    return json.loads((CASES / "loop_bench_fit.json").read_text())


def deck(**changes):
    return dict({"band": 2, "p": 14, "n": 30, "ip_code": 25, "ii_code": 7, "vi_lock_v": 0.63}, **changes)


def test_point_takes_the_deck_codes():
    point = lock_model.lock_point(linear_fit(), deck())
    assert (point["band"], point["n"], point["ip_code"], point["ii_code"]) == (2, 30, 25, 7)
    assert point["vi_lock_v"] == 0.63
    assert point["vi_preset_v"] == pytest.approx(0.65, abs=1e-6)


@pytest.mark.parametrize("changes", [{"band": 3}, {"band": 1}, {"n": 31, "p": 15}])
def test_fit_off_the_deck_point_fails(changes):
    with pytest.raises(loop_bench.BenchError):
        lock_model.lock_point(linear_fit(), deck(**changes))


# STATE AT THE TRAIN
def lock_record(path, drift, errors, copies_late=60e-12):
    """A lock record: a power-up edge, two regular divided edges PERIOD + drift apart that the
    reference copies, then the train 0.5 ns after the next divided edge with select high."""
    regular = [10e-9, 10e-9 + PERIOD + drift]
    train = regular[-1] + PERIOD + drift + 0.5e-9 + PERIOD * np.arange(len(errors))
    div_edges = [2e-9] + regular + list(train + np.asarray(errors))
    ref_edges = [2e-9 + copies_late] + [edge + copies_late for edge in regular] + list(train)
    select_at = regular[-1] + 2e-9
    time = np.arange(0, train[-1] + PERIOD / 2, 5e-12)

    def square(edges):
        level = np.zeros_like(time)
        for start in edges:
            level += np.clip((time - start) / 50e-12 + 0.5, 0, 1) - np.clip((time - start - PERIOD / 2) / 50e-12 + 0.5, 0, 1)
        return VDD * np.minimum(level, 1)

    table = np.column_stack([time, square(ref_edges), square(div_edges), np.full_like(time, 0.6), np.full_like(time, 0.628),
                             np.full_like(time, VDD), np.full_like(time, -7e-3), VDD * (time >= select_at)])
    np.savetxt(path, table, header=" ".join(lock.SELECTED), comments="")
    return train


def settling(first=-469e-12, rate=0.18, cycles=45):
    return first * (1 - rate) ** np.arange(cycles)


@pytest.mark.parametrize("drift", [7.95e-12, -4e-12])
def test_train_state_known(tmp_path, drift):
    train = lock_record(tmp_path / "lock.dat", drift, settling())
    errors, ref_edges, read = lock_model.train_state(lock.read_record(tmp_path / "lock.dat"), 80e6)
    assert read == pytest.approx(drift, abs=0.1e-12)
    assert ref_edges[0] == pytest.approx(train[0], abs=1e-12)
    assert errors[0] == pytest.approx(-469e-12, abs=1e-12)
    assert len(errors) == 45


def test_train_without_two_regular_edges_fails(tmp_path):
    lock_record(tmp_path / "lock.dat", 3.5e-9, settling())
    with pytest.raises(loop_bench.BenchError):
        lock_model.train_state(lock.read_record(tmp_path / "lock.dat"), 80e6)


@pytest.mark.parametrize("late", [116e-12, -40e-12])
def test_copy_lag_known(tmp_path, late):
    train = lock_record(tmp_path / "lock.dat", 7.95e-12, settling(), copies_late=late)
    assert lock_model.copy_lag(lock.read_record(tmp_path / "lock.dat"), train[0], PERIOD) == pytest.approx(late, abs=1e-12)


def test_copy_lag_without_a_copy_fails(tmp_path):
    train = lock_record(tmp_path / "lock.dat", 7.95e-12, settling(), copies_late=4e-9)
    with pytest.raises(loop_bench.BenchError):
        lock_model.copy_lag(lock.read_record(tmp_path / "lock.dat"), train[0], PERIOD)


def test_copy_lag_after_select_fails(tmp_path):
    train = lock_record(tmp_path / "lock.dat", 7.95e-12, settling())
    record = lock.read_record(tmp_path / "lock.dat")
    record["select"] = np.full_like(record["time"], VDD)
    with pytest.raises(loop_bench.BenchError):
        lock_model.copy_lag(record, train[0], PERIOD)


def test_copy_drift_known():
    # 150 and 100 MHz/V, codes 25 and 5, R = 2.5 kOhm, Ci = 12.5 pF, 2.4 GHz. A 100 ps down pulse
    # loses 150e6 * 25 * 41.56 uA * 100 ps * 2.5 kOhm = 0.03896 cycles a cycle, 16.234 ps, and
    # its step of vi 100e6 * 5 * 12.44 uA * 100 ps / 12.5 pF * 12.5 ns = 0.000622 cycles, 0.259 ps.
    fit = linear_fit()
    point = lock_model.lock_point(fit, deck(ii_code=5))
    assert lock_model.copy_drift(fit, point, 100e-12) == pytest.approx(15.975e-12, abs=0.005e-12)
    assert lock_model.copy_drift(fit, point, 200e-12) == pytest.approx(31.950e-12, abs=0.01e-12)
    assert lock_model.copy_drift(fit, point, -100e-12) == pytest.approx(-15.991e-12, abs=0.005e-12)
    assert lock_model.copy_drift(fit, point, 0.0) == 0.0


def test_copy_drift_with_the_charge_gain():
    # A gain of 1.3 up to a 60 ps knee widens a 100 ps pulse to 118 ps and a 200 ps one to 218 ps.
    fit = linear_fit()
    for pump in ("pump_prop", "pump_int"):
        fit[pump].update(charge_gain=1.3, charge_knee_s=60e-12)
    point = lock_model.lock_point(fit, deck(ii_code=5))
    assert lock_model.copy_drift(fit, point, 100e-12) == pytest.approx(1.18 * 15.975e-12, abs=0.006e-12)
    assert lock_model.copy_drift(fit, point, 200e-12) == pytest.approx(1.09 * 31.950e-12, abs=0.012e-12)
    assert lock_model.copy_drift(fit, point, -100e-12) == pytest.approx(-1.18 * 15.991e-12, abs=0.006e-12)
    del fit["pump_int"]["charge_knee_s"]
    with pytest.raises(loop_bench.BenchError):
        lock_model.copy_drift(fit, point, 100e-12)


def test_copy_drift_of_a_falling_band_fails():
    fit = linear_fit()
    point = lock_model.lock_point(fit, deck())
    fit["vco"]["f_vp_hz"] = [row[::-1] for row in fit["vco"]["f_vp_hz"]]
    with pytest.raises(loop_bench.BenchError):
        lock_model.copy_drift(fit, point, 100e-12)


# AGREEMENT OVER THE WINDOW
def test_agreement_known():
    transistors = settling()
    model = transistors.copy()
    model[5] += 0.1 * transistors[0]
    assert lock_model.model_agreement(model, transistors) == pytest.approx(10.0)
    assert lock_model.model_agreement(transistors, model) == pytest.approx(10.0)


def test_agreement_catches_twice_the_loop_gain():
    # Decay of 0.18 a cycle against 0.36: the largest gap is at cycle 3, 0.551 - 0.262.
    assert lock_model.model_agreement(settling(rate=0.36), settling()) == pytest.approx(28.9, abs=0.1)


def test_agreement_looks_only_inside_the_window():
    transistors = settling()
    model = transistors.copy()
    model[40:] = 0.5 * transistors[0]
    assert lock_model.model_agreement(model, transistors) == pytest.approx(0.0)
    assert lock_model.model_agreement(model, transistors, cycles=41) == pytest.approx(50.0, abs=0.1)


def test_opposite_first_errors_fail():
    with pytest.raises(loop_bench.BenchError):
        lock_model.model_agreement(-settling(), settling())


def test_transistor_run_unsettled_in_the_window_fails():
    with pytest.raises(loop_bench.BenchError):
        lock_model.model_agreement(settling(rate=0.02), settling(rate=0.02))


@pytest.mark.parametrize("model, transistors", [
    (settling(cycles=39), settling()),
    (settling(), settling(cycles=39)),
    (np.where(np.arange(45) == 3, np.nan, settling()), settling()),
])
def test_short_or_garbled_responses_fail(model, transistors):
    with pytest.raises(loop_bench.BenchError):
        lock_model.model_agreement(model, transistors)


# POST SCRIPT
def test_missing_record_fails_without_figures(tmp_path):
    run = subprocess.run([sys.executable, "-m", "wicktail.lock_model", str(tmp_path / "lock.dat")], cwd=ROOT,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_fit_without_the_signoff_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(loop_bench.BenchError):
        lock_model.fit_corner(tmp_path / "lock_model")


def signoff_post(monkeypatch, folder, header=None):
    """The variables that signoff gives a deck's post script."""
    (folder / "ihp-sg13g2").mkdir()
    (folder / "cells.spice").write_text(".subckt pll\n.ends\n")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", 1.2), ("SIGNOFF_TEMP", 27),
                        ("SIGNOFF_NETLIST", folder / "cells.spice"), ("SIGNOFF_HEADER", header or folder / "header.spice"),
                        ("PDK_ROOT", folder)):
        monkeypatch.setenv(name, str(value))


def test_fit_writes_the_corner_header_that_signoff_names_but_does_not_write(tmp_path, monkeypatch):
    signoff_post(monkeypatch, tmp_path)
    corner = lock_model.fit_corner(tmp_path / "lock_model")
    assert corner.header == tmp_path / "lock_model" / "header.spice"
    text = corner.header.read_text()
    assert "cornerMOSlv.lib mos_tt" in text and ".temp 27" in text and ".param vdd=1.2" in text
    assert corner.netlist == tmp_path / "cells.spice"


def test_fit_takes_a_header_that_exists(tmp_path, monkeypatch):
    (tmp_path / "given.spice").write_text("* tt\n")
    signoff_post(monkeypatch, tmp_path, header=tmp_path / "given.spice")
    assert lock_model.fit_corner(tmp_path / "lock_model").header == tmp_path / "given.spice"


def test_fit_without_the_cells_fails(tmp_path, monkeypatch):
    signoff_post(monkeypatch, tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(loop_bench.BenchError):
        lock_model.fit_corner(tmp_path / "lock_model")
