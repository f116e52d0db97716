import math

import numpy as np
import pytest

from wicktail import fit, vco_table
from wicktail.fit import FitError

TAPS = {"vlo_v": 0.3, "vmid_v": 0.6, "vhi_v": 0.9, "vref_v": 0.58}
L_H = 3e-9
C0_F = 1.05e-12
UNIT_F = 22e-15


# SYNTHETIC TANK
# Unequal varactors on vp and vi, a bank with a heavier top bit, and a varactor share that grows
# with the band code, so that a swapped curve or a missing scale shows.
def c_band(band):
    return UNIT_F * band + (3e-15 if band >= 8 else 0.0)


def c_vp(vp):
    return 160e-15 * (1 - math.tanh(3.0 * (vp - 0.55))) / 2


def c_vi(vi):
    return 120e-15 * (1 - math.tanh(4.5 * (vi - 0.65))) / 2


def share(band):
    return 1.0 + 0.004 * band


def tank(band, vi, vp):
    capacitance = C0_F + c_band(band) + share(band) * (c_vp(vp) + c_vi(vi))
    return 1 / (2 * math.pi * math.sqrt(L_H * capacitance))


def measured_points(band, names=None):
    names = names or fit.POINTS
    return {name: tank(band, *fit.point_voltages(name, TAPS)) for name in names}


def exact_rows(band):
    f_vi = [tank(band, *fit.point_voltages(name, TAPS)) for name in fit.VI_POINTS]
    vp_v = [TAPS["vmid_v"] + offset for offset in (-0.3, -0.21, -0.1, 0.0, 0.1, 0.21, 0.3)]
    f_vp = [tank(band, TAPS["vmid_v"], vp) for vp in vp_v]
    return f_vi, f_vp


def short_measurement(curve_bands=(0, 15), names=vco_table.END_POINTS):
    return {band: measured_points(band, None if band in curve_bands else names) for band in range(16)}


def rows_error(rows, exact=exact_rows):
    worst = 0.0
    for band, (f_vi, f_vp) in rows.items():
        vi, vp = exact(band)
        worst = max(worst, np.max(np.abs(np.subtract(f_vi, vi))), np.max(np.abs(np.subtract(f_vp[:3] + f_vp[4:], vp[:3] + vp[4:]))))
    return worst


# KNOWN ANSWERS
def test_ends_of_every_band_are_kept_exactly():
    rows = vco_table.table(short_measurement(), TAPS, range(16))
    for band in range(16):
        f_vi, _ = rows[band]
        assert f_vi[0] == pytest.approx(tank(band, TAPS["vlo_v"], TAPS["vref_v"]), abs=1.0)
        assert f_vi[-1] == pytest.approx(tank(band, TAPS["vhi_v"], TAPS["vref_v"]), abs=1.0)


def test_synthetic_tank_is_recovered():
    rows = vco_table.table(short_measurement(), TAPS, range(16))
    # The scale of the varactor share is interpolated between bands 0 and 15 and is not exact in
    # between, so the tolerance is 20 kHz on tables that span about 300 MHz.
    assert rows_error(rows) < 20e3


def test_tank_with_a_share_fixed_over_the_bands_is_recovered_exactly(monkeypatch):
    monkeypatch.setattr(__import__(__name__), "share", lambda band: 1.0)
    rows = vco_table.table(short_measurement(curve_bands=(7,)), TAPS, range(16))
    assert rows_error(rows) < 1e3


def test_gains_of_the_table_match_the_tank():
    rows = vco_table.table(short_measurement(), TAPS, range(16))
    for band in (3, 11):
        fitted = fit.gains(*rows[band])
        exact = fit.gains(*exact_rows(band))
        for key in ("kvp_hz_per_v", "kvi_hz_per_v", "kvp_chord_hz_per_v", "kvi_chord_hz_per_v"):
            assert fitted[key] == pytest.approx(exact[key], rel=2e-3)


def test_curve_bands_keep_their_own_rows():
    measured = short_measurement()
    rows = vco_table.table(measured, TAPS, range(16))
    assert rows[0] == tuple(list(row) for row in fit.band_rows(measured[0], TAPS))


def test_middle_point_joins_the_least_squares():
    measured = short_measurement(names=("vi_lo", "mid", "vi_hi"))
    rows = vco_table.table(measured, TAPS, range(16))
    assert rows_error(rows) < 20e3


# WRONG EQUATIONS
def test_band_with_twice_the_varactor_share_is_followed(monkeypatch):
    module = __import__(__name__)
    plain = module.share
    monkeypatch.setattr(module, "share", lambda band: 2 * plain(band) if band == 6 else plain(band))
    rows = vco_table.table(short_measurement(), TAPS, range(16))
    assert rows_error({6: rows[6]}) < 20e3
    monkeypatch.setattr(module, "share", plain)
    assert rows_error({6: rows[6]}) > 1e6


def test_tank_swapped_vp_and_vi_is_far_off():
    # The same curves with vp and vi exchanged in the equation, as a check that the test tank
    # tells them apart.
    def swapped(band):
        f_vi, f_vp = exact_rows(band)
        return f_vp, f_vi

    rows = vco_table.table(short_measurement(), TAPS, range(16))
    assert rows_error(rows, swapped) > 5e6


# TOO FEW OR GARBLED POINTS
def test_band_without_its_vi_ends_fails():
    measured = short_measurement()
    del measured[6]["vi_hi"]
    with pytest.raises(FitError, match="band 6"):
        vco_table.table(measured, TAPS, range(16))
    measured = short_measurement()
    del measured[9]
    with pytest.raises(FitError, match="band 9"):
        vco_table.table(measured, TAPS, range(16))


def test_no_curve_band_fails():
    measured = {band: measured_points(band, vco_table.END_POINTS) for band in range(16)}
    with pytest.raises(FitError, match="every staircase point"):
        vco_table.table(measured, TAPS, range(16))


@pytest.mark.parametrize("value", [float("nan"), 0.0, -2.4e9, float("inf")])
def test_garbled_frequency_fails(value):
    measured = short_measurement()
    measured[4]["vi_lo"] = value
    with pytest.raises(FitError):
        vco_table.table(measured, TAPS, range(16))


def test_vi_ends_in_the_wrong_order_fail():
    measured = short_measurement()
    measured[4]["vi_lo"], measured[4]["vi_hi"] = measured[4]["vi_hi"], measured[4]["vi_lo"]
    with pytest.raises(FitError, match="does not rise"):
        vco_table.table(measured, TAPS, range(16))


def test_point_off_vref_cannot_set_a_constant():
    measured = short_measurement()
    measured[4]["vp_p10"] = tank(4, *fit.point_voltages("vp_p10", TAPS))
    with pytest.raises(FitError, match="vp = vref"):
        vco_table.table(measured, TAPS, range(16))


def test_curve_band_that_falls_with_vp_fails():
    measured = short_measurement()
    measured[0]["vp_p21"], measured[0]["vp_m21"] = measured[0]["vp_m21"], measured[0]["vp_p21"]
    with pytest.raises(FitError, match="does not rise"):
        vco_table.table(measured, TAPS, range(16))


# COMPARISON
def fit_tree(rows, gain=150e6):
    bands = sorted(rows)
    return {"vco": {"f_vi_hz": [rows[band][0] for band in bands], "f_vp_hz": [rows[band][1] for band in bands],
                    "kvp_hz_per_v": [gain] * len(bands), "kvi_hz_per_v": [120e6] * len(bands)}}


def test_comparison_known_answer():
    exact = {band: exact_rows(band) for band in range(16)}
    moved = {band: ([f + (0.4e6 if band == 5 and k == 2 else 0.0) for k, f in enumerate(f_vi)], f_vp)
             for band, (f_vi, f_vp) in exact.items()}
    full, short = fit_tree(exact), fit_tree(moved, gain=153e6)
    result = vco_table.compare(full, short)
    assert result["f_vi_hz_max_diff_hz"] == pytest.approx(0.4e6)
    assert result["f_vp_hz_max_diff_hz"] == 0.0
    assert result["kvp_hz_per_v_max_rel"] == pytest.approx(0.02)
    assert result["kvi_hz_per_v_max_rel"] == 0.0
    assert result["band_low_full_hz"] == result["band_low_short_hz"]
    swapped = vco_table.compare(short, full)
    assert swapped["kvp_hz_per_v_max_rel"] == pytest.approx(3e6 / 153e6)
    assert swapped["band_overlap_full_hz"] == result["band_overlap_short_hz"]


def test_comparison_of_unequal_tables_fails():
    exact = {band: exact_rows(band) for band in range(16)}
    with pytest.raises(FitError):
        vco_table.compare(fit_tree(exact), fit_tree({band: exact[band] for band in range(15)}))


# RECORDS
class Record:
    """A staircase run of the synthetic tank, as blocks.Run gives it."""

    def __init__(self, steps, timing, step_s=5e-12, delay=None):
        plateaus = fit.schedule(steps, **timing)
        time = np.arange(0.0, plateaus[-1][2] + step_s, step_s)
        vi, vp, frequency = (np.zeros_like(time) for _ in range(3))
        start = -step_s
        # Each plateau holds its level up to its own end, as the deck's sources do.
        for band, point, end in plateaus:
            mask = (time > start + step_s / 2) & (time <= end + step_s / 2)
            vi_level, vp_level = fit.point_voltages(point, TAPS)
            vi[mask], vp[mask], frequency[mask] = vi_level, vp_level, tank(band, vi_level, vp_level)
            start = end
        swing = 0.7 * (1 - np.exp(-time / 4e-9))
        vd = swing * np.sin(2 * math.pi * np.cumsum(frequency) * step_s + 0.2)
        self.tables = {"vco.dat": {"time": time, "vd": vd, "v(vi)": vi, "v(vp)": vp,
                                   "ivco": np.full_like(time, 4e-3)}}
        self.tables["delay.dat"] = delay or delay_section()
        self.figures = {"tap_vlo": TAPS["vlo_v"], "tap_vmid": TAPS["vmid_v"], "tap_vhi": TAPS["vhi_v"],
                        "tap_vref": TAPS["vref_v"], "tap_vgate": 0.9}

    def table(self, name):
        return self.tables[name]

    def figure(self, name):
        return self.figures[name]


def delay_section(delay=30e-12, section=40e-9, step_s=5e-12):
    time = np.arange(0.0, section + step_s, step_s)
    vd = 0.7 * np.sin(2 * math.pi * 2.4e9 * time)
    clk_div = np.where(np.sin(2 * math.pi * 2.4e9 * (time - delay)) < 0, 1.2, 0.0)
    return {"time": time, "vd": vd, "v(clk_div)": clk_div, "ibuf": np.full_like(time, 2e-3)}


def test_comparison_of_one_band_takes_that_band():
    exact = {band: exact_rows(band) for band in range(16)}
    full = fit_tree(exact)
    one = fit_tree({9: exact[9]})
    one["vco"]["bands"] = [9]
    result = vco_table.compare(full, one)
    assert result["f_vi_hz_max_diff_hz"] == 0.0 and "band_low_full_hz" not in result
    one["vco"]["bands"] = [8]
    assert vco_table.compare(full, one)["f_vi_hz_max_diff_hz"] > 10e6
