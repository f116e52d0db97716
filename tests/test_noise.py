import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wicktail import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CARRIER = 2.4e9


def close(a, b, tolerance=0.01):
    return abs(a - b) <= tolerance * abs(b)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "wicktail.noise", *args], cwd=ROOT, capture_output=True, text=True)


# INTEGRATION

def test_pure_one_over_f2_gives_its_analytic_jitter():
    f = noise.offsets()
    a = 1e-12 * 1e12  # -120 dBc/Hz at 1 MHz
    expected = noise.analytic_jitter_s(a, noise.OFFSET_LOW_HZ, noise.OFFSET_HIGH_HZ, CARRIER)
    assert close(noise.rms_jitter_s(f, a / f**2, CARRIER), expected)


def test_coarse_grid_still_integrates_a_power_law():
    f = np.logspace(4, math.log10(4e7), 5)
    a = 3e-1
    expected = noise.analytic_jitter_s(a, 1e4, 4e7, CARRIER)
    assert close(noise.rms_jitter_s(f, a / f**2, CARRIER), expected, 1e-6)


def test_doubled_offset_fails_the_check():
    f = noise.offsets()
    a = 1.0
    expected = noise.analytic_jitter_s(a, noise.OFFSET_LOW_HZ, noise.OFFSET_HIGH_HZ, CARRIER)
    assert not close(noise.rms_jitter_s(f, a / (2 * f) ** 2, CARRIER), expected)


def test_flat_floor_integrates_to_its_width():
    f = noise.offsets()
    level = 1e-15
    expected = math.sqrt(2 * level * (f[-1] - f[0])) / (2 * math.pi * CARRIER)
    assert close(noise.rms_jitter_s(f, np.full(len(f), level), CARRIER), expected, 1e-9)


def test_negative_or_nan_density_is_refused():
    f = noise.offsets()
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, -np.ones(len(f)))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full(len(f), np.nan))


# READER

def test_flat_spectrum_file_reads_to_known_noise():
    result = run_cli("--spectrum", str(CASES / "noise_flat.noise"))
    assert result.returncode == 0
    value = float(result.stdout.split("=")[1])
    assert close(value, 1e-8 * math.sqrt(4e7 - 1e4), 1e-6)


@pytest.mark.parametrize("case", ["noise_garbled.noise", "noise_truncated.noise", "noise_missing.noise"])
def test_bad_noise_file_fails_and_prints_no_figure(case):
    result = run_cli("--spectrum", str(CASES / case))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_device_spectra_keep_device_totals_only():
    vectors = {
        "frequency": np.array([1.0, 2.0]),
        "onoise_spectrum": np.array([5.0, 5.0]),
        "onoise_n.xprop.xm1.nsg13_lv_nmos": np.array([3.0, 3.0]),
        "onoise_n.xprop.xm1.nsg13_lv_nmos_flicker": np.array([2.0, 2.0]),
        "onoise_r.xprop.xrp.r1": np.array([4.0, 4.0]),
        "onoise_r.xprop.xrp.r1_thermal": np.array([4.0, 4.0]),
    }
    spectra = noise.device_spectra(vectors)
    assert sorted(spectra) == ["n.xprop.xm1.nsg13_lv_nmos", "r.xprop.xrp.r1"]
    assert spectra["r.xprop.xrp.r1"][0] == 16.0
    assert noise.instance_path("r.xprop.xrp.r1") == ["xprop", "xrp"]


def test_loop_groups_weight_the_pump_state_by_duty():
    one = np.array([1.0])
    off = {"n.xprop.xm1.nsg13_lv_nmos": (0 * one, 0 * one), "r.xprop.xrp.r1": (one, one),
           "n.xbias.xm2.nsg13_lv_nmos": (0 * one, 0 * one)}
    on = {"n.xprop.xm1.nsg13_lv_nmos": (100 * one, 100 * one), "r.xprop.xrp.r1": (one, one),
          "n.xbias.xm2.nsg13_lv_nmos": (100 * one, 100 * one)}
    groups = noise.group_loop(one, off, on, 0.02)
    assert groups["pump_prop"][0] == pytest.approx(2.0)
    assert groups["loop_filter_r"][0] == pytest.approx(1.0)
    assert groups["bias"][0] == pytest.approx(0.04)


def test_device_spectra_split_out_flicker():
    vectors = {
        "onoise_n.xprop.xm1.nsg13_lv_nmos": np.array([5.0]),
        "onoise_n.xprop.xm1.nsg13_lv_nmos_flicker": np.array([4.0]),
        "onoise_n.xprop.xm1.nsg13_lv_nmos_idid": np.array([3.0]),
    }
    total, white = noise.device_spectra(vectors, white=True)["n.xprop.xm1.nsg13_lv_nmos"]
    assert total[0] == 25.0 and white[0] == 9.0


# ISF EXTRACTION

def synthetic_record(h_of_phase, charge, kicks=20, stretch=5, period=416.7e-12, drift=2e-17, jitter=0.0):
    """Crossings of an oscillator without and with kicks that leave steps h(φ)·q at known phases."""
    generator = np.random.default_rng(1)
    n = np.arange(30 + kicks * stretch, dtype=float)
    reference = n * period + drift * n**2
    kicked = reference.copy()
    phase = 2 * np.pi * np.arange(kicks) / kicks
    times = []
    for k in range(kicks):
        slot = 10 + k * stretch
        local = reference[slot + 1] - reference[slot]
        times.append(reference[slot] + local * phase[k] / (2 * np.pi))
        kicked[slot + 1:] -= h_of_phase(phase[k]) * charge * local / (2 * np.pi)
    kicked += jitter * generator.standard_normal(len(kicked)) * (n > 10)
    return reference, kicked, np.array(times), phase


def test_cosine_isf_is_recovered_with_sign_and_scale():
    h0 = 5e11
    shape = lambda phase: h0 * np.cos(phase) + 0.3 * h0 * np.sin(2 * phase) - 0.1 * h0
    reference, kicked, times, _ = synthetic_record(shape, 20e-15, jitter=5e-15)
    result = noise.sensitivity(reference, kicked, times, 20e-15)
    a0, a1, b1, a2, b2 = result["coefficients"][:5]
    assert close(a1, h0, 0.01)
    assert close(b2, 0.3 * h0, 0.02)
    assert close(a0, -0.1 * h0, 0.05)
    assert not close(a1, -h0, 0.5)
    assert not close(a1, 2 * h0, 0.2)


def test_kick_phase_is_measured_from_the_rising_crossing():
    h0 = 5e11
    reference, kicked, times, phase = synthetic_record(lambda p: h0 * np.sin(p), 20e-15)
    result = noise.sensitivity(reference, kicked, times, 20e-15)
    assert np.allclose(np.angle(np.exp(1j * (result["phase"] - phase))), 0, atol=1e-6)
    assert close(result["coefficients"][2], h0, 0.01)


def test_kicks_given_out_of_order_keep_their_own_steps():
    h0 = 5e11
    reference, kicked, times, phase = synthetic_record(lambda p: h0 * np.cos(p), 20e-15)
    shuffle = np.random.default_rng(2).permutation(len(times))
    found, step = noise.phase_shifts(reference, kicked, times[shuffle])
    assert np.allclose(step / 20e-15, h0 * np.cos(phase[shuffle]), rtol=1e-6, atol=1e-3 * h0)


def test_kicked_run_that_slips_a_cycle_is_refused():
    reference, kicked, times, _ = synthetic_record(lambda p: 5e11 * np.cos(p), 20e-15)
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(reference, kicked[1:], times)


@pytest.mark.parametrize("ratio, fits", [(1.0, True), (0.992, True), (0.9, False)])
def test_isf_record_holds_the_kicks_of_a_band_below_the_carrier(ratio, fits):
    frequency = ratio * CARRIER
    crossings = np.arange(0.1e-9, noise.isf_stop(CARRIER), 1 / frequency)
    if fits:
        plan = noise.plan_kicks(crossings)
        assert max(plan["tank"][0]) < crossings[-1] - 4 / frequency
    else:
        with pytest.raises(noise.NoiseError):
            noise.plan_kicks(crossings)


def kick_plan():
    crossings = np.arange(0.1e-9, noise.isf_stop(CARRIER), 1 / CARRIER)
    return crossings, noise.plan_kicks(crossings)


def test_kicks_of_each_node_keep_their_own_stretch():
    _, plan = kick_plan()
    for node, count, charge in (("tail", noise.TAIL_KICKS, noise.TAIL_CHARGE_C),
                                ("tank", noise.TANK_KICKS, noise.TANK_CHARGE_C)):
        times, charges = plan[node]
        assert len(times) == count + 1
        assert charges[1] == 2 * charge and charges[0] == charge and charges[2:] == [charge] * (count - 1)
        stretch = noise.STRETCH_CYCLES[node]
        spacing = np.diff(times) * CARRIER
        assert close(spacing[0], stretch, 1e-6)
        assert np.allclose(spacing[1:], stretch + 1 / count, atol=1e-6)
    assert max(plan["tail"][0]) < min(plan["tank"][0])
    assert min(plan["tail"][0]) >= noise.START_S


def test_kicked_run_ends_a_few_cycles_after_its_last_kick():
    crossings, plan = kick_plan()
    period = 1 / CARRIER
    stop = noise.kicked_stop(plan, period, crossings[-1])
    last = max(plan["tank"][0])
    assert close(stop - last, (noise.STRETCH_CYCLES["tank"] + 1) * period, 1e-9)
    assert noise.kicked_stop(plan, period, last + period) == last + period


@pytest.mark.parametrize("early, accepted", [(0.0, True), (1.0, False)])
def test_kicked_run_cut_at_its_stop_still_reads_the_last_kick(early, accepted):
    crossings, plan = kick_plan()
    period = 1 / CARRIER
    stop = noise.kicked_stop(plan, period, crossings[-1]) - early * period
    times = np.array(plan["tail"][0] + plan["tank"][0])
    reference = crossings[crossings < stop]
    kicked = reference - 1e-16 * np.searchsorted(times, reference)
    if accepted:
        _, step = noise.phase_shifts(reference, kicked, times)
        assert np.allclose(step, 2 * np.pi * 1e-16 / period, rtol=1e-6)
    else:
        with pytest.raises(noise.NoiseError):
            noise.phase_shifts(reference, kicked, times)


@pytest.mark.parametrize("stretch, accepted", [(2, True), (1, False)])
def test_step_is_never_read_at_the_crossing_right_after_its_kick(stretch, accepted):
    reference, kicked, times, phase = synthetic_record(lambda p: 5e11 * np.cos(p), 20e-15, stretch=stretch)
    if accepted:
        _, step = noise.phase_shifts(reference, kicked, times)
        assert np.allclose(step / 20e-15, 5e11 * np.cos(phase), rtol=1e-6, atol=5e8)
    else:
        with pytest.raises(noise.NoiseError):
            noise.phase_shifts(reference, kicked, times)


def test_kicks_in_one_half_cycle_are_refused():
    phase = np.linspace(0, np.pi, 20)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phase, np.cos(phase))


# PHASE NOISE FORMULA

def test_constant_sensitivity_white_source():
    f = noise.offsets()
    h = np.full(16, 2e11)
    white = np.full(16, 1e-22)
    ssb = noise.cyclo_phase_noise(f, h, white, np.zeros((16, len(f))))
    assert np.allclose(ssb, (2e11) ** 2 * 1e-22 / (2 * (2 * np.pi * f) ** 2), rtol=1e-12)


def test_sensitivity_without_dc_does_not_upconvert_flicker():
    f = noise.offsets()
    phase = 2 * np.pi * np.arange(16) / 16
    flicker = np.tile(1e-20 / f, (16, 1))
    assert np.all(noise.cyclo_phase_noise(f, 1e11 * np.cos(phase), np.zeros(16), flicker) < 1e-40)
    upconverted = noise.cyclo_phase_noise(f, 1e11 * np.ones(16), np.zeros(16), flicker)
    assert np.allclose(upconverted, 1e22 * 1e-20 / f / (2 * (2 * np.pi * f) ** 2))


# WORST CORNER AND BAND

def test_worst_corner_in_both_orders():
    low = {"corner": "tt", "jitter_ps": 0.5}
    high = {"corner": "ss_hot", "jitter_ps": 0.8}
    assert noise.worst([low, high])["corner"] == "ss_hot"
    assert noise.worst([high, low])["corner"] == "ss_hot"


def test_band_nearest_the_carrier_in_both_orders():
    rising = [[2.30e9 + 0.02e9 * b] * 3 for b in range(16)]
    fit = {"vco": {"vi_v": [0.3, 0.6, 0.9], "f_vi_hz": rising}, "taps": {"vmid_v": 0.6}}
    assert noise.pick_band(fit, 2.40e9) == 5
    fit["vco"]["f_vi_hz"] = rising[::-1]
    assert noise.pick_band(fit, 2.40e9) == 10


# DECKS AND RECORDS

def test_filter_off_level_shorts_lx_and_drops_cx():
    core = "\n".join([
        ".subckt vco_core vdd vss outp outn tail_top tail_bot vbias_tail vbp",
        "XMT tail_top g vdd vdd sg13_lv_pmos w=1u l=1u",
        "XCX vdd tail_top cap_cmim w=58u l=58u m=1",
        ".ends",
    ]) + "\n"
    text = noise.without_filter(core)
    assert "XCX" not in text and ".subckt vco_core_nofilter" in text
    assert ".subckt vco_nofilter" in text and "vlx tail_top tail_bot 0" in text
    assert "xlx" not in text.lower().replace("vlx", "")


def test_garbled_transient_record_is_refused(tmp_path):
    record = tmp_path / "isf.dat"
    record.write_text(" time vd\n 0.0 0.1\n 1e-12 nan\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(record)
    record.write_text(" time vd\n 0.0 0.1\n 1e-12 0.2 0.3\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(record)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "missing.dat")


def test_failed_simulation_is_an_error(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    runner = noise.Runner(tmp_path, "", tmp_path / "cells.spice")
    runner.run("good", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n")
    with pytest.raises(noise.NoiseError):
        runner.run("bad", "divider\nv1 a 0 1\nr1 a b 1k\nxr2 b 0 nosuchcell\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("drawn", [True, False])
def test_run_by_hand_takes_the_joined_bank_extraction(tmp_path, monkeypatch, drawn):
    root = tmp_path / "tree"
    (root / "build/xschem").mkdir(parents=True)
    (root / "build/xschem/vco_bank.spice").write_text(".subckt vco_bank a\n* schematic\n.ends\n.end\n")
    (root / "build/xschem/vco_core.spice").write_text(".subckt vco_core a\n.ends\n.end\n")
    if drawn:
        (root / "build/extracted").mkdir(parents=True)
        (root / "build/extracted/vco_bank_joined.spice").write_text(".subckt vco_bank a\n* joined\n.ends\n")
    kit = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    kit.mkdir(parents=True)
    (kit / "psp103.osdi").write_text("")
    monkeypatch.setattr(noise, "ROOT", root)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    _, netlist, temp, vdd = noise.corner_setup(tmp_path / "run", {}, "ss_hot")
    text = netlist.read_text()
    assert ("* joined" in text) == drawn and ("* schematic" in text) != drawn
    assert ".subckt vco_core" in text and (temp, vdd) == (125.0, 1.14)


# BANK GATE RESISTORS
SCHEMATIC_BANK = """.subckt vco_bank outp outn b0 b1 b2 b3 vp vi vgate vss
XRA0 outp sw0a vss rppd w=0.5u l=60u m=1 b=0
XRVP1 vgate gvp1 vss rppd w=0.5u l=9.6u m=1 b=0
XCVP1 outp gvp1 cap_cmim w=25.5u l=25.5u m=1
.ends
"""
EXTRACTED_BANK = """* vco_bank, extracted by Magic
.subckt vco_bank outp outn b0 b1 b2 b3 vp vi vgate vss
Rfloat0 net_20_35_12_25 0 1e15
X7 vgate gvi1 vss rppd l=9.6u w=0.5u
X38 gvp2 vgate vss rppd l=9.6u w=0.5u
X30 sw1b outn vss rppd l=60u w=0.5u
Cw189 vgate vss 1.28505e-14
.ends vco_bank
"""


def test_gate_resistors_by_model_and_net():
    assert noise.gate_resistors(SCHEMATIC_BANK) == {"xrvp1"}
    assert noise.gate_resistors(EXTRACTED_BANK) == {"x7", "x38"}
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors(SCHEMATIC_BANK.replace("vgate gvp1", "vbias gvp1"))


def test_loop_groups_of_a_flat_bank():
    one = np.array([1.0])
    off = {"r.xbank.x7.rrppd": (one, one), "r.xbank.x30.rrppd": (4 * one, 4 * one), "r.xbank.rfloat0": (one, one)}
    groups = noise.group_loop(one, off, off, 0.02, frozenset({"x7"}))
    assert groups["varactor_gates"][0] == pytest.approx(1.0)
    assert groups["bank"][0] == pytest.approx(5.0)


# ISF SCALING
TABLE = np.array([2.60e9 - 0.026e9 * band for band in range(16)])
INDUCTANCE = 3e-9


def tank_fit(table=TABLE):
    return {"vco": {"vi_v": [0.3, 0.6, 0.9], "f_vi_hz": [[f * 0.99, f, f * 1.01] for f in table]},
            "taps": {"vmid_v": 0.6}}


def measured_vco(band=8, frequency=2.392e9, swing=0.7, with_off=True):
    shape = np.array([-0.1, 1.0, 0.0, 0.0, 0.3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]) * 5e11
    item = dict(tank=shape.copy(), tail=0.2 * shape, tank_linearity=1.0, tail_linearity=1.0, period=1 / frequency,
                swing=swing, bias={"outp": np.full(16, 0.5)}, frequency=np.array([1e3, 1e9]),
                table={role: np.ones((16, 2)) for role in ("mn", "mp", "mt")}, bias_part=np.ones(2))
    variants = {"on": item}
    if with_off:
        variants["off"] = dict(item, tank=2 * shape, swing=0.8 * swing)
    return dict(band=band, carrier_hz=2.4e9, edge_ratio=1e-30, variants=variants)


def coil_resistance(frequency):
    # 3 nH with Q = 11 quoted at 2.44 GHz, the tank coil of spice/vco.spice
    series = 2 * np.pi * 2.44e9 * 3e-9 / 11
    return ((2 * np.pi * frequency * 3e-9) ** 2 + series ** 2) / series


def test_tank_coil_is_the_one_the_known_answers_assume():
    assert noise.coil_values() == pytest.approx((3e-9, 11.0, 2.44e9))


def test_isf_scales_with_the_peak_tank_charge():
    # Band 8 at 2.392 GHz and 0.70 V to band 5: C = 1/(ω²L) falls as 1/f², and the swing rises
    # with the coil's parallel resistance, so q = C·V barely moves.
    source_hz, target_hz = 2.392e9, 2.392e9 * TABLE[5] / TABLE[8]
    target_swing = 0.7 * coil_resistance(target_hz) / coil_resistance(source_hz)
    c_source = 1 / ((2 * np.pi * source_hz) ** 2 * INDUCTANCE)
    c_target = 1 / ((2 * np.pi * target_hz) ** 2 * INDUCTANCE)
    expected = (c_source * 0.7) / (c_target * target_swing)

    scaling = noise.isf_scaling(TABLE, 8, 5, source_hz, 0.7, INDUCTANCE)
    assert close(scaling["frequency_hz"], target_hz, 1e-12)
    assert close(scaling["swing_v"], target_swing, 1e-9)
    assert close(scaling["ratio"], expected, 1e-9)
    assert close(noise.tank_charge(source_hz, 0.7, INDUCTANCE), c_source * 0.7, 1e-12)
    assert not close(scaling["ratio"], 2 * expected, 0.2)
    assert not close(scaling["ratio"], expected / 2, 0.2)


def test_isf_scaling_with_a_fixed_swing_is_the_square_of_the_frequency_ratio(monkeypatch):
    monkeypatch.setattr(noise, "tank_swing", lambda swing, source, target: swing)
    scaling = noise.isf_scaling(TABLE, 8, 0, 2.392e9, 0.7, INDUCTANCE)
    ratio = (TABLE[0] / TABLE[8]) ** 2
    assert close(scaling["ratio"], ratio, 1e-9)
    assert not close(scaling["ratio"], 1 / ratio, 0.05)


def test_isf_scaling_of_the_same_band_is_one():
    scaling = noise.isf_scaling(TABLE, 8, 8, 2.392e9, 0.7, INDUCTANCE)
    assert scaling["ratio"] == pytest.approx(1.0, abs=1e-12)
    assert scaling["swing_v"] == pytest.approx(0.7)


def test_tank_swing_follows_the_tank_resistance():
    swing = noise.tank_swing(0.7, 2.40e9, 2.48e9)
    expected = 0.7 * coil_resistance(2.48e9) / coil_resistance(2.40e9)
    assert close(swing, expected, 1e-12)
    assert close(swing, 0.7 * (2.48 / 2.40) ** 2, 0.01)
    assert not close(swing, 2 * expected, 0.2)


def test_scaled_vco_takes_the_band_of_the_other_carrier():
    # The run found band 8 at 2.392 GHz, 0.4% under the table; the target band is the table's
    # nearest to 2.48 GHz, and its frequency the measured one times the ratio of the rows.
    fit = tank_fit()
    measured = measured_vco()
    scaled = noise.scale_vco(measured, fit, 2.48e9)
    band = int(np.argmin(np.abs(TABLE - 2.48e9)))
    assert scaled["band"] == band == 5 and scaled["measured_band"] == 8
    on = scaled["variants"]["on"]
    expected = noise.isf_scaling(TABLE, 8, band, 2.392e9, 0.7, noise.coil_values()[0])
    assert np.allclose(on["tank"], measured["variants"]["on"]["tank"] * expected["ratio"], rtol=1e-12)
    assert np.allclose(on["tail"], measured["variants"]["on"]["tail"] * expected["ratio"], rtol=1e-12)
    assert close(1 / on["period"], 2.392e9 * TABLE[5] / TABLE[8], 1e-12)
    assert on["bias"] is measured["variants"]["on"]["bias"]
    assert not np.allclose(on["tank"], 2 * measured["variants"]["on"]["tank"] * expected["ratio"], rtol=0.2)


def test_scaled_vco_at_its_own_carrier_is_unchanged():
    fit = tank_fit()
    measured = measured_vco(band=8, frequency=TABLE[8])
    scaled = noise.scale_vco(measured, fit, TABLE[8])
    assert scaled["band"] == 8
    for variant in ("on", "off"):
        assert np.allclose(scaled["variants"][variant]["tank"], measured["variants"][variant]["tank"], rtol=1e-12)


@pytest.mark.parametrize("garble", ["nan_frequency", "negative_swing", "band_outside", "no_table", "short_row"])
def test_scaling_refuses_a_missing_or_garbled_input(garble):
    fit = tank_fit()
    measured = measured_vco()
    if garble == "nan_frequency":
        fit["vco"]["f_vi_hz"][3][1] = float("nan")
    elif garble == "negative_swing":
        measured["variants"]["on"]["swing"] = -0.7
    elif garble == "band_outside":
        measured["band"] = 16
    elif garble == "no_table":
        del fit["vco"]["f_vi_hz"]
    elif garble == "short_row":
        fit["vco"]["f_vi_hz"][4] = [2.5e9]
    with pytest.raises(noise.NoiseError):
        noise.scale_vco(measured, fit, 2.48e9)


def test_vco_part_survives_its_file(tmp_path):
    measured = measured_vco()
    path = tmp_path / "vco.json"
    path.write_text(json.dumps(noise.vco_to_json(measured, "tt")))
    read = noise.vco_from_json(path, "tt")
    assert read["band"] == 8 and set(read["variants"]) == {"on", "off"}
    assert np.array_equal(read["variants"]["off"]["tank"], measured["variants"]["off"]["tank"])
    assert read["variants"]["on"]["table"]["mt"].shape == (16, 2)


@pytest.mark.parametrize("garble", ["missing", "corner", "no_on", "nan", "no_period", "not_json", "band_text"])
def test_garbled_vco_part_is_refused(tmp_path, garble):
    tree = noise.vco_to_json(measured_vco(), "tt")
    path = tmp_path / "vco.json"
    corner = "tt"
    if garble == "corner":
        corner = "ss_hot"
    elif garble == "no_on":
        del tree["variants"]["on"]
    elif garble == "nan":
        tree["variants"]["on"]["tail"][3] = float("nan")
    elif garble == "no_period":
        del tree["variants"]["on"]["period"]
    elif garble == "band_text":
        tree["band"] = "8"
    if garble == "not_json":
        path.write_text('{"band": 8, "variants": {"on": [')
    elif garble != "missing":
        path.write_text(json.dumps(tree))
    with pytest.raises(noise.NoiseError):
        noise.vco_from_json(path, corner)
