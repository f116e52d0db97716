import json
import math
from pathlib import Path

import numpy as np
import pytest

from wicktail import blocks, fit, loop, model_bench
from wicktail.blocks import BenchError
from wicktail.fit import FitError
from wicktail.model_bench import StageError

ROOT = Path(__file__).resolve().parents[1]


def linear_fit(kvp=140e6, kvi=125e6):
    vmid = 0.6
    vi = [0.3, vmid - 0.21, vmid - 0.1, vmid, vmid + 0.1, vmid + 0.21, 0.9]
    vp = [vmid - 0.3, vmid - 0.21, vmid - 0.1, vmid, vmid + 0.1, vmid + 0.21, vmid + 0.3]
    centres = [2.60e9 - 20e6 * band for band in range(16)]
    return {
        "vco": {
            "f_vi_hz": [[f + kvi * (v - vmid) for v in vi] for f in centres],
            "vp_v": vp,
            "f_vp_hz": [[f + kvp * (v - vmid) for v in vp] for f in centres],
            "kvp_hz_per_v": [kvp] * 16,
            "kvi_hz_per_v": [kvi] * 16,
        },
        "pump_prop": {"unit_up_a": 41.7e-6, "unit_dn_a": 41.7e-6, "r_ohm": 2500.0, "cp_f": 5e-12, "charge_gain": 1.0},
        "pump_int": {"unit_up_a": 12.5e-6, "unit_dn_a": 12.5e-6, "ci_f": 12.5e-12, "charge_gain": 1.0},
        "loop": dict(model_bench.LOOP),
    }


# PFD SCHEDULE
def test_pfd_schedule_puts_an_aligned_cycle_after_each_test():
    cycles, tests = model_bench.pfd_schedule([1e-9, -0.5e-9])
    assert cycles == [0.0, 0.0, 0.0, 1e-9, 0.0, -0.5e-9, 0.0]
    assert tests == [3, 5]


def test_pfd_edges_run_forward_in_time():
    cycles, _ = model_bench.pfd_schedule([2e-9, -2e-9, 2e-9])
    text = model_bench.pfd_edges(cycles).split()
    times = [float(value) for value in text[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    lead = model_bench.PFD_START_S + 5 * model_bench.PFD_CYCLE_S - 2e-9
    assert any(abs(time - lead) < 1e-13 for time in times)



def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def pulse(time, start, width, high=1.2):
    return np.where((time >= start) & (time < start + width), high, 0.0)


def aligned_record(folder, up_width=200e-12, dn_width=240e-12, delay=50e-12, stop=None):
    """Aligned PFD cycles: ref and div rise together, up and dn follow after delay."""
    stop = stop or model_bench.PFD_ALIGNED_S
    time = np.arange(0.0, stop, 1e-12)
    ref, up, dn = (np.zeros_like(time) for _ in range(3))
    for cycle in range(model_bench.PFD_ALIGNED_CYCLES + 1):
        edge = model_bench.PFD_START_S + cycle * model_bench.PFD_CYCLE_S
        ref += pulse(time, edge, model_bench.PFD_CYCLE_S / 2)
        up += pulse(time, edge + delay, up_width)
        dn += pulse(time, edge + delay, dn_width)
    current = np.where(time < model_bench.PFD_START_S + 2 * model_bench.PFD_CYCLE_S, 100e-6, 140e-6)
    write_record(folder / "pfd.dat", {"time": time, "v(ref)": ref, "v(div)": ref, "v(up)": up, "v(dn)": dn,
                                      "v(late)": np.zeros_like(time), "ipfd": current})


def test_pfd_timing_of_a_known_record(tmp_path):
    aligned_record(tmp_path)
    result = model_bench.pfd_timing(blocks.Run("pfd", tmp_path, 0.0), 1.2)
    assert result["reset_delay_s"] == pytest.approx(220e-12, abs=2e-12)
    assert result["delay_s"] == pytest.approx(50e-12, abs=2e-12)
    assert result["current_a"] == pytest.approx(120e-6, rel=1e-2)


def test_pfd_timing_of_a_short_record_fails(tmp_path):
    aligned_record(tmp_path, stop=model_bench.PFD_START_S + 2.5 * model_bench.PFD_CYCLE_S)
    with pytest.raises(FitError):
        model_bench.pfd_timing(blocks.Run("pfd", tmp_path, 0.0), 1.2)


def test_late_flags_read_the_late_record(tmp_path):
    cycles, tests = model_bench.pfd_schedule([1e-9, -0.5e-9])
    stop = model_bench.PFD_START_S + (len(cycles) + 1) * model_bench.PFD_CYCLE_S
    time = np.arange(0.0, stop, 10e-12)
    late = model_bench.PFD_START_S + tests[1] * model_bench.PFD_CYCLE_S + 3e-9
    write_record(tmp_path / "late.dat", {"time": time, "v(late)": pulse(time, late, 1e-9)})
    # The aligned record holds a late pulse in the first test, which must not be read.
    early = model_bench.PFD_START_S + tests[0] * model_bench.PFD_CYCLE_S + 3e-9
    write_record(tmp_path / "pfd.dat", {"time": time, "v(late)": pulse(time, early, 1e-9)})
    assert model_bench.late_flags(blocks.Run("pfd", tmp_path, 0.0), tests, 1.2) == [False, True]


def test_late_flags_without_the_late_record_fail(tmp_path):
    aligned_record(tmp_path)
    with pytest.raises(BenchError):
        model_bench.late_flags(blocks.Run("pfd", tmp_path, 0.0), [3], 1.2)


class SubmitRecorder:
    def __init__(self):
        self.calls = []

    def submit(self, setup, deck, name, fills=None, **params):
        self.calls.append((deck, name, params))
        return None


@pytest.mark.parametrize("split, timing", [(False, True), (True, True), (True, False)])
def test_pfd_run_parameters(split, timing):
    pool = SubmitRecorder()
    _, tests = model_bench.pfd_run(pool, None, "pfd", [1e-9, -1e-9], split=split, timing=timing)
    deck, _, params = pool.calls[0]
    assert deck == "pfd.sp" and tests == [3, 5]
    assert (params["split"], params["timing"]) == (int(split), int(timing))
    assert params["taligned"] == pytest.approx(41e-9)
    assert params["late_step"] == pytest.approx(250e-12)
    assert params["tstop"] == pytest.approx(2e-9 + 8 * 12.5e-9)


def test_pfd_deck_writes_both_records(tmp_path):
    setup = blocks.Setup("tt", 1.2, 27.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    text = blocks.deck_text(setup, "pfd.sp", {"tstop": 1e-7, "split": 1, "timing": 0},
                            {"DIV_EDGES": "0 0"})
    assert "split=1 timing=0" in text
    assert text.count("wrdata late.dat") == 2 and "wrdata pfd.dat" in text


# TRIM CHORD
def test_trim_chord_over_unequal_offsets():
    tree = linear_fit()
    vco = dict(tree["vco"], kvp_chord_hz_per_v=[140e6] * 16)
    vco["f_vp_hz"] = [list(row) for row in vco["f_vp_hz"]]
    vco["f_vp_hz"][2][-1] -= 0.05 * 140e6
    taps = {"vref_v": 0.61}
    prop = {"vp_trim_up_v": 0.245, "vp_trim_dn_v": -0.15}
    result = model_bench.with_trim_chord(vco, taps, prop)
    keys = list(result)
    assert keys.index("kvp_trim_chord_hz_per_v") == keys.index("kvp_chord_hz_per_v") + 1
    chords = result["kvp_trim_chord_hz_per_v"]
    assert chords[0] == pytest.approx(140e6)
    # vp reaches 0.855 V, half way from 0.81 V to the lowered point at 0.9 V.
    assert chords[2] == pytest.approx(140e6 - 0.5 * 0.05 * 140e6 / 0.395)


def test_trim_chord_outside_the_table_fails():
    vco = linear_fit()["vco"]
    with pytest.raises(FitError):
        model_bench.with_trim_chord(vco, {"vref_v": 0.6}, {"vp_trim_up_v": 0.35, "vp_trim_dn_v": -0.2})


# CHARGE FIT
CHARGE_ERRORS = [-500e-12, -200e-12] + model_bench.CHARGE_NEAR_S + [200e-12, 500e-12]
DC_PUMPS = ({"unit_up_a": 1e-3 / 24, "unit_dn_a": 1e-3 / 24}, {"unit_up_a": 62.5e-6 / 5, "unit_dn_a": 62.5e-6 / 5})


def charge_curve(current, gain, knee, lock, offset=0.0):
    """Charge a cycle that rises at gain times current within knee of lock and at current beyond."""
    shift = np.asarray(CHARGE_ERRORS) - lock
    return offset + current * shift + (gain - 1) * current * np.clip(shift, -knee, knee)


def charge_run(folder, prop, integral, errors=CHARGE_ERRORS):
    rows = np.column_stack([errors, prop, integral])
    text = " error_s q_prop_c q_int_c\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    (folder / "charge.dat").write_text(text + "\n")
    return blocks.Run("charge", folder, 0.0)


def test_charge_fit_known_answer(tmp_path):
    prop = charge_curve(1e-3, 1.3, 60e-12, 20e-12, offset=43e-15)
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 20e-12)
    result = model_bench.measure_charge(charge_run(tmp_path, prop, integral), *DC_PUMPS)
    assert result["lock_skew_s"] == pytest.approx(20e-12, abs=1e-15)
    assert result["pump_prop"]["charge_gain"] == pytest.approx(1.3, rel=1e-6)
    assert result["pump_prop"]["charge_knee_s"] == pytest.approx(60e-12, rel=1e-6)
    assert result["pump_prop"]["large_signal_a"] == pytest.approx(1e-3, rel=1e-6)
    assert result["pump_int"]["charge_gain"] == pytest.approx(1.2, rel=1e-6)
    assert result["pump_int"]["charge_knee_s"] == pytest.approx(90e-12, rel=1e-6)
    assert result["pump_prop"]["skew_gains"] == pytest.approx([1.3, 1.3], rel=1e-6)


def test_charge_gain_is_read_at_the_integral_zero(tmp_path):
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 5e-12)
    # The proportional slope doubles from +15 to +55 ps.
    shift = np.asarray(CHARGE_ERRORS) - 15e-12
    prop = 1e-3 * shift + 1e-3 * np.clip(shift, 0, 40e-12)
    result = model_bench.measure_charge(charge_run(tmp_path, prop, integral), *DC_PUMPS)
    assert result["lock_skew_s"] == pytest.approx(5e-12, abs=1e-15)
    gains = result["pump_prop"]["skew_gains"]
    assert gains[0] < result["pump_prop"]["charge_gain"] < gains[1]


def test_charge_gain_against_twice_the_dc_current(tmp_path):
    prop = charge_curve(1e-3, 1.3, 60e-12, 20e-12)
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 20e-12)
    doubled = [{key: 2 * value for key, value in pump.items()} for pump in DC_PUMPS]
    result = model_bench.measure_charge(charge_run(tmp_path, prop, integral), *doubled)
    assert result["pump_prop"]["charge_gain"] == pytest.approx(0.65, rel=1e-6)


def test_charge_of_the_wrong_sign_fails(tmp_path):
    prop = charge_curve(1e-3, 1.3, 60e-12, 20e-12)
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 20e-12)
    with pytest.raises(FitError):
        model_bench.measure_charge(charge_run(tmp_path, prop, -integral), *DC_PUMPS)


def test_charge_without_a_zero_near_lock_fails(tmp_path):
    prop = charge_curve(1e-3, 1.3, 60e-12, 20e-12)
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 80e-12)
    with pytest.raises(FitError):
        model_bench.measure_charge(charge_run(tmp_path, prop, integral), *DC_PUMPS)


def test_charge_slope_under_the_large_signal_current_fails(tmp_path):
    prop = charge_curve(1e-3, 0.8, 60e-12, 20e-12)
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 20e-12)
    with pytest.raises(FitError):
        model_bench.measure_charge(charge_run(tmp_path, prop, integral), *DC_PUMPS)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_zero_in_either_order(order):
    errors = np.array([-10e-12, 0.0, 10e-12, 20e-12])[::order]
    charges = np.array([-3e-15, -1e-15, 1e-15, 3e-15])[::order]
    assert model_bench.charge_zero(errors, charges) == pytest.approx(5e-12, abs=1e-16)


def test_charge_missing_points_fail(tmp_path):
    prop = charge_curve(1e-3, 1.3, 60e-12, 20e-12)
    integral = charge_curve(62.5e-6, 1.2, 90e-12, 20e-12)
    keep = [index for index, error in enumerate(CHARGE_ERRORS) if abs(error - 30e-12) > 1e-15]
    errors = [CHARGE_ERRORS[index] for index in keep]
    with pytest.raises(FitError):
        model_bench.measure_charge(charge_run(tmp_path, prop[keep], integral[keep], errors), *DC_PUMPS)
    keep = [index for index, error in enumerate(CHARGE_ERRORS) if abs(error + 500e-12) > 1e-15]
    errors = [CHARGE_ERRORS[index] for index in keep]
    with pytest.raises(FitError):
        model_bench.measure_charge(charge_run(tmp_path, prop[keep], integral[keep], errors), *DC_PUMPS)


@pytest.mark.parametrize("name", ["charge_garbled.dat", "charge_short_row.dat", "no_such_file.dat"])
def test_charge_table_garbled_or_missing_fails(tmp_path, name):
    source = ROOT / "tests" / "cases" / name
    if source.exists():
        (tmp_path / "charge.dat").write_text(source.read_text())
    with pytest.raises(BenchError):
        model_bench.measure_charge(blocks.Run("charge", tmp_path, 0.0), *DC_PUMPS)


def test_charge_keys_join_the_pumps():
    charge = {"pump_prop": {"charge_gain": 1.3, "charge_knee_s": 6e-11},
              "pump_int": {"charge_gain": 1.2, "charge_knee_s": 9e-11}}
    prop, integral = model_bench.with_charge(*DC_PUMPS, charge)
    assert (prop["charge_gain"], integral["charge_knee_s"]) == (1.3, 9e-11)
    assert prop["unit_up_a"] == DC_PUMPS[0]["unit_up_a"]


def test_charge_gain_raises_the_bandwidth():
    tree = linear_fit()
    tree["pump_prop"]["charge_gain"] = 1.3
    trims = {("+n=30", "+band=3"): {"ip_code": 24.0, "trim_fail": 0.0}}
    plain = model_bench.loop_figures(tree, trims, charge=False)[0]
    charged = model_bench.loop_figures(tree, trims)[0]
    assert 1.15 < charged[3] / plain[3] < 1.3
    del tree["pump_int"]["charge_gain"]
    with pytest.raises(loop.LoopError):
        model_bench.loop_figures(tree, trims)


@pytest.mark.parametrize("skew, gains", [(None, (1.3, 1.2)), (0, (1.1, 1.25)), (1, (1.4, 1.15))])
def test_measured_gains_replace_the_fitted_ones(skew, gains):
    tree = linear_fit()
    tree["charge"] = {"pump_prop": {"charge_gain": 1.3, "skew_gains": [1.1, 1.4]},
                      "pump_int": {"charge_gain": 1.2, "skew_gains": [1.25, 1.15]}}
    measured = model_bench.measured_gains(tree, skew)
    assert (measured["pump_prop"]["charge_gain"], measured["pump_int"]["charge_gain"]) == gains
    assert tree["pump_prop"]["charge_gain"] == 1.0
    del tree["charge"]["pump_int"]
    with pytest.raises(StageError):
        model_bench.measured_gains(tree, skew)


@pytest.mark.parametrize("order", [1, -1])
def test_skew_notes_take_the_range_in_either_order(order):
    tree = linear_fit()
    tree["vco"]["kvp_hz_per_v"][5] = 100e6
    tree["charge"] = {"pump_prop": {"charge_gain": 1.3, "skew_gains": [1.1, 1.4]},
                      "pump_int": {"charge_gain": 1.2, "skew_gains": [1.25, 1.15]}}
    trims = dict(list({("+n=30", "+band=3"): {"ip_code": 24.0, "trim_fail": 0.0},
                       ("+n=30", "+band=5"): {"ip_code": 24.0, "trim_fail": 0.0}}.items())[::order])
    charged = model_bench.loop_figures(model_bench.measured_gains(tree), trims)
    lines = model_bench.skew_notes(tree, charged)
    low = model_bench.loop_figures(model_bench.measured_gains(tree, 0), trims)
    values = sorted(point[3] / 1e6 for point in low)
    assert f"{values[0]:.3f} to {values[1]:.3f} MHz" in lines[0] and values[0] < values[1]


# LOOP FIGURES
def test_loop_figures_of_the_plan():
    trims = {("+n=30", f"+band={band}"): {"ip_code": 24.0, "trim_fail": 0.0} for band in range(16)}
    points = model_bench.loop_figures(linear_fit(), trims)
    assert len(points) == 16
    fc = [point[3] for point in points]
    assert min(fc) == pytest.approx(max(fc))
    expected = 140e6 * 24 * 41.7e-6 * 2500 / (2 * math.pi * 30)
    assert 0.8 * expected < fc[0] < 1.3 * expected
    assert 45 < points[0][4] < 80


def test_loop_figures_follow_the_code_and_band():
    tree = linear_fit()
    tree["vco"]["kvp_hz_per_v"][3] = 70e6
    trims = {("+n=30", "+band=3"): {"ip_code": 24.0, "trim_fail": 0.0},
             ("+n=31", "+band=4"): {"ip_code": 48.0, "trim_fail": 0.0}}
    points = {point[0]: point for point in model_bench.loop_figures(tree, trims)}
    assert points[3][3] < points[4][3]


def test_loop_figures_need_a_trim_code():
    with pytest.raises(StageError):
        model_bench.loop_figures(linear_fit(), {("+n=30", "+band=0"): {"band": 0.0}})
    with pytest.raises(StageError):
        model_bench.loop_figures(linear_fit(), {("+n=30", "+band=0"): {"ip_code": 0.0, "trim_fail": 0.0}})
    with pytest.raises(StageError):
        model_bench.loop_figures(linear_fit(), {("+n=30", "+band=0"): {"ip_code": 24.0}})


def test_loop_figures_note_a_failed_trim():
    trims = {("+n=30", "+band=2"): {"ip_code": 63.0, "trim_fail": 1.0},
             ("+n=30", "+band=3"): {"ip_code": 24.0, "trim_fail": 0.0}}
    notes = []
    points = model_bench.loop_figures(linear_fit(), trims, notes)
    assert [point[2] for point in points] == [63, 24]
    assert len(notes) == 1 and "band 2" in notes[0] and "63" in notes[0]


# COLD START
WINDOW = {"low_v": 0.3, "high_v": 0.9}


def start_figures(lock_time=64.8, **changes):
    figures = {"locked": 1.0, "settled": 1.0, "railed": 0.0, "lock_time_us": lock_time, "watch_us": 85.7,
               "vi_v": 0.62, "band": 8.0, "ip_code": 23.0, "search_fail": 0.0, "trim_fail": 0.0}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


@pytest.mark.parametrize("times", [(64.8, 71.2), (71.2, 64.8)])
def test_lock_figure_takes_the_slower_start(times):
    starts = {("+n=30",): start_figures(times[0]), ("+n=31",): start_figures(times[1])}
    value, notes = model_bench.lock_figure(starts, WINDOW)
    assert value == 71.2
    assert len(notes) == 2 and all("locked in band 8" in note for note in notes)


@pytest.mark.parametrize("failed", [0, 1])
def test_search_fail_gives_no_lock_figure(failed):
    missed = start_figures(lock_time=None, locked=0.0, settled=0.0, search_fail=1.0, watch_us=61.6, vi_v=0.52)
    starts = {("+n=30",): start_figures(), ("+n=31",): start_figures()}
    starts[[("+n=30",), ("+n=31",)][failed]] = missed
    value, notes = model_bench.lock_figure(starts, WINDOW)
    assert value == model_bench.NO_LOCK_US and value < 0
    assert "found no lock" in notes[failed] and "search_fail 1" in notes[failed]


def test_railed_integrator_gives_no_lock_figure():
    railed = start_figures(lock_time=None, locked=0.0, settled=0.0, railed=1.0)
    starts = {("+n=30",): start_figures(), ("+n=31",): railed}
    value, notes = model_bench.lock_figure(starts, WINDOW)
    assert value == model_bench.NO_LOCK_US
    assert "railed 1" in notes[1]


def test_no_lock_without_its_watch_fails():
    missed = start_figures(lock_time=None, locked=0.0, settled=0.0, search_fail=1.0, railed=None)
    with pytest.raises(StageError):
        model_bench.lock_figure({("+n=30",): start_figures(), ("+n=31",): missed}, WINDOW)


def test_lock_without_settling_gives_no_lock_figure():
    starts = {("+n=30",): start_figures(settled=0.0), ("+n=31",): start_figures()}
    assert model_bench.lock_figure(starts, WINDOW)[0] == model_bench.NO_LOCK_US


def test_search_fail_outweighs_a_printed_lock_time():
    starts = {("+n=30",): start_figures(search_fail=1.0), ("+n=31",): start_figures()}
    assert model_bench.lock_figure(starts, WINDOW)[0] == model_bench.NO_LOCK_US


@pytest.mark.parametrize("name", ["locked", "settled", "search_fail", "vi_v", "lock_time_us"])
def test_lock_figure_missing_figure_fails(name):
    starts = {("+n=30",): start_figures(**{name: None}), ("+n=31",): start_figures()}
    with pytest.raises(StageError):
        model_bench.lock_figure(starts, WINDOW)


def test_lock_figure_without_starts_fails():
    with pytest.raises(StageError):
        model_bench.lock_figure({}, WINDOW)


def test_failed_harness_run_fails_the_stage():
    results = {("+n=30",): start_figures(), ("+n=31",): StageError("cold start +n=31 failed: vco_model")}
    with pytest.raises(StageError):
        model_bench.successful(results, [("+n=30",), ("+n=31",)])


def test_band_figures_print(capsys):
    model_bench.band_figures(linear_fit())
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f_min_ghz"]) == pytest.approx(2.3 - 0.3 * 0.125, abs=1e-4)
    assert float(lines["f_max_ghz"]) == pytest.approx(2.6 + 0.3 * 0.125, abs=1e-4)
    assert float(lines["overlap_min_mhz"]) == pytest.approx(75 - 20, abs=1e-3)


# CORNER SET-UP
def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        blocks.setup_from_environment("nokit", tmp_path)


def test_incomplete_signoff_environment_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(BenchError):
        blocks.setup_from_environment(None, tmp_path)


def test_deck_parameters_and_fields(tmp_path):
    setup = blocks.Setup("tt", 1.2, 27.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    text = blocks.deck_text(setup, "pfd.sp", {"tstop": 1e-7}, {"DIV_EDGES": "0 0 1n 1"})
    assert ".param tref=12.5n tedge=100p tstart=2n tstop=1e-07" in text
    assert "pwl(0 0 1n 1)" in text
    assert text.splitlines()[1] == f".include {tmp_path / 'h.spice'}"
    with pytest.raises(BenchError):
        blocks.deck_text(setup, "pfd.sp", {"nosuch": 1.0}, {"DIV_EDGES": "0 0"})
    with pytest.raises(BenchError):
        blocks.deck_text(setup, "pfd.sp", {}, {})


def test_divider_deck_time_step(tmp_path):
    setup = blocks.Setup("tt", 1.2, 27.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    assert "periods=3 steps=25" in blocks.deck_text(setup, "mmd.sp", {"steps": model_bench.MMD_STEPS})
    assert "periods=3 steps=50" in blocks.deck_text(setup, "mmd.sp", {})


def test_failed_ngspice_log_fails(tmp_path, monkeypatch):
    setup = blocks.Setup("tt", 1.2, 27.0, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(BenchError):
        blocks.run_deck(setup, "trim.sp", "trim")


PAUSED = "doAnalyses: Too many iterations without convergence\nswing_threshold_v = 0.65\ndoAnalyses: pause requested\n"


@pytest.mark.parametrize("tail, fails", [
    ("", False),
    ("tran simulation(s) aborted\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-21: trouble with node\n", True),
    ("doAnalyses: iteration limit reached\n", True),
])
def test_paused_run_passes_and_failed_run_fails(tmp_path, tail, fails):
    (tmp_path / "run.log").write_text(PAUSED + tail)
    if fails:
        with pytest.raises(BenchError):
            blocks.check_log("swing", tmp_path, 0)
    else:
        blocks.check_log("swing", tmp_path, 0)


# NOISE
def fake_budget(calls, gain, worst_n=31, noisy_n=31):
    def budget(folder, fit_tree, env, ip_code, n, filter_off=True):
        calls[n] = (ip_code, filter_off)
        return {"jitter_ps": 0.9 if n == worst_n else 0.8, "n": n,
                "filter_gain_db": gain if filter_off else None,
                "vco_pn_1mhz_dbc": -113.0 if n == noisy_n else -118.0,
                "vco_pn_1mhz_nofilter_dbc": -102.0 if filter_off else None}
    return budget


@pytest.mark.parametrize("worst_n", [30, 31])
def test_noise_filter_gain_from_n30_only(tmp_path, monkeypatch, worst_n):
    from wicktail import noise
    calls = {}
    monkeypatch.setattr(noise, "budget", fake_budget(calls, 8.1, worst_n, noisy_n=30))
    worst = model_bench.noise_budget(tmp_path, {}, {30: 28, 31: 27})
    assert calls == {30: (28, True), 31: (27, False)}
    assert worst["n"] == worst_n and worst["jitter_ps"] == 0.9
    assert worst["filter_gain_db"] == 8.1
    assert worst["vco_pn_1mhz_filter_n_dbc"] == -113.0 and worst["vco_pn_1mhz_nofilter_dbc"] == -102.0
    assert (tmp_path / "noise_n31" / "noise.json").exists()


# The VCO row takes the noisier N, whichever it is and whichever N has the most jitter.
@pytest.mark.parametrize("worst_n, noisy_n", [(30, 31), (31, 30), (31, 31)])
def test_vco_phase_noise_is_the_worse_n(tmp_path, monkeypatch, worst_n, noisy_n):
    from wicktail import noise
    monkeypatch.setattr(noise, "budget", fake_budget({}, 8.1, worst_n, noisy_n))
    worst = model_bench.noise_budget(tmp_path, {}, {30: 28, 31: 27})
    assert worst["vco_pn_1mhz_dbc"] == -113.0
    assert worst["vco_pn_1mhz_filter_n_dbc"] == (-113.0 if noisy_n == 30 else -118.0)


def test_noise_without_filter_gain_fails(tmp_path, monkeypatch):
    from wicktail import noise
    monkeypatch.setattr(noise, "budget", fake_budget({}, None))
    with pytest.raises(StageError):
        model_bench.noise_budget(tmp_path, {}, {30: 28, 31: 27})


# BANK VIEW
def test_bank_view_reads_the_extraction_comment():
    extracted = "* pfd\n.subckt pfd a b\n.ends\n* vco_bank, extracted by Magic\n.subckt vco_bank outp outn\n.ends\n"
    schematic = "* vco_bank\n.subckt vco_bank outp outn\n.ends\n* pfd, extracted\n.subckt pfd a b\n.ends\n"
    assert blocks.bank_view(extracted) == "extracted"
    assert blocks.bank_view(schematic) == "schematic"
    assert blocks.bank_view(".subckt vco_bank outp outn\n.ends\n") == "schematic"


def test_bank_view_needs_the_bank():
    with pytest.raises(BenchError):
        blocks.bank_view("* vco_bank_copy, extracted\n.subckt vco_bank_copy a\n.ends\n")


def test_bank_view_reads_every_comment_line_above_the_bank():
    text = "* The cells of bench model\n* vco_bank, extracted by the project\n* vco_bank\n.subckt vco_bank a b\n.ends\n"
    assert blocks.bank_view(text) == "extracted"
    assert blocks.bank_view("* extracted pfd\n.subckt pfd a\n.ends\n\n.subckt vco_bank a b\n.ends\n") == "schematic"


# BIAS TAIL STEPS
# A record of the tail current as benches/model/bias.sp makes it: codes 1 to 3 from 3 us, one a
# microsecond, each with a fast settling, then code 0 with a slow one.
def tail_record(ratios=(1.0, 1.2, 1.4, 1.6), fast=40e-9, slow=8e-6, i0=1.4e-3):
    time = np.linspace(0.0, 10e-6, 20001)
    current = np.full_like(time, i0 * ratios[0])
    for code in (1, 2, 3):
        step = 3e-6 + (code - 1) * 1e-6
        after = time >= step
        previous = i0 * ratios[code - 1]
        current[after] = i0 * ratios[code] + (previous - i0 * ratios[code]) * np.exp(-(time[after] - step) / fast)
    after = time >= 6e-6
    current[after] = i0 * ratios[0] + (i0 * ratios[3] - i0 * ratios[0]) * np.exp(-(time[after] - 6e-6) / slow)
    return time, current


def test_tail_steps_known_answer():
    time, current = tail_record()
    result = model_bench.tail_steps(time, current)
    assert result["tail_ratio"] == pytest.approx([1.0, 1.2, 1.4, 1.6], rel=1e-3)
    assert result["tail_fast_tau_s"] == pytest.approx(40e-9, rel=0.05)
    assert result["tail_slow_tau_s"] == pytest.approx(8e-6, rel=0.02)


def test_tail_steps_tell_fast_from_slow():
    time, current = tail_record(fast=80e-9, slow=4e-6)
    result = model_bench.tail_steps(time, current)
    assert result["tail_fast_tau_s"] == pytest.approx(80e-9, rel=0.05)
    assert result["tail_slow_tau_s"] == pytest.approx(4e-6, rel=0.02)


def test_tail_steps_swapped_constants_fail():
    time, current = tail_record(fast=8e-6, slow=40e-9)
    with pytest.raises(FitError):
        model_bench.tail_steps(time, current)


def test_tail_steps_code_that_does_not_raise_the_tail_fails():
    time, current = tail_record(ratios=(1.0, 1.4, 1.2, 1.6))
    with pytest.raises(FitError):
        model_bench.tail_steps(time, current)


def test_tail_steps_short_record_fails():
    time, current = tail_record()
    keep = time < 4.5e-6
    with pytest.raises(FitError):
        model_bench.tail_steps(time[keep], current[keep])


# LO BUFFER DELAY SECTION
def delay_section(delay=150e-12, current=2e-3, stop=model_bench.VCO_SECTION_S, frequency=2.4e9):
    time = np.arange(0.0, stop + 1e-15, 2e-12)
    vd = np.sin(2 * np.pi * frequency * time)
    clk_div = np.where(np.sin(2 * np.pi * frequency * (time - delay)) < 0, 1.2, 0.0)
    ibuf = np.where(time > stop - 2e-9 - 1e-12, current, 3 * current)
    return {"time": time, "vd": vd, "v(clk_div)": clk_div, "ibuf": ibuf}


@pytest.mark.parametrize("delay", [120e-12, 240e-12])
def test_buffer_section_known_answer(delay):
    found, current = model_bench.buffer_section(delay_section(delay=delay), 1.2)
    assert found == pytest.approx(delay, abs=3e-12)
    assert current == pytest.approx(2e-3)


def test_buffer_section_reads_clk_div_after_vd():
    table = delay_section(delay=150e-12)
    table["vd"] = -table["vd"]
    found, _ = model_bench.buffer_section(table, 1.2)
    assert found == pytest.approx(150e-12 + 1 / 4.8e9, abs=3e-12)


def test_buffer_section_that_stops_early_fails():
    with pytest.raises(FitError):
        model_bench.buffer_section(delay_section(stop=model_bench.VCO_SECTION_S - 5e-9), 1.2)


def test_buffer_section_without_divider_edges_fails():
    table = delay_section()
    table["v(clk_div)"] = np.zeros_like(table["time"])
    with pytest.raises(FitError):
        model_bench.buffer_section(table, 1.2)


# SWING DETECTOR
def swing_run(**figures):
    return blocks.Run("swing_detect", Path("."), 0.0, figures)


def test_swing_fit_known_answer():
    result = model_bench.measure_swing(swing_run(swing_threshold_v=0.652, swing_ok_time_ns=140.0))
    assert result == {"threshold_v": 0.652, "delay_s": pytest.approx(140e-9)}


@pytest.mark.parametrize("figures", [dict(swing_threshold_v=0.652),
                                     dict(swing_ok_time_ns=140.0),
                                     dict(swing_threshold_v=65.2, swing_ok_time_ns=140.0),
                                     dict(swing_threshold_v=0.652, swing_ok_time_ns=-140.0),
                                     dict(swing_threshold_v=0.652, swing_ok_time_ns=1e6)])
def test_swing_fit_missing_or_garbled_fails(figures):
    with pytest.raises((BenchError, FitError)):
        model_bench.measure_swing(swing_run(**figures))


# VCO TABLE FROM THE SHORT STAIRCASE
def short_runs(**changes):
    from tests.test_vco_table import Record
    return {name: Record(steps, model_bench.TABLE_TIMING, **changes) for name, steps in model_bench.TABLE_RUNS.items()}


def test_short_staircase_gives_every_band_of_the_tank():
    from tests.test_vco_table import exact_rows
    taps, vco, lo_buffer = model_bench.measure_vco(short_runs(), 1.2, *model_bench.STAIRCASES["short"])
    assert np.shape(vco["f_vi_hz"]) == np.shape(vco["f_vp_hz"]) == (16, 7)
    for band in range(16):
        f_vi, f_vp = exact_rows(band)
        assert vco["f_vi_hz"][band] == pytest.approx(f_vi, abs=20e3)
        assert vco["kvi_hz_per_v"][band] == pytest.approx(fit.gains(f_vi, f_vp)["kvi_hz_per_v"], rel=3e-3)
        assert vco["kvp_hz_per_v"][band] == pytest.approx(fit.gains(f_vi, f_vp)["kvp_hz_per_v"], rel=3e-3)
    assert lo_buffer["delay_s"] == pytest.approx(30e-12, abs=3e-12)
    assert vco["swing_v"] == pytest.approx(0.7, abs=0.01)


def test_short_staircase_covers_every_band_with_its_vi_ends():
    steps = model_bench.TABLE_RUNS["vco_table"]
    for band in range(16):
        points = {point for step_band, point in steps if step_band == band}
        assert {"vi_lo", "vi_hi"} <= points
        if band in model_bench.CURVE_BANDS:
            assert points == set(fit.POINTS)
    plateaus = fit.schedule(steps, **model_bench.TABLE_TIMING)
    assert plateaus[-1][2] < 450e-9


def test_short_staircase_without_a_band_fails():
    from tests.test_vco_table import Record
    steps = [step for step in model_bench.TABLE_RUNS["vco_table"] if step[0] != 7]
    runs = {"vco_table": Record(steps, model_bench.TABLE_TIMING)}
    with pytest.raises(FitError, match="band 7"):
        model_bench.measure_vco(runs, 1.2, {"vco_table": steps}, model_bench.TABLE_TIMING, model_bench.TABLE_WINDOW_S)
