import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from wicktail import blocks, spur
from wicktail.blocks import BenchError
from wicktail.spur import SpurError

CASES = Path(__file__).resolve().parent / "cases"
FREF = 80e6
PERIOD = 1 / FREF
START = 20e-9
STOP = START + 4 * PERIOD


def record(amplitude=1e-3, phase=0.7, offset=0.0, second=0.0, slope=0.0, step=10e-12):
    time = np.arange(0.0, STOP + 1e-9, step)
    values = offset + amplitude * np.cos(2 * math.pi * FREF * (time - START) + phase)
    values += second * np.cos(4 * math.pi * FREF * time + 0.2) + slope * time
    return time, values


# FIRST HARMONIC
def test_amplitude_and_phase_of_a_sine():
    time, values = record(amplitude=0.68e-3, phase=0.7)
    harmonic = spur.first_harmonic(time, values, FREF, START, STOP)
    assert abs(harmonic) == pytest.approx(0.68e-3, rel=0.01)
    assert np.angle(harmonic) == pytest.approx(0.7, abs=0.01)


def test_amplitude_tells_a_factor_of_two():
    time, values = record(amplitude=1.36e-3)
    harmonic = spur.first_harmonic(time, values, FREF, START, STOP)
    assert abs(harmonic) == pytest.approx(1.36e-3, rel=0.01)
    assert abs(harmonic) != pytest.approx(0.68e-3, rel=0.1)


def test_offset_second_harmonic_and_drift_stay_out():
    time, values = record(amplitude=1e-3, offset=0.63, second=5e-3, slope=2e4)
    harmonic = spur.first_harmonic(time, values, FREF, START, STOP)
    assert abs(harmonic) == pytest.approx(1e-3, rel=0.01)


def test_uneven_time_steps():
    time, values = record(amplitude=1e-3, phase=-1.2)
    keep = np.ones(time.size, dtype=bool)
    keep[1::3] = False
    harmonic = spur.first_harmonic(time[keep], values[keep], FREF, START, STOP)
    assert abs(harmonic) == pytest.approx(1e-3, rel=0.01)
    assert np.angle(harmonic) == pytest.approx(-1.2, abs=0.01)


def test_window_shorter_than_a_period_fails():
    time, values = record()
    with pytest.raises(SpurError):
        spur.first_harmonic(time, values, FREF, START, START + 0.6 * PERIOD)


def test_window_of_a_fraction_of_periods_fails():
    time, values = record()
    with pytest.raises(SpurError):
        spur.first_harmonic(time, values, FREF, START, START + 2.5 * PERIOD)


def test_window_past_the_record_fails():
    time, values = record()
    with pytest.raises(SpurError):
        spur.first_harmonic(time, values, FREF, START + PERIOD, STOP + PERIOD)


def test_nan_in_the_record_fails():
    time, values = record()
    values[len(values) // 2] = np.nan
    with pytest.raises(SpurError):
        spur.first_harmonic(time, values, FREF, START, STOP)


def test_time_going_back_fails():
    time, values = record()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(SpurError):
        spur.first_harmonic(time, values, FREF, START, STOP)


# DEVIATION AND SIDEBAND
def test_opposite_phases_subtract():
    time, vp = record(amplitude=1e-3, phase=0.4)
    _, vi = record(amplitude=1e-3, phase=0.4 + math.pi)
    vp1 = spur.first_harmonic(time, vp, FREF, START, STOP)
    vi1 = spur.first_harmonic(time, vi, FREF, START, STOP)
    apart = spur.deviation_hz(vp1, vi1, 150e6, 100e6)
    together = spur.deviation_hz(vp1, -vi1, 150e6, 100e6)
    assert apart == pytest.approx(50e3, rel=0.02)
    assert together == pytest.approx(250e3, rel=0.02)


def test_known_beta_gives_known_level():
    # beta = 1.6e-3 puts each sideband at beta/2 = 8e-4, -61.94 dBc.
    assert spur.sideband_dbc(1.6e-3 * FREF, FREF) == pytest.approx(20 * math.log10(8e-4), abs=0.01)
    assert spur.sideband_dbc(1.6e-3 * FREF, FREF) == pytest.approx(-61.94, abs=0.01)
    assert spur.sideband_dbc(3.2e-3 * FREF, FREF) == pytest.approx(-55.92, abs=0.01)


def test_no_deviation_fails():
    with pytest.raises(SpurError):
        spur.sideband_dbc(0.0)
    with pytest.raises(SpurError):
        spur.sideband_dbc(float("nan"))


# OSCILLATOR GAINS
def gain_table(f_lock=2.4e9, kvp=150e6, kvi=130e6, vref=0.6, step=8e-12, vp_error=0.0):
    ends = spur.plateau_ends()
    time = np.arange(0.0, ends[-1] + step / 2, step)
    vi = np.empty_like(time)
    vp = np.empty_like(time)
    frequency = np.empty_like(time)
    start = 0.0
    for (_, di, dp), end in zip(spur.PLATEAUS, ends):
        mask = (time >= start) & (time <= end)
        vi[mask] = spur.VI_LOCK_V + spur.STEP_V * di
        vp[mask] = vref + spur.STEP_V * dp + vp_error
        frequency[mask] = f_lock + kvi * spur.STEP_V * di + kvp * spur.STEP_V * dp
        start = end
    phase = 2 * math.pi * np.cumsum(frequency) * step
    return {"time": time, "vd": 0.8 * np.sin(phase), "v(vi)": vi, "v(vp)": vp}


def test_gains_of_a_known_oscillator():
    gains = spur.oscillator_gains(gain_table(kvp=150e6, kvi=130e6), 0.6)
    assert gains["f_hz"] == pytest.approx(2.4e9, rel=1e-4)
    assert gains["kvp_hz_per_v"] == pytest.approx(150e6, rel=0.02)
    assert gains["kvi_hz_per_v"] == pytest.approx(130e6, rel=0.02)


def test_gains_keep_their_sign_and_order():
    gains = spur.oscillator_gains(gain_table(kvp=130e6, kvi=-150e6), 0.6)
    assert gains["kvp_hz_per_v"] == pytest.approx(130e6, rel=0.02)
    assert gains["kvi_hz_per_v"] == pytest.approx(-150e6, rel=0.02)


def test_control_node_off_its_plateau_fails():
    with pytest.raises(SpurError):
        spur.oscillator_gains(gain_table(vp_error=5e-3), 0.6)


def test_gain_fills_set_band_eight():
    fills = spur.gain_fills()
    assert fills["BIT3"] == "0 0"
    assert all(fills[f"BIT{bit}"] == "0 {vdd}" for bit in range(3))
    assert "{vref_v-0.05}" in fills["VP"] and "{vref_v+0.05}" in fills["VP"]
    assert "0.68" in fills["VI"] and "0.58" in fills["VI"]


def test_gain_deck_takes_the_schedule_and_the_short_section():
    _, body = blocks.deck_parts("vco.sp", {"tstop": spur.plateau_ends()[-1], "tsection": spur.SECTION_S},
                                spur.gain_fills())
    assert "tsection=1e-09" in body
    assert f"tstop={spur.plateau_ends()[-1]!r}" in body
    assert spur.plateau_ends()[-1] == pytest.approx(62e-9)
    assert "{{" not in body


def test_gain_deck_fails_on_a_parameter_it_does_not_hold():
    with pytest.raises(BenchError):
        blocks.deck_parts("vco.sp", {"tsection_s": spur.SECTION_S}, spur.gain_fills())


# RECORD OF THE PUMP RUN
def pump_run(folder, figures):
    return blocks.Run("pumps", Path(folder), 0.0, figures)


def test_ripple_of_a_written_record(tmp_path):
    time, vp = record(amplitude=0.7e-3, offset=0.6)
    _, vi = record(amplitude=7e-6, offset=0.63, phase=2.0)
    header = "time v(vp) v(vi) v(vref)"
    np.savetxt(tmp_path / "spur.dat", np.column_stack([time, vp, vi, np.full_like(time, 0.6)]),
               header=header, comments="")
    vp1, vi1 = spur.ripple(pump_run(tmp_path, {"spur_from_ns": START * 1e9, "spur_to_ns": STOP * 1e9}))
    assert abs(vp1) == pytest.approx(0.7e-3, rel=0.01)
    assert abs(vi1) == pytest.approx(7e-6, rel=0.01)


def test_ripple_over_the_bench_window_with_a_settling_tail(tmp_path):
    # vp settles through R and Cp (about 11 ns) from the operating point, and the bench's window
    # starts spur_settle periods after the first edge.
    start = 2e-9 + spur.SPUR_SETTLE * PERIOD - 1e-9
    stop = start + spur.SPUR_CYCLES * PERIOD
    time = np.arange(0.0, stop + 1e-9, 10e-12)
    ripple = 3.3e-3 * np.cos(2 * math.pi * FREF * time + 0.5)
    vp = 0.6 + 3.6e-3 * (1 - np.exp(-time / 11.5e-9)) + ripple
    vi = np.full_like(time, 0.63)
    np.savetxt(tmp_path / "spur.dat", np.column_stack([time, vp, vi, np.full_like(time, 0.6)]),
               header="time v(vp) v(vi) v(vref)", comments="")
    vp1, _ = spur.ripple(pump_run(tmp_path, {"spur_from_ns": start * 1e9, "spur_to_ns": stop * 1e9}))
    assert abs(vp1) == pytest.approx(3.3e-3, rel=0.002)
    assert abs(vp1) != pytest.approx(1.65e-3, rel=0.1)


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "spur_garbled.dat", tmp_path / "spur.dat")
    with pytest.raises(BenchError):
        spur.ripple(pump_run(tmp_path, {"spur_from_ns": 20.0, "spur_to_ns": 70.0}))


def test_missing_window_fails(tmp_path):
    time, vp = record()
    np.savetxt(tmp_path / "spur.dat", np.column_stack([time, vp, vp, vp]),
               header="time v(vp) v(vi) v(vref)", comments="")
    with pytest.raises(BenchError):
        spur.ripple(pump_run(tmp_path, {"spur_from_ns": START * 1e9}))
