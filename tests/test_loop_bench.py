import json
import os
from pathlib import Path

import numpy as np
import pytest

from wicktail import blocks, fit, lock, loop_bench, model_bench
from wicktail.fit import FitError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 12.5e-9
VDD = 1.2
START = 20e-9


def square(time, edges, width=PERIOD / 2):
    level = np.zeros_like(time)
    for start in edges:
        level += np.clip((time - start) / 50e-12 + 0.5, 0, 1) - np.clip((time - start - width) / 50e-12 + 0.5, 0, 1)
    return VDD * level


def record(ref_edges, div_edges, end, idd=-10e-3, step=5e-12):
    time = np.arange(0, end, step)
    return {
        "time": time,
        "ref": square(time, ref_edges),
        "div": square(time, div_edges),
        "vp": np.full_like(time, 0.6),
        "vi": np.full_like(time, 0.6),
        "vdd": np.full_like(time, VDD),
        "idd": np.full_like(time, idd),
    }


def cycles_record(errors, drop=None, extra=None, swap=False, early=-17e-9):
    """Ten-cycle record: a power-up edge met by a short clearing pulse, then the train from START
    with div edges at ref + error."""
    ref_edges = START + PERIOD * np.arange(len(errors))
    div_edges = list(ref_edges + np.asarray(errors))
    if drop is not None:
        del div_edges[drop]
    data = record(ref_edges, div_edges, START + PERIOD * (len(errors) + 0.5) + 1e-9)
    data["ref"] += square(data["time"], [START + early + 0.01e-9], width=0.5e-9)
    data["div"] += square(data["time"], [START + early], width=0.5e-9)
    if extra is not None:
        data["div"] += square(data["time"], [extra], width=2e-9)
    data["ref"], data["div"] = np.minimum(data["ref"], VDD), np.minimum(data["div"], VDD)
    if swap:
        data["ref"], data["div"] = data["div"], data["ref"]
    return data


# TEN CYCLES
def correcting(offset=-100e-12, rate=0.15):
    return offset * (1 - rate) ** np.arange(10)


def test_count_in_lock_is_zero():
    figures, errors = loop_bench.ten_cycles(cycles_record(correcting()), START)
    assert figures["count_error"] == 0
    assert errors[0] == pytest.approx(-100e-12, abs=1e-12)


def test_missing_divided_edge_counts_minus_one():
    figures, _ = loop_bench.ten_cycles(cycles_record(correcting(), drop=5), START)
    assert figures["count_error"] == -1
    assert figures["correction_sign"] == 1


def test_extra_divided_edge_counts_plus_one():
    figures, _ = loop_bench.ten_cycles(cycles_record(correcting(), extra=START + 4 * PERIOD + 8e-9), START)
    assert figures["count_error"] == 1


def test_edges_before_the_train_are_not_counted():
    figures, _ = loop_bench.ten_cycles(cycles_record(correcting(), extra=START - 8e-9), START)
    assert figures["count_error"] == 0
    figures, _ = loop_bench.ten_cycles(cycles_record(correcting(), early=-5e-9), START)
    assert figures["count_error"] == 0
    figures, _ = loop_bench.ten_cycles(cycles_record(correcting(), early=-5e-9, extra=START - 2.4e-9), START)
    assert figures["count_error"] == 1


def test_correction_sign_right_and_wrong():
    assert loop_bench.ten_cycles(cycles_record(correcting()), START)[0]["correction_sign"] == 1
    assert loop_bench.ten_cycles(cycles_record(correcting(rate=-0.05)), START)[0]["correction_sign"] == -1


@pytest.mark.parametrize("offset", [-100e-12, 100e-12])
def test_correction_sign_either_offset(offset):
    assert loop_bench.correction_sign(correcting(offset)) == 1
    assert loop_bench.correction_sign(correcting(offset, rate=-0.05)) == -1
    assert loop_bench.correction_sign(np.full(10, offset)) == 0


def drifting(offset, gain, drift=30e-12):
    errors = [offset]
    for _ in range(9):
        errors.append(errors[-1] * (1 + gain) + drift)
    return np.array(errors)


@pytest.mark.parametrize("drift", [20e-12, -20e-12])
def test_correction_sign_with_a_frequency_offset(drift):
    # A preset off frequency drifts the error on its own, which must not read as a correction.
    assert loop_bench.correction_sign(drifting(-100e-12, -0.3, drift)) == 1
    assert loop_bench.correction_sign(drifting(-100e-12, 0.0, drift)) == 0
    assert loop_bench.correction_sign(drifting(-100e-12, 0.1, drift)) == -1


def test_swapped_reference_and_divider_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.ten_cycles(cycles_record(correcting(), swap=True), START)


def test_power_over_the_ten_cycles():
    figures, _ = loop_bench.ten_cycles(cycles_record(correcting()), START)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_short_cycles_record_fails():
    data = cycles_record(correcting())
    keep = data["time"] < START + 8 * PERIOD
    with pytest.raises(loop_bench.BenchError):
        loop_bench.ten_cycles({name: values[keep] for name, values in data.items()}, START)


# SETTLING
def settling_record(errors):
    ref_edges = 5e-9 + PERIOD * np.arange(len(errors))
    return record(ref_edges, ref_edges + np.asarray(errors), ref_edges[-1] + PERIOD)


def test_settle_time_known():
    errors = np.concatenate([np.linspace(-500e-12, -40e-12, 20), np.full(45, 10e-12)])
    settle_ns, response, _ = loop_bench.settling(settling_record(errors))
    assert settle_ns == pytest.approx(20 * PERIOD * 1e9, abs=0.01)
    assert response[0] == pytest.approx(-500e-12, abs=1e-12)


def test_settle_needs_forty_cycles_after():
    errors = np.concatenate([np.linspace(-500e-12, -40e-12, 20), np.full(30, 10e-12)])
    assert loop_bench.settling(settling_record(errors))[0] is None
    errors = np.concatenate([np.linspace(-500e-12, -40e-12, 20), np.full(50, -38e-12)])
    assert loop_bench.settling(settling_record(errors))[0] is None


def test_settle_rejects_a_wrong_step():
    errors = np.concatenate([np.linspace(-250e-12, -40e-12, 20), np.full(45, 10e-12)])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.settling(settling_record(errors))


# MODEL AGAINST TRANSISTORS
def test_response_difference_known():
    base = -500e-12 * 0.9 ** np.arange(100)
    other = base.copy()
    other[30] += 0.1 * -500e-12
    assert loop_bench.response_difference(base, other, 100) == pytest.approx(10.0, rel=1e-6)
    assert loop_bench.response_difference(other, base, 100) == pytest.approx(10.0, rel=1e-6)
    assert loop_bench.response_difference(base, other, 30) == pytest.approx(0.0, abs=1e-9)


def test_response_difference_normalises_each_by_its_first_error():
    base = -500e-12 * 0.9 ** np.arange(10)
    assert loop_bench.response_difference(base, base / 5, 10) == pytest.approx(0.0, abs=1e-9)
    assert loop_bench.response_difference(base, -500e-12 * 0.8 ** np.arange(10), 10) == pytest.approx(
        100 * np.max(0.9 ** np.arange(10) - 0.8 ** np.arange(10)), rel=1e-6)


@pytest.mark.parametrize("settle_pct,cycles_pct", [(5, 15), (15, 5)])
@pytest.mark.parametrize("order", [0, 1])
def test_step_error_takes_the_larger(settle_pct, cycles_pct, order):
    model_step = -500e-12 * 0.9 ** np.arange(100)
    settle = model_step.copy()
    settle[50] += settle_pct / 100 * -500e-12
    model_offset = -100e-12 * 0.9 ** np.arange(10)
    cycles = model_offset.copy()
    cycles[5] += cycles_pct / 100 * -100e-12
    if order:
        model_step, settle, model_offset, cycles = settle, model_step, cycles, model_offset
    assert loop_bench.step_error(model_step, settle, model_offset, cycles) == pytest.approx(15.0, rel=1e-6)


@pytest.mark.parametrize("response", [np.zeros(100), np.full(50, -1e-10), np.r_[-5e-10, np.full(99, np.nan)]])
def test_bad_responses_fail(response):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.response_difference(response, -5e-10 * 0.9 ** np.arange(100), 100)


def model_text(errors, drift=0.0):
    lines = []
    free = 1.0e6 - 12500.0 * np.arange(3, 0, -1) * (1 + drift / PERIOD)
    lines += [f"edge copy {edge:.3f}" for edge in free]
    div = 1.0e6 + 12500.0 * np.arange(len(errors))
    for k, error in enumerate(errors):
        lines.append(f"edge div {div[k]:.3f}")
        lines.append(f"edge ref {div[k] - error * 1e12:.3f}")
    return "start vp 0.6 vi 0.6 vref 0.6\n" + "\n".join(lines) + "\n"


def test_model_edges_read():
    errors = -500e-12 * 0.9 ** np.arange(12)
    read, copied = loop_bench.model_errors(model_text(errors, drift=2e-12), 0, 500e-12, 12)
    assert read == pytest.approx(errors, abs=1e-14)
    assert len(copied) == 3 and copied[-1] == pytest.approx(1e-6 - 12.502e-9, abs=1e-15)
    assert loop_bench.edge_drift(copied, PERIOD) == pytest.approx(2e-12, abs=2e-15)


def test_model_edges_read_with_the_reference_early():
    errors = 100e-12 * 0.8 ** np.arange(12)
    read, _ = loop_bench.model_errors(model_text(errors), 0, -100e-12, 12)
    assert read == pytest.approx(errors, abs=1e-14)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.model_errors(model_text(errors), 0, 100e-12, 12)


# PRESET DRIFT
TRAIN = 40e-9


def drift_record(drift, errors=None, regular=2, stray=True, missing=False):
    """Ten-cycle record as the deck writes it: a power-up edge, regular divided edges a divided
    period of PERIOD + drift apart with the reference following them, then the train from TRAIN."""
    errors = correcting() if errors is None else np.asarray(errors)
    first = TRAIN + errors[0]
    before = [first - k * (PERIOD + drift) for k in range(regular, 0, -1)]
    if stray:
        before = [before[0] - 8e-9] + before
    if missing:
        before = before[:-1]
    train = TRAIN + PERIOD * np.arange(len(errors))
    return record(before + list(train), before + list(train + errors), TRAIN + PERIOD * 10.5 + 1e-9)


@pytest.mark.parametrize("drift", [3e-12, -4.5e-12, 0.0])
def test_drift_from_the_divided_edges_known(drift):
    assert loop_bench.preset_drift(drift_record(drift), TRAIN, 80e6) == pytest.approx(drift, abs=0.05e-12)


def test_slow_divider_drifts_late():
    # A divided clock 1 MHz (of 2.4 GHz) slow lags by about 5.2 ps more each reference cycle.
    slow = 30 / (2.4e9 - 1e6)
    assert loop_bench.edge_drift([0.0, slow], PERIOD) == pytest.approx(5.21e-12, abs=0.01e-12)
    assert loop_bench.edge_drift([0.0, 30 / (2.4e9 + 1e6)], PERIOD) == pytest.approx(-5.20e-12, abs=0.01e-12)


@pytest.mark.parametrize("data", [
    drift_record(3e-12, regular=1, stray=False),
    drift_record(3e-12, regular=1),
    drift_record(3e-12, regular=3, missing=True),
])
def test_drift_needs_two_regular_edges_just_before_the_train(data):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.preset_drift(data, TRAIN, 80e6)


@pytest.mark.parametrize("edges", [[0.0], [0.0, 4e-9], [0.0, 25e-9], [0.0, np.nan], []])
def test_bad_drift_edges_fail(edges):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.edge_drift(edges, PERIOD)


def test_vi_for_a_drift_known():
    # 100 MHz/V in vi and 2400 MHz at 0.65 V: a 5 ps drift is 0.960 MHz slow, 9.60 mV lower.
    fit = linear_fit()
    point = loop_bench.operating_point(fit, trim_code=24)
    assert loop_bench.drift_preset(fit, point, 0.0) == pytest.approx(0.65, abs=1e-9)
    assert loop_bench.drift_preset(fit, point, 5e-12) == pytest.approx(0.65 - 0.0095962, abs=1e-6)
    assert loop_bench.drift_preset(fit, point, -5e-12) == pytest.approx(0.65 + 0.0096038, abs=1e-6)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.drift_preset(fit, point, 200e-12)


def test_sign_with_the_drift_taken_out():
    # The late run of a CI run at ff_cold (ps) with the drift that its early run showed.
    late = 1e-12 * np.array([-100.0, -96.2, -87.0, -76.9, -67.4, -58.6, -50.6, -43.5, -37.0, -31.2])
    assert loop_bench.correction_sign(late) == 0
    assert loop_bench.drifted_sign(late, 4.5e-12) == 1
    growing = -100e-12 * 1.1 ** np.arange(10)
    assert loop_bench.drifted_sign(growing, 0.0) == -1
    assert loop_bench.drifted_sign(growing, -20e-12) == -1


def test_drifted_sign_of_the_single_run_at_ff_cold():
    # The ten cycles of a CI run at ff_cold (ps), drift -6.42 ps a cycle read before the train. A
    # constant fitted again on the drift-free errors read a gain of -0.015, under the bar.
    run = 1e-12 * np.array([-97.80, -92.78, -84.61, -75.97, -67.67, -60.02, -53.07, -46.66, -40.95, -35.75])
    assert loop_bench.drifted_sign(run, -6.42e-12) == 1


@pytest.mark.parametrize("drift", [20e-12, -20e-12])
def test_drifted_sign_with_a_known_drift(drift):
    assert loop_bench.drifted_sign(drifting(-100e-12, -0.3, drift), drift) == 1
    assert loop_bench.drifted_sign(drifting(-100e-12, 0.0, drift), drift) == 0
    assert loop_bench.drifted_sign(drifting(-100e-12, 0.1, drift), drift) == -1


# LOCKING BAND
def test_locking_band_from_a_known_tank():
    # 1/f^2 linear in the code: f = 2.7 GHz / sqrt(1 + 0.02 code)
    curve = {code: 2.7e9 / np.sqrt(1 + 0.02 * code) for code in (0, 5, 10, 15)}
    band, predicted = loop_bench.locking_band(curve, 2.4e9)
    exact = 2.7e9 / np.sqrt(1 + 0.02 * np.arange(16))
    assert band == int(np.argmin(np.abs(exact - 2.4e9))) == 13
    assert predicted == pytest.approx(exact, rel=1e-9)
    assert loop_bench.locking_band(curve, 2.6e9)[0] == int(np.argmin(np.abs(exact - 2.6e9))) == 4


@pytest.mark.parametrize("curve", [
    {0: 2.6e9, 5: 2.5e9},
    {0: 2.4e9, 5: 2.5e9, 10: 2.3e9},
    {0: 2.6e9, 5: -2.5e9, 10: 2.3e9},
])
def test_locking_band_bad_scans_fail(curve):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.locking_band(curve, 2.4e9)


def scan_table(frequencies, plateaus, vi=0.6, vp=0.6, step=5e-12):
    time = np.arange(0, plateaus[-1][2] + step / 2, step)
    phase = np.zeros_like(time)
    start = 0.0
    for band, _, end in plateaus:
        mask = (time > start) & (time <= end)
        phase[mask] = 2 * np.pi * frequencies[band] * (time[mask] - start)
        start = end
    return {"time": time, "vd": np.sin(phase + 0.1), "v(vi)": np.full_like(time, vi), "v(vp)": np.full_like(time, vp)}


TAPS = {"vlo_v": 0.3, "vmid_v": 0.6, "vhi_v": 0.9, "vref_v": 0.6}


def test_scan_frequencies_known():
    plateaus = loop_bench.scan_plateaus()
    frequencies = {0: 2.7e9, 5: 2.55e9, 10: 2.41e9, 15: 2.3e9}
    read = loop_bench.scan_frequencies(scan_table(frequencies, plateaus), TAPS, plateaus)
    assert {band: read[band] for band in frequencies} == pytest.approx(frequencies, rel=2e-4)


def test_scan_with_control_nodes_off_target_fails():
    plateaus = loop_bench.scan_plateaus()
    frequencies = {0: 2.7e9, 5: 2.55e9, 10: 2.41e9, 15: 2.3e9}
    with pytest.raises(loop_bench.BenchError):
        loop_bench.scan_frequencies(scan_table(frequencies, plateaus, vi=0.62), TAPS, plateaus)
    short = [(band, point, end) for band, point, end in plateaus[:-1]] + [(15, "mid", plateaus[-1][2] + 5e-9)]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.scan_frequencies(scan_table(frequencies, plateaus), TAPS, short)


def test_one_band_fit_keeps_the_band_code():
    fit = linear_fit()
    whole = loop_bench.operating_point(fit, trim_code=24)
    narrow = json.loads(json.dumps(fit))
    for key, value in fit["vco"].items():
        if isinstance(value, list) and len(value) == len(fit["vco"]["f_vi_hz"]):
            narrow["vco"][key] = [value[whole["band"]]]
    narrow["vco"]["bands"] = [whole["band"]]
    point = loop_bench.operating_point(narrow, trim_code=24)
    assert (point["band"], point["row"]) == (whole["band"], 0)
    assert point["vi_preset_v"] == pytest.approx(whole["vi_preset_v"], abs=1e-9)
    narrow["vco"]["bands"] = [whole["band"], 3]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.operating_point(narrow, trim_code=24)


@pytest.mark.parametrize("text,status", [
    (model_text(-500e-12 * 0.9 ** np.arange(12)), 1),
    ("ERROR: vco_model.sv:121: vp outside\n" + model_text(-500e-12 * 0.9 ** np.arange(12)), 0),
    (model_text(-500e-12 * 0.9 ** np.arange(8)), 0),
    (model_text(+500e-12 * 0.9 ** np.arange(12)), 0),
    ("edge ref 1000.0\nedge ref garbled\n", 0),
    ("", 0),
])
def test_bad_model_runs_fail(text, status):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.model_errors(text, status, 500e-12, 12)


# OPERATING POINT FROM THE FIT
def linear_fit():
    return json.loads((CASES / "loop_bench_fit.json").read_text())


def test_band_preset_and_code_known():
    point = loop_bench.operating_point(linear_fit(), trim_code=24)
    assert (point["band"], point["p"], point["ip_code"], point["ii_code"]) == (2, 14, 24, 5)
    assert point["vi_preset_v"] == pytest.approx(0.65, abs=1e-6)


@pytest.mark.parametrize("text, ratio", [
    ("parameter real CHORD_RATIO = 0.83,\n  parameter real CHARGE_GAIN = 1.25\n", 0.664),
    ("parameter real CHARGE_GAIN = 2.0,\n  parameter real CHORD_RATIO = 0.9\n", 0.45),
])
def test_trim_ratio_reads_both_constants(tmp_path, text, ratio):
    (tmp_path / "control.sv").write_text(text)
    assert loop_bench.trim_ratio(tmp_path / "control.sv") == pytest.approx(ratio)


@pytest.mark.parametrize("text", ["parameter real CHORD_RATIO = 0.83\n", "parameter real CHARGE_GAIN = 1.25\n",
                                  "parameter real CHORD_RATIO = 0.83,\n  parameter real CHARGE_GAIN = 0.0\n"])
def test_trim_ratio_needs_both_constants(tmp_path, text):
    (tmp_path / "control.sv").write_text(text)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.trim_ratio(tmp_path / "control.sv")


STEPPING = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xint.xn\n"
            "Warning: singular matrix:  check node xpfd.up_mid\n")
# An OSDI debug line left without its newline, with ngspice's warning printed after it
DEBUG_LINE = "OSDI(debug) n.xbias.xrs.nr1: WARNING: V(i1,c) voltage is greater than specified by"


@pytest.mark.parametrize("log, fatal", [
    (STEPPING + "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 32445\n", 0),
    (STEPPING + "Warning: Dynamic gmin stepping failed\n", 2),
    (STEPPING + "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node vp\n", 1),
    (STEPPING + "Error: no such vector\nNote: Dynamic gmin stepping completed\n", 1),
    ("Warning: singular matrix:  check node xint.xn\n", 1),
    (STEPPING + DEBUG_LINE + "Warning: singular matrix:  check node x211#NOI\nNote: Dynamic gmin stepping completed\n", 0),
    (STEPPING + DEBUG_LINE + "Warning: singular matrix:  check node x211#NOI\nWarning: Dynamic gmin stepping failed\n", 3),
    ("Note: Dynamic gmin stepping completed\n" + DEBUG_LINE + "Warning: singular matrix:  check node x211#NOI\n", 1),
])
def test_singular_matrix_only_passes_inside_completed_gmin_stepping(log, fatal):
    assert len(loop_bench.fatal_lines(log)) == fatal


def test_trim_code_known():
    # 150 MHz/V and two units of 0.105 V: 2 pi 2 MHz 30 / (150e6 * 0.105) = 23.9
    assert loop_bench.trimmed_ip_code(linear_fit(), 2, 30, ratio=1.0) == 24
    fit = linear_fit()
    fit["vco"]["f_vp_hz"] = [[2 * (value - row[2]) + row[2] for value in row] for row in fit["vco"]["f_vp_hz"]]
    assert loop_bench.trimmed_ip_code(fit, 2, 30, ratio=1.0) == 12


def test_band_that_cannot_reach_fails():
    fit = linear_fit()
    vi = fit["vco"]["vi_v"]
    fit["vco"]["f_vi_hz"] = [[row[3] + 1e6 * (v - 0.6) for v in vi] for row in fit["vco"]["f_vi_hz"]]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.operating_point(fit)


def test_unknown_pll_port_fails():
    point = {"band": 2, "p": 14, "ip_code": 27, "ii_code": 5, "n": 30, "fref_hz": 80e6, "vi_preset_v": 0.65, "startup_s": 8e-9}
    text = loop_bench.cycles_preset(point, ["vdd", "vss", "ref", "b0", "late", "vi_low"])
    assert "xpll vdd_ip 0 ref_pfd b0 late vi_low pll" in text
    with pytest.raises(loop_bench.BenchError):
        loop_bench.cycles_preset(point, ["vdd", "vss", "ref", "en_window"])


def test_garbled_record_fails():
    with pytest.raises(lock.RecordError):
        lock.read_record(CASES / "lock_garbled_value.dat")


def test_settling_run_length_follows_the_model():
    errors = np.concatenate([np.full(60, -100e-12), np.full(100, 10e-12)])
    assert loop_bench.settle_run_length(errors, PERIOD) == pytest.approx((1.25 * 60 + 48) * PERIOD)
    errors = np.concatenate([np.full(20, -100e-12), np.full(140, 10e-12)])
    assert loop_bench.settle_run_length(errors, PERIOD) == pytest.approx(104 * PERIOD)
    errors[-1] = 40e-12
    assert loop_bench.settle_run_length(errors, PERIOD) == loop_bench.SETTLE_RUN_S


# TABLE OF THE LOCKING BAND
@pytest.mark.parametrize("band", [8, 15])
def test_locking_band_table_of_the_tank(band):
    from tests.test_vco_table import Record, exact_rows
    run = Record(loop_bench.band_steps(band), model_bench.TABLE_TIMING)
    taps, vco, lo_buffer = loop_bench.band_table(run, band, 1.2)
    f_vi, f_vp = exact_rows(band)
    assert vco["f_vi_hz"][0] == pytest.approx(f_vi, abs=20e3)
    assert vco["f_vp_hz"][0][:3] == pytest.approx(f_vp[:3], abs=20e3)
    assert vco["kvp_hz_per_v"][0] == pytest.approx(fit.gains(f_vi, f_vp)["kvp_hz_per_v"], rel=3e-3)
    assert vco["kvi_hz_per_v"][0] == pytest.approx(fit.gains(f_vi, f_vp)["kvi_hz_per_v"], rel=3e-3)
    assert lo_buffer["delay_s"] == pytest.approx(30e-12, abs=3e-12)


def test_locking_band_run_that_stops_early_fails():
    from tests.test_vco_table import Record
    run = Record(loop_bench.band_steps(8)[:-1], model_bench.TABLE_TIMING)
    with pytest.raises(FitError):
        loop_bench.band_table(run, 8, 1.2)


# POOL
@pytest.mark.parametrize("cores,slots", [(1, 1), (2, 2), (3, 2), (8, 2), (64, 2)])
def test_pool_follows_the_cores(cores, slots):
    assert blocks.pool_slots(cores) == slots


def test_pool_of_this_process():
    assert blocks.pool_slots() == blocks.pool_slots(len(os.sched_getaffinity(0)))
    with pytest.raises(blocks.BenchError):
        blocks.pool_slots(0)
