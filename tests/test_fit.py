import math

import numpy as np
import pytest

from wicktail import blocks, fit
from wicktail.blocks import BenchError
from wicktail.fit import FitError

STEP_S = 8e-12


def sine(frequency_hz, stop_s, phase=0.3, offset=0.0):
    time = np.arange(0.0, stop_s, STEP_S)
    return time, offset + 0.8 * np.sin(2 * math.pi * frequency_hz * time + phase)


# FREQUENCY READER
def test_frequency_of_a_sine():
    time, signal = sine(2.4e9, 20e-9)
    assert fit.frequency(time, signal, 2e-9, 18e-9) == pytest.approx(2.4e9, rel=2e-5)


def test_frequency_tells_a_factor_of_two():
    time, signal = sine(1.2e9, 20e-9)
    assert fit.frequency(time, signal, 2e-9, 18e-9) == pytest.approx(1.2e9, rel=2e-5)


def test_rising_and_falling_edges_of_a_narrow_pulse():
    time = np.arange(0.0, 10e-9, 1e-12)
    pulse = np.where((time % 2e-9) < 0.5e-9, 1.0, -1.0)
    rising = fit.crossings(time, pulse)
    falling = fit.crossings(time, pulse, rising=False)
    assert rising[0] == pytest.approx(2e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_frequency_needs_edges():
    time, signal = sine(2.4e9, 20e-9)
    with pytest.raises(FitError):
        fit.frequency(time, signal, 2e-9, 2.5e-9)
    with pytest.raises(FitError):
        fit.frequency(time, np.zeros_like(time) + 0.1, 2e-9, 18e-9)


def test_settled_frequency_extrapolates_a_decaying_tail():
    final, tail, tau = 2.4e9, 3e6, 3e-9
    time = np.arange(0.0, 30e-9, STEP_S)
    frequency = final + tail * np.exp(-time / tau)
    phase = 2 * math.pi * np.cumsum(frequency) * STEP_S
    signal = np.sin(phase)
    settled = fit.settled_frequency(time, signal, 10e-9)
    last_window = fit.frequency(time, signal, 8e-9, 10e-9)
    assert abs(settled - final) < 0.3 * abs(last_window - final)
    assert settled == pytest.approx(final, abs=50e3)


def test_settled_frequency_of_a_steady_sine():
    time, signal = sine(2.45e9, 20e-9)
    assert fit.settled_frequency(time, signal, 18e-9) == pytest.approx(2.45e9, rel=2e-5)


# BAND EDGES AND OVERLAP
def table(ranges):
    return [[low, (low + high) / 2, high] for low, high in ranges]


def test_band_edges_and_overlap_with_unequal_bands():
    ranges = [(2.50e9, 2.56e9), (2.48e9, 2.52e9), (2.45e9, 2.485e9)]
    assert fit.band_edges(table(ranges)) == (2.45e9, 2.56e9)
    assert fit.overlaps(table(ranges)) == pytest.approx([20e6, 5e6])
    assert fit.overlap_min(table(ranges)) == pytest.approx(5e6)


def test_overlap_is_the_same_in_either_order():
    ranges = [(2.45e9, 2.485e9), (2.48e9, 2.52e9), (2.50e9, 2.56e9)]
    assert fit.overlaps(table(ranges)) == pytest.approx([5e6, 20e6])
    assert fit.overlap_min(table(ranges)) == pytest.approx(5e6)
    assert fit.band_edges(table(ranges)) == (2.45e9, 2.56e9)


def test_gap_between_bands_is_negative():
    ranges = [(2.50e9, 2.55e9), (2.40e9, 2.47e9)]
    assert fit.overlap_min(table(ranges)) == pytest.approx(-30e6)


def test_band_table_must_be_whole():
    with pytest.raises(FitError):
        fit.band_edges([[2.4e9, float("nan")], [2.3e9, 2.35e9]])
    with pytest.raises(FitError):
        fit.overlap_min([[2.4e9, 2.5e9]])


# STAIRCASE
def test_staircase_durations_and_order():
    plateaus = fit.staircase([3, 4], tfirst=40e-9, tband=10e-9, tstep=8e-9, tlong=12e-9)
    count = len(fit.POINTS)
    assert len(plateaus) == 2 * count
    assert [point for _, point, _ in plateaus[:count]] == fit.ORDER
    assert [point for _, point, _ in plateaus[count:]] == fit.ORDER[::-1]
    ends = [end for _, _, end in plateaus]
    durations = np.diff([0.0] + ends)
    assert durations[0] == pytest.approx(40e-9)
    assert durations[count] == pytest.approx(12e-9)
    one_bit = fit.staircase([4, 5], tfirst=40e-9, tband=10e-9, tstep=8e-9, tlong=12e-9)
    assert one_bit[count][2] - one_bit[count - 1][2] == pytest.approx(10e-9)
    assert durations[fit.ORDER.index("vp_p10")] == pytest.approx(12e-9)
    assert durations[fit.ORDER.index("vi_p10")] == pytest.approx(12e-9)
    assert durations[fit.ORDER.index("vp_m30")] == pytest.approx(8e-9)
    assert durations[fit.ORDER.index("vi_m21")] == pytest.approx(8e-9)


def test_staircase_fields():
    plateaus = fit.staircase([5], tfirst=20e-9, tband=10e-9, tstep=8e-9, tlong=12e-9)
    fills = fit.staircase_fills(plateaus)
    assert set(fills) == {"VI", "VP", "BIT0", "BIT1", "BIT2", "BIT3"}
    assert fills["BIT0"] == "0 0" and fills["BIT1"] == "0 {vdd}"
    assert fills["VI"].startswith("0 {vlo_v}")
    assert len(fills["VP"].split()) % 2 == 0


def test_staircase_record_that_stops_early_fails():
    plateaus = fit.staircase([5], tfirst=20e-9, tband=10e-9, tstep=8e-9, tlong=12e-9)
    time, signal = sine(2.4e9, 50e-9)
    record = {"time": time, "vd": signal, "v(vp)": 0.6 + 0 * time, "v(vi)": 0.6 + 0 * time}
    taps = {"vlo_v": 0.3, "vmid_v": 0.6, "vhi_v": 0.9, "vref_v": 0.6}
    with pytest.raises(FitError):
        fit.vco_bands(record, taps, plateaus)


VP_V = (0.3, 0.39, 0.5, 0.6, 0.7, 0.81, 0.9)


def test_gains_from_known_slopes():
    f_vi = [2.40e9 + 100e6 * (v - 0.6) for v in (0.3, 0.39, 0.5, 0.6, 0.7, 0.81, 0.9)]
    f_vp = [2.40e9 + 150e6 * (v - 0.6) for v in VP_V]
    gains = fit.gains(f_vi, f_vp)
    assert gains["kvi_hz_per_v"] == pytest.approx(100e6)
    assert gains["kvp_hz_per_v"] == pytest.approx(150e6)
    assert gains["kvp_chord_hz_per_v"] == pytest.approx(150e6)


def test_gains_read_the_right_points_of_a_curve():
    # Slope 100 MHz/V within 0.1 V of the centre, 50 MHz/V beyond it, 20 MHz/V past 0.21 V.
    f_vp = [2.40e9 + f * 1e6 for f in (-18.3, -16.5, -10.0, 0.0, 10.0, 15.5, 17.3)]
    gains = fit.gains([2.4e9 + k * 1e6 for k in range(7)], f_vp)
    assert gains["kvp_hz_per_v"] == pytest.approx(100e6)
    assert gains["kvp_chord_hz_per_v"] == pytest.approx(32e6 / 0.42)


def test_chord_over_the_trim_offsets():
    f_vp = [2.40e9 + f * 1e6 for f in (-18.3, -16.5, -10.0, 0.0, 10.0, 15.5, 17.3)]
    assert fit.chord(VP_V, f_vp, 0.5, 0.7) == pytest.approx(100e6)
    assert fit.chord(VP_V, f_vp, 0.6 - 0.255, 0.6 + 0.255) == pytest.approx((16.4 + 17.4) * 1e6 / 0.51)
    with pytest.raises(FitError):
        fit.chord(VP_V, f_vp, 0.7, 0.5)
    with pytest.raises(FitError):
        fit.chord(VP_V, f_vp, 0.25, 0.7)


# PUMPS
def test_compliance_of_a_known_curve():
    voltage = np.linspace(0.0, 1.2, 121)
    current = np.clip(1e-3 * np.minimum((voltage - 0.05) / 0.2, (1.15 - voltage) / 0.1), 0, 1e-3)
    low, high = fit.compliance(voltage, current, 0.6)
    assert low == pytest.approx(0.23, abs=2e-3)
    assert high == pytest.approx(1.06, abs=2e-3)


def test_worst_compliance_in_either_order():
    assert fit.worst_compliance([(0.2, 1.0), (0.3, 0.9)]) == (0.3, 0.9)
    assert fit.worst_compliance([(0.3, 0.9), (0.2, 1.0)]) == (0.3, 0.9)
    assert fit.worst_compliance([(0.3, 1.0), (0.2, 0.9)]) == (0.3, 0.9)


def test_compliance_that_holds_to_the_end_of_the_sweep():
    voltage = np.linspace(0.0, 1.2, 121)
    assert fit.compliance(voltage, np.ones_like(voltage), 0.6) == (0.0, 1.2)
    with pytest.raises(FitError):
        fit.compliance(voltage, np.zeros_like(voltage), 0.6)


def test_rise_and_settle_times():
    time = np.linspace(0.0, 10e-6, 10001)
    current = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 0.5e-6))
    assert fit.rise_time(time, current, 1e-6) == pytest.approx(0.5e-6 * math.log(10), rel=1e-2)
    voltage = 0.6 - 0.1 * np.exp(-time / 1e-6)
    assert fit.settle_time(time, voltage, 0.0, 1e-3) == pytest.approx(1e-6 * math.log(100), rel=1e-2)


def test_time_mean_weights_samples_by_their_spacing():
    # A 1 mA pulse over the first fifth of each 1 ns period, sampled ten times as densely inside it.
    period = np.concatenate([np.arange(0.0, 0.2e-9, 2e-12), np.arange(0.2e-9, 1e-9, 20e-12)])
    time = np.concatenate([period + k * 1e-9 for k in range(3)])
    current = np.where((time % 1e-9) < 0.2e-9 - 1e-15, 1e-3, 0.0)
    assert fit.time_mean(time, current, 0.0, 2e-9) == pytest.approx(0.2e-3, rel=0.05)
    assert fit.window_mean(time, current, 0.0, 2e-9) > 0.5e-3
    assert fit.time_mean(time, -current, 0.0, 2e-9) == pytest.approx(-0.2e-3, rel=0.05)


def test_time_mean_needs_two_samples():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(FitError):
        fit.time_mean(time, np.ones_like(time), 2e-9, 3e-9)
    with pytest.raises(FitError):
        fit.time_mean(time, np.ones_like(time), 0.5e-9, 0.5e-9)


def test_edge_delay_and_pulse_width():
    time, reference = sine(2.4e9, 10e-9, phase=0.0)
    period = 1 / 2.4e9
    target = np.where(((time - 60e-12) % period) > period / 2, 1.2, 0.0)
    delay = fit.edge_delay(time, reference, target, 0.6, 2e-9, 8e-9)
    assert delay == pytest.approx(60e-12, abs=10e-12)
    width = fit.pulse_width(time, target, 0.6, 2e-9, 2.5e-9)
    assert width == pytest.approx(period / 2, abs=10e-12)


# LATE THRESHOLD
def test_late_threshold_and_bracket():
    points = [(1.0e-9, True), (0.5e-9, False), (0.75e-9, True), (0.25e-9, False)]
    assert fit.threshold(points) == pytest.approx(0.75e-9)
    assert fit.threshold_bracket(points) == (0.5e-9, 0.75e-9)


def test_late_gap_above_the_threshold():
    points = [(1.0e-9, True), (0.75e-9, False), (0.5e-9, True), (0.25e-9, False)]
    assert fit.threshold(points) == pytest.approx(0.5e-9)
    assert fit.late_gaps(points) == [0.75e-9]
    assert fit.late_gaps([(0.5e-9, False), (1.0e-9, True)]) == []
    with pytest.raises(FitError):
        fit.threshold([(0.5e-9, False), (1.0e-9, False)])


def test_switch_point():
    sweep = np.linspace(0.1, 1.1, 1001)
    output = np.where(sweep > 0.905, 1.2, 0.0)
    assert fit.switch_point(sweep, output, 0.6) == pytest.approx(0.905, abs=1e-3)
    with pytest.raises(FitError):
        fit.switch_point(sweep, np.zeros_like(sweep), 0.6)


# NGSPICE OUTPUT
def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(BenchError):
        blocks.read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time vd\n 0.0 1.0\n 1e-12 x\n")
    with pytest.raises(BenchError):
        blocks.read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time vd v(vp)\n 0.0 1.0\n 1e-12 2.0\n")
    with pytest.raises(BenchError):
        blocks.read_table(short)


def test_figures_from_a_log():
    figures = blocks.read_figures("noise\ntap_vmid = 0.5990\nbias_current = 4.5E-04\n")
    assert figures == {"tap_vmid": 0.599, "bias_current": 4.5e-4}
    with pytest.raises(BenchError):
        blocks.read_figures("tap_vmid = nan\n")
    with pytest.raises(BenchError):
        blocks.read_figures("tap_vmid = 0.5x\n")


def test_check_tree_catches_a_wrong_shape():
    tree = {"vco": {"f_vi_hz": [[1.0] * 7] * 15}}
    with pytest.raises(FitError):
        fit.check_tree(tree)
    with pytest.raises(FitError):
        fit.check_tree({"pfd": {"delay_s": float("inf")}})


def test_table_steps_move_vi_only_inside_the_whole_bands():
    steps = fit.table_steps()
    taps = {"vlo_v": 0.3, "vmid_v": 0.6, "vhi_v": 0.9, "vref_v": 0.6}
    for band in range(1, 15):
        assert sorted(point for step_band, point in steps if step_band == band) == ["vi_hi", "vi_lo"]
    for band in (0, 15):
        points = [point for step_band, point in steps if step_band == band]
        assert sorted(points) == sorted(fit.POINTS)
    for (band, point), (next_band, next_point) in zip(steps, steps[1:]):
        if band != next_band and band != 0:
            assert fit.point_voltages(point, taps) == fit.point_voltages(next_point, taps)
            assert bin(band ^ next_band).count("1") == 1
    assert steps[0] == (0, "vi_lo")
    top = [band >= 8 for band, _ in steps]
    assert top == sorted(top)


def test_short_plateaus_are_read_over_a_quarter_of_their_length():
    plateaus = fit.schedule([(3, "vi_lo"), (4, "vi_lo"), (5, "vi_lo")], tfirst=20e-9, tband=6e-9, tstep=6e-9, tlong=12e-9)
    frequencies = {3: 2.50e9, 4: 2.47e9, 5: 2.44e9}
    time = np.arange(0.0, plateaus[-1][2] + STEP_S, STEP_S)
    frequency = np.select([time <= plateaus[0][2], time <= plateaus[1][2]], [frequencies[3], frequencies[4]], frequencies[5])
    record = {"time": time, "vd": np.sin(2 * math.pi * np.cumsum(frequency) * STEP_S),
              "v(vi)": np.full_like(time, 0.3), "v(vp)": np.full_like(time, 0.6)}
    taps = {"vlo_v": 0.3, "vmid_v": 0.6, "vhi_v": 0.9, "vref_v": 0.6}
    read = fit.plateau_frequencies(record, taps, plateaus)
    for band, value in frequencies.items():
        assert read[band]["vi_lo"] == pytest.approx(value, abs=1.5e6)
