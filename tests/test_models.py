import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wicktail import fit as fit_tree

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
MODELS = sorted((ROOT / "model").glob("*_model.sv"))
PLACEHOLDER = json.loads((CASES / "models_fit.json").read_text())


# BUILD AND RUN

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def write_fit(folder, fit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.json").write_text(json.dumps(fit))
    result = subprocess.run([sys.executable, "-m", "wicktail.fitfile", str(folder / "fit.json"),
                             str(folder / "fit.svh")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def compile_bench(bench, fit_folder, out_folder):
    image = out_folder / f"{bench}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-I", str(fit_folder), "-o", str(image),
                             *map(str, MODELS), str(CASES / f"models_{bench}.sv")],
                            capture_output=True, text=True)
    return result, image


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.replace("_", "").isalnum():
            values[name] = float(value)
    return values


class Bench:
    def __init__(self, image):
        self.image = image

    def run(self, *plusargs):
        result = subprocess.run([tool("vvp"), "-n", str(self.image), *plusargs],
                                capture_output=True, text=True, timeout=300)
        return result.returncode, result.stdout + result.stderr, figures(result.stdout)

    def clean(self, *plusargs):
        code, output, values = self.run(*plusargs)
        assert code == 0, output
        assert "ERROR" not in output and "FATAL" not in output, output
        return values


@pytest.fixture(scope="module")
def placeholder_fit(tmp_path_factory):
    return write_fit(tmp_path_factory.mktemp("fit"), PLACEHOLDER)


@pytest.fixture(scope="module")
def bench(placeholder_fit, tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    built = {}

    def get(name):
        if name not in built:
            result, image = compile_bench(name, placeholder_fit, out)
            assert result.returncode == 0, result.stderr
            built[name] = Bench(image)
        return built[name]

    return get


# VCO

def tuning(fit, band, vp, vi):
    vco = fit["vco"]
    on_vi = np.interp(vi, vco["vi_v"], vco["f_vi_hz"][band])
    on_vp = np.interp(vp, vco["vp_v"], vco["f_vp_hz"][band])
    return on_vi + on_vp - vco["f_vp_hz"][band][len(vco["vp_v"]) // 2]


VCO = PLACEHOLDER["vco"]
VMID = PLACEHOLDER["taps"]["vmid_v"]


@pytest.mark.parametrize("band, vp, vi", [
    (7, VMID, VMID),
    (0, VMID, VCO["vi_v"][0]),
    (15, VMID, VCO["vi_v"][-1]),
    (3, VCO["vp_v"][0], VMID),
    (12, VCO["vp_v"][-1], VMID),
    (10, 0.55, 0.45),
])
def test_vco_period_follows_tables(bench, band, vp, vi):
    values = bench("vco").clean(f"+band={band}", f"+vp={vp}", f"+vi={vi}")
    expected = tuning(PLACEHOLDER, band, vp, vi)
    assert values["period_ps"] * 1e-12 == pytest.approx(1 / expected, rel=1e-5)
    assert values["freq_hz"] == pytest.approx(expected, rel=1e-9)


def test_vco_gain_scale_acts_on_vp_only(bench):
    vp = VCO["vp_v"][-1]
    values = bench("vco").clean("+band=5", f"+vp={vp}", f"+vi={VCO['vi_v'][1]}", "+kvp_scale=2.2")
    centre = tuning(PLACEHOLDER, 5, VMID, VCO["vi_v"][1])
    expected = centre + 2.2 * (tuning(PLACEHOLDER, 5, vp, VCO["vi_v"][1]) - centre)
    assert values["freq_hz"] == pytest.approx(expected, rel=1e-9)


def test_vco_band_15_is_lowest(bench):
    low = bench("vco").clean("+band=15")["period_ps"]
    high = bench("vco").clean("+band=0")["period_ps"]
    assert low > high * 1.1


def test_vco_startup_and_disable(bench):
    values = bench("vco").clean()
    half_period = 0.5 / tuning(PLACEHOLDER, 7, VMID, VMID)
    assert values["first_edge_ps"] * 1e-12 == pytest.approx(VCO["startup_s"] + half_period, abs=1e-15)
    assert values["edges_disabled"] == 0
    assert values["edges_after_disable"] == 0


def test_vco_phase_follows_vp_step(bench):
    values = bench("vco").clean("+step")
    after = tuning(PLACEHOLDER, 7, VCO["vp_v"][3], VMID)
    assert values["step_period_ps"] * 1e-12 == pytest.approx(1 / after, rel=1e-5)

    # The count over the window is the integral of the frequency, within one edge.
    before = tuning(PLACEHOLDER, 7, VMID, VMID)
    window_start = values["step_start_ps"] - 123.456
    cycles = before * 123.456e-12 + after * (values["step_last_edge_ps"] - values["step_start_ps"]) * 1e-12
    assert abs(values["step_edges"] - cycles) <= 1.0
    assert values["step_last_edge_ps"] > window_start


@pytest.mark.parametrize("ratio", [1.0, 1.4])
def test_vco_swing_follows_tail_ratio(bench, ratio):
    values = bench("vco").clean(f"+tail_ratio={ratio}")
    assert values["swing_v"] == pytest.approx(VCO["swing_v"] * ratio, rel=1e-9)
    assert values["swing_stepped_v"] == pytest.approx(VCO["swing_v"] * ratio * 1.5, rel=1e-9)
    assert values["swing_disabled_v"] == 0.0
    assert values["swing_after_disable_v"] == 0.0


def test_vco_band_unknown_is_fatal(bench):
    code, output, _ = bench("vco").run("+band_x")
    assert code != 0
    assert "vco_model: band is" in output


def test_vco_outside_table_reported_once_past_margin(bench):
    code, output, _ = bench("vco").run("+vp=0.85", "+long")
    assert code == 0
    assert output.count("outside the fitted table") == 1
    bench("vco").clean("+vp=0.825", "+long")


# LO BUFFER AND DIVIDER

def test_lo_buffer_delay_and_complement(bench):
    values = bench("lo_buffer").clean()
    delay = PLACEHOLDER["lo_buffer"]["delay_s"]
    assert values["clk_div_delay_ps"] * 1e-12 == pytest.approx(delay, abs=1e-15)
    assert values["lo_p_delay_ps"] * 1e-12 == pytest.approx(delay, abs=1e-15)
    assert values["complement_errors"] == 0


@pytest.mark.parametrize("p, ratio", [(14, 30), (15, 31), (0, 16)])
def test_mmd_counts(bench, p, ratio):
    values = bench("mmd").clean(f"+p={p}")
    assert values["ratio_min"] == ratio
    assert values["ratio_max"] == ratio
    assert values["delay_ps"] * 1e-12 == pytest.approx(PLACEHOLDER["mmd"]["delay_s"], abs=1e-15)


def test_mmd_takes_p_at_the_output_edge(bench):
    values = bench("mmd").clean("+p=15", "+p_next=14")
    assert values["ratio_after_change_0"] == 31
    assert values["ratio_after_change_1"] == 30
    assert values["ratio_after_change_2"] == 30


def test_mmd_unknown_p_reported(bench):
    code, output, _ = bench("mmd").run("+p_x")
    assert "mmd_model: p is xxxx" in output


# PFD

PFD = PLACEHOLDER["pfd"]


@pytest.mark.parametrize("skew_ps, up_extra, dn_extra", [(0, 0, 0), (3000, 3000, 0), (-3000, 0, 3000)])
def test_pfd_pulse_widths(bench, skew_ps, up_extra, dn_extra):
    values = bench("pfd").clean(f"+skew_ps={skew_ps}")
    reset_ps = PFD["reset_delay_s"] * 1e12
    assert values["up_width_ps"] == pytest.approx(reset_ps + up_extra, abs=0.01)
    assert values["dn_width_ps"] == pytest.approx(reset_ps + dn_extra, abs=0.01)
    assert values["up_delay_ps"] == pytest.approx(PFD["delay_s"] * 1e12, abs=0.01)


@pytest.mark.parametrize("skew_ps, late", [(3000, 1), (-3000, 1), (1100, 1), (-1100, 1),
                                           (500, 0), (-500, 0), (900, 0), (-900, 0), (0, 0)])
def test_pfd_late_from_pulse_width(bench, skew_ps, late):
    values = bench("pfd").clean(f"+skew_ps={skew_ps}")
    assert [values[f"late_{k}"] for k in range(3, 9)] == [late] * 6


# One skewed cycle (cycle 4). A leading div is flagged in the cycle that its own reference edge
# opens, a lagging div and a pulse that grows long only after the edge in the next one.
@pytest.mark.parametrize("skew_ps, flagged", [(3000, 5), (-3000, 4), (1100, 5), (-1100, 5)])
def test_pfd_late_held_for_one_cycle(bench, skew_ps, flagged):
    values = bench("pfd").clean(f"+skew_ps={skew_ps}", "+once")
    assert [k for k in range(1, 9) if values[f"late_{k}"]] == [flagged]


# PUMPS

PROP = PLACEHOLDER["pump_prop"]
INT = PLACEHOLDER["pump_int"]


def test_pump_prop_pulse_against_exponential(bench):
    values = bench("pump_prop").clean()
    vref = 0.6
    tau = PROP["r_ohm"] * PROP["cp_f"]
    swing = 24 * PROP["unit_up_a"] * PROP["r_ohm"]
    rise = values["up_rise_ps"] * 1e-12
    fall = rise + 1e-9

    def after_up(t):
        end = vref + swing * (1 - math.exp(-(min(t, fall) - rise) / tau))
        return vref + (end - vref) * math.exp(-max(t - fall, 0) / tau)

    step = after_up(fall) - vref
    assert values["vp_start_v"] == pytest.approx(vref, abs=1e-6)
    assert values["vp_up_end_v"] - vref == pytest.approx(step, rel=1e-4)
    assert values["vp_up_later_v"] == pytest.approx(after_up(values["vp_up_later_ps"] * 1e-12), abs=1e-4 * step)

    down = 24 * PROP["unit_dn_a"] * PROP["r_ohm"] * (1 - math.exp(-1e-9 / tau))
    assert values["vp_dn_end_v"] - values["vp_rest_v"] == pytest.approx(-down, rel=1e-3)


def test_pump_prop_trim_enable_and_disable(bench):
    values = bench("pump_prop").clean()
    assert values["vp_trim_up_v"] - 0.6 == pytest.approx(PROP["vp_trim_up_v"], abs=1e-4)
    assert values["vp_trim_dn_v"] - 0.6 == pytest.approx(PROP["vp_trim_dn_v"], abs=1e-4)
    assert values["vp_recovering_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["vp_disabled_v"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("case, text, fatal", [
    ("compliance", "pump_prop_model: vp 1.000 V held at the compliance limit", False),
    ("both", "pump_prop_model: up and dn both high for 1000.0 ps", False),
    ("code_x", "pump_prop_model: code is xxxxxx with en high", True),
    ("trim_both", "pump_prop_model: trim_up and trim_dn both held", False),
])
def test_pump_prop_misuse(bench, case, text, fatal):
    code, output, values = bench("pump_prop").run(f"+{case}")
    assert output.count(text) == 1, output
    assert (code != 0) == fatal
    if case == "compliance":
        assert values["vp_held_v"] == pytest.approx(PROP["compliance_high_v"], abs=1e-9)


def test_pump_int_slope_and_sign(bench):
    values = bench("pump_int").clean()
    step = 8 * INT["unit_up_a"] * 10e-9 / INT["ci_f"]
    assert values["vi_up_step_v"] == pytest.approx(step, rel=1e-6)
    assert values["vi_up_hold_v"] == pytest.approx(step, rel=1e-6)
    assert values["vi_dn_step_v"] == pytest.approx(-8 * INT["unit_dn_a"] * 10e-9 / INT["ci_f"], rel=1e-6)


def test_pump_int_charge_near_lock(bench):
    values = bench("pump_int").clean()
    gain, knee = INT["charge_gain"], INT["charge_knee_s"]
    both = 8 * (INT["unit_up_a"] - INT["unit_dn_a"]) * 200e-12

    def expected(unit, sign, lead):
        return (sign * 8 * unit * lead * (1 + (gain - 1) * min(lead, knee) / lead) + both) / INT["ci_f"]

    assert values["vi_up_lead_30_v"] == pytest.approx(expected(INT["unit_up_a"], 1, 30e-12), rel=1e-6)
    assert values["vi_up_lead_200_v"] == pytest.approx(expected(INT["unit_up_a"], 1, 200e-12), rel=1e-6)
    assert values["vi_dn_lead_30_v"] == pytest.approx(expected(INT["unit_dn_a"], -1, 30e-12), rel=1e-6)


@pytest.mark.parametrize("case, unit, sign", [("lead_up", "unit_up_a", 1), ("lead_dn", "unit_dn_a", -1)])
def test_pump_prop_charge_near_lock(bench, tmp_path, case, unit, sign):
    plain = dict(PLACEHOLDER, pump_prop=dict(PROP, charge_gain=1.0))
    result, image = compile_bench("pump_prop", write_fit(tmp_path / "fit", plain), tmp_path)
    assert result.returncode == 0, result.stderr
    without = Bench(image).clean(f"+{case}")["vp_lead_v"]
    with_gain = bench("pump_prop").clean(f"+{case}")["vp_lead_v"]
    kick = sign * (PROP["charge_gain"] - 1) * 24 * PROP[unit] * 30e-12 / PROP["cp_f"]
    assert with_gain - without == pytest.approx(kick, rel=1e-6)


def test_pump_int_forced_taps(bench):
    values = bench("pump_int").clean()
    assert values["vi_forced_mid_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["vi_forced_pulse_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["vi_forced_lo_v"] == pytest.approx(0.3, abs=1e-5)
    assert values["vi_forced_hi_v"] == pytest.approx(0.9, abs=1e-5)
    elapsed = values["vi_toward_mid_ps"] - values["release_hi_ps"]
    assert values["vi_toward_mid_v"] == pytest.approx(0.6 + 0.3 * math.exp(-elapsed / values["force_tau_ps"]), abs=1e-5)


def test_pump_int_compliance_reported(bench):
    code, output, values = bench("pump_int").run("+compliance")
    assert output.count("pump_int_model: vi 1.000 V held at the compliance limit") == 1
    assert values["vi_held_v"] == pytest.approx(INT["compliance_high_v"], abs=1e-9)


# VI WINDOW AND BIAS

def window_points(values):
    return [values.get(name) for name in ("low_clear_v", "high_set_v", "high_clear_v", "low_set_v")]


def test_vi_window_thresholds_both_sweeps(bench):
    values = bench("vi_window").clean()
    assert values["low_initial"] == 0 and values["high_initial"] == 0
    assert values["low_disabled"] == 0 and values["high_disabled"] == 0
    assert window_points(values) == pytest.approx([0.3, 0.9, 0.9, 0.3], abs=2e-4)


def test_vi_window_follows_taps_and_fitted_offsets(tmp_path):
    fit = json.loads(json.dumps(PLACEHOLDER))
    fit["vi_window"] = {"low_v": 0.32, "high_v": 0.87}
    result, image = compile_bench("vi_window", write_fit(tmp_path / "fit", fit), tmp_path)
    assert result.returncode == 0, result.stderr
    values = Bench(image).clean("+vlo=0.35", "+vhi=0.85")
    assert window_points(values) == pytest.approx([0.37, 0.82, 0.82, 0.37], abs=2e-4)


def test_vi_window_without_taps_reported(bench):
    code, output, _ = bench("vi_window").run("+no_taps")
    assert "vi_window_model: enabled with vlo 0.000 V and vhi 0.000 V" in output


def test_bias_taps_and_disable(bench):
    values = bench("bias").clean()
    taps = PLACEHOLDER["taps"]
    for name in ("vlo", "vmid", "vhi", "vgate"):
        assert values[f"{name}_v"] == pytest.approx(taps[f"{name}_v"], abs=1e-9)
    assert values["vref_disabled_v"] == 0.0
    assert values["vmid_disabled_v"] == 0.0
    assert values["vref_off_v"] == 0.0


def test_bias_vref_settles_with_precharge(bench):
    values = bench("bias").clean("+pre")
    vref = PLACEHOLDER["taps"]["vref_v"]
    tau = PLACEHOLDER["bias"]["vref_settle_s"] / math.log(vref / 1e-3)
    for name in ("half_settle", "settle"):
        elapsed = values[f"vref_{name}_ps"] * 1e-12
        assert values[f"vref_{name}_v"] == pytest.approx(vref * (1 - math.exp(-elapsed / tau)), abs=1e-7)
    assert vref - values["vref_half_settle_v"] > 10e-3
    assert vref - values["vref_settle_v"] < 1.05e-3
    assert values["vref_40us_v"] == pytest.approx(vref, abs=1e-6)


def test_bias_vref_slow_without_precharge(bench):
    values = bench("bias").clean()
    vref = PLACEHOLDER["taps"]["vref_v"]
    tau = 185.7e-6 / math.log(0.6 / 1e-3)
    for name in ("settle", "40us"):
        elapsed = values[f"vref_{name}_ps"] * 1e-12
        assert values[f"vref_{name}_v"] == pytest.approx(vref * (1 - math.exp(-elapsed / tau)), abs=1e-7)
    assert values["vref_40us_v"] < 0.8 * vref


# TAIL CODE

TAIL = PLACEHOLDER["bias"]["tail_ratio"]
FAST_TAU = PLACEHOLDER["bias"]["tail_fast_tau_s"]
SLOW_TAU = PLACEHOLDER["bias"]["tail_slow_tau_s"]


def test_bias_tail_ratio_at_each_code(bench):
    values = bench("bias_tail").clean()
    assert [values[f"ratio_code_{code}"] for code in range(4)] == pytest.approx(TAIL, abs=1e-5)
    assert values["ratio_slow_settled"] == pytest.approx(TAIL[0], abs=1e-5)
    assert values["ratio_code_2_filtered"] == pytest.approx(TAIL[2], abs=1e-5)


# The ratio is updated at ticks of a fiftieth of the time constant, so each 63% point is the
# first tick past 1 - 1/e, and its value is checked against the exponential at that tick.
@pytest.mark.parametrize("name, start, end, tau", [
    ("enable_63", 0.0, TAIL[0], FAST_TAU),
    ("fast_63", TAIL[0], TAIL[3], FAST_TAU),
    ("slow_63", TAIL[3], TAIL[0], SLOW_TAU),
    ("slow_rise_63", TAIL[0], TAIL[2], SLOW_TAU),
])
def test_bias_tail_63_point(bench, name, start, end, tau):
    values = bench("bias_tail").clean()
    elapsed = values[f"{name}_ps"] * 1e-12
    assert tau * (1 - 1e-6) <= elapsed <= tau * 1.021
    assert values[f"{name}_ratio"] == pytest.approx(end + (start - end) * math.exp(-elapsed / tau), abs=1e-9)


def test_bias_tail_filtered_step_holds_over_the_fast_constant(bench):
    values = bench("bias_tail").clean()
    assert values["slow_at_fast_tau"] > TAIL[3] - 0.01 * (TAIL[3] - TAIL[0])


def test_bias_tail_zero_with_en_low(bench):
    values = bench("bias_tail").clean()
    assert values["ratio_disabled"] == 0.0
    assert values["ratio_off"] == 0.0


@pytest.mark.parametrize("case, text", [("tail_x", "bias_model: tail xx, tail_bypass 0 with en high"),
                                        ("bypass_x", "bias_model: tail 10, tail_bypass x with en high")])
def test_bias_tail_unknown_reported(bench, case, text):
    code, output, values = bench("bias_tail").run(f"+{case}")
    assert output.count(text) == 1, output
    assert values["ratio_held"] == pytest.approx(TAIL[2], abs=1e-5)


# SWING DETECTOR

DETECT = PLACEHOLDER["swing_detect"]
DELAY_PS = DETECT["delay_s"] * 1e12


def edges(values, name):
    return values[f"{name}_rises"], values[f"{name}_falls"]


def test_swing_detect_delay_both_ways(bench):
    values = bench("swing_detect").clean()
    assert values["ok_before_delay"] == 0
    assert edges(values, "enable") == (1, 0)
    assert values["enable_rise_ps"] == pytest.approx(DELAY_PS, abs=0.01)
    assert edges(values, "drop") == (0, 1)
    assert values["drop_fall_ps"] == pytest.approx(DELAY_PS, abs=0.01)
    assert edges(values, "return") == (1, 0)
    assert values["return_rise_ps"] == pytest.approx(DELAY_PS, abs=0.01)


def test_swing_detect_only_above_the_threshold(bench):
    values = bench("swing_detect").clean()
    assert DETECT["threshold_v"] == 0.65
    assert edges(values, "below") == (0, 1)


def test_swing_detect_held_low_with_en_low(bench):
    values = bench("swing_detect").clean()
    assert edges(values, "disabled") == (0, 0)
    assert values["ok_disabled"] == 0
    assert edges(values, "reenable") == (1, 1)
    assert values["reenable_fall_ps"] == 0.0
    assert values["reenable_rise_ps"] == pytest.approx(1.5 * DELAY_PS, abs=0.01)
    assert edges(values, "pending") == (1, 0)
    assert values["pending_rise_ps"] == pytest.approx(1.5 * DELAY_PS, abs=0.01)
    assert values["ok_off"] == 0


def test_swing_detect_passes_an_excursion_shorter_than_the_delay(bench):
    values = bench("swing_detect").clean()
    assert edges(values, "short") == (1, 1)
    assert values["short_rise_ps"] == pytest.approx(DELAY_PS, abs=0.01)
    assert values["short_fall_ps"] - values["short_rise_ps"] == pytest.approx(values["short_width_ps"], abs=0.01)


def test_swing_detect_en_unknown_reported(bench):
    code, output, values = bench("swing_detect").run("+en_x")
    assert output.count("swing_detect_model: en is x") == 1, output
    assert values["ok_off"] == 0


# CLOSED LOOP

def test_loop_locks_at_n_times_fref(bench):
    values = bench("loop").clean()
    assert values["mean_freq_hz"] == pytest.approx(30 * 80e6, rel=1e-6)
    assert values["late_cycles"] == 0
    assert values["window"] == 0
    assert values["swing_v"] == pytest.approx(VCO["swing_v"] * TAIL[0], rel=1e-6)
    assert values["swing_ok"] == 1


def test_loop_out_of_band_target_flagged(bench):
    code, output, values = bench("loop").run("+p=15")
    assert "outside the fitted table of band 10" in output
    assert "pump_int_model: vi 1.000 V held at the compliance limit" in output
    assert values["late_cycles"] > 40
    assert values["window"] == 1


# FIT FILE

def test_fit_missing_fails_compile(tmp_path):
    (tmp_path / "fit").mkdir()
    result, _ = compile_bench("mmd", tmp_path / "fit", tmp_path)
    assert result.returncode != 0


@pytest.mark.parametrize("damage", ["truncate", "typo"])
def test_fit_garbled_fails_compile(placeholder_fit, tmp_path, damage):
    text = (placeholder_fit / "fit.svh").read_text()
    text = text[: len(text) // 2] if damage == "truncate" else text.replace("localparam real", "localparam reel", 1)
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "fit.svh").write_text(text)
    result, _ = compile_bench("pfd", tmp_path / "fit", tmp_path)
    assert result.returncode != 0


def test_fit_missing_key_fails_compile(tmp_path):
    fit = json.loads(json.dumps(PLACEHOLDER))
    del fit["pump_prop"]["r_ohm"]
    result, _ = compile_bench("pump_prop", write_fit(tmp_path / "fit", fit), tmp_path)
    assert result.returncode != 0


def test_fit_out_of_range_is_fatal(tmp_path):
    fit = json.loads(json.dumps(PLACEHOLDER))
    fit["pump_prop"]["r_ohm"] = -2500.0
    result, image = compile_bench("pump_prop", write_fit(tmp_path / "fit", fit), tmp_path)
    assert result.returncode == 0, result.stderr
    code, output, _ = Bench(image).run()
    assert code != 0
    assert "pump_prop_model: fitted parameters out of range" in output


@pytest.mark.parametrize("block, key, value, text", [
    ("bias", "tail_ratio", [1.0, 1.4, 1.2, 1.6], "bias_model: tail ratio does not rise at code 2"),
    ("bias", "tail_ratio", [0.0, 1.2, 1.4, 1.6], "bias_model: tail ratio 0 at code 0"),
    ("bias", "tail_ratio", [1.0, 1.2, 1.4], "bias_model: 3 tail ratios, not 4"),
    ("bias", "tail_slow_tau_s", 20e-9, "bias_model: tail filter time constants"),
    ("bias", "tail_fast_tau_s", -40e-9, "bias_model: tail filter time constants"),
    ("swing_detect", "threshold_v", 0.9, "swing_detect_model: threshold 0.9 V"),
    ("swing_detect", "delay_s", 0.0, "swing_detect_model: threshold 0.65 V, delay 0 s"),
])
def test_fit_tail_and_detector_out_of_range_are_fatal(tmp_path, block, key, value, text):
    fit = json.loads(json.dumps(PLACEHOLDER))
    fit[block][key] = value
    result, image = compile_bench("bias_tail", write_fit(tmp_path / "fit", fit), tmp_path)
    assert result.returncode == 0, result.stderr
    code, output, _ = Bench(image).run()
    assert code != 0
    assert text in output, output


@pytest.mark.parametrize("block, key", [("bias", "tail_ratio"), ("bias", "tail_slow_tau_s"),
                                        ("swing_detect", "threshold_v")])
def test_fit_tail_or_detector_key_missing_fails_compile(tmp_path, block, key):
    fit = json.loads(json.dumps(PLACEHOLDER))
    del fit[block][key]
    result, _ = compile_bench("swing_detect", write_fit(tmp_path / "fit", fit), tmp_path)
    assert result.returncode != 0


def test_fit_tree_rejects_three_tail_ratios():
    fit_tree.check_tree({"bias": {"tail_ratio": TAIL}})
    with pytest.raises(fit_tree.FitError, match="bias.tail_ratio has shape"):
        fit_tree.check_tree({"bias": {"tail_ratio": [1.0, 1.2, 1.4]}})


# VERILATOR

@pytest.mark.parametrize("name, plusargs", [("pfd", ["+skew_ps=-3000", "+once"]), ("vco", ["+band=3", "+step"]),
                                            ("pump_prop", []), ("bias_tail", []), ("swing_detect", [])])
def test_verilator_matches_icarus(bench, placeholder_fit, tmp_path, name, plusargs):
    build = tmp_path / "obj"
    result = subprocess.run([tool("verilator"), "--binary", "--timing", f"-I{placeholder_fit}",
                             "--top-module", f"models_{name}", "-Mdir", str(build),
                             *map(str, MODELS), str(CASES / f"models_{name}.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    run = subprocess.run([str(build / f"Vmodels_{name}"), *plusargs], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    verilated = figures(run.stdout)
    reference = bench(name).clean(*plusargs)
    assert verilated.keys() == reference.keys()
    for key, value in reference.items():
        assert verilated[key] == pytest.approx(value, rel=1e-6, abs=1e-9), key


# PULSES SHORTER THAN A DELAY
# A delayed nonblocking assignment is inertial in Verilator and drops such pulses, so every delayed
# copy in the models must pass them in both simulators.

def verilate(bench_name, fit_folder, build):
    result = subprocess.run([tool("verilator"), "--binary", "--timing", f"-I{fit_folder}",
                             "--top-module", f"models_{bench_name}", "-Mdir", str(build),
                             *map(str, MODELS), str(CASES / f"models_{bench_name}.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return build / f"Vmodels_{bench_name}"


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_pfd_pulse_shorter_than_its_delay(tmp_path, simulator):
    fit = json.loads(json.dumps(PLACEHOLDER))
    fit["pfd"].update(reset_delay_s=200e-12, delay_s=300e-12)
    folder = write_fit(tmp_path / "fit", fit)
    if simulator == "icarus":
        result, image = compile_bench("pfd", folder, tmp_path)
        assert result.returncode == 0, result.stderr
        values = Bench(image).clean("+skew_ps=0")
    else:
        run = subprocess.run([str(verilate("pfd", folder, tmp_path / "obj")), "+skew_ps=0"],
                             capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stdout + run.stderr
        values = figures(run.stdout)
    assert values["up_width_ps"] == pytest.approx(200.0, abs=0.01)
    assert values["dn_width_ps"] == pytest.approx(200.0, abs=0.01)
    assert values["up_delay_ps"] == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_lo_buffer_delay_longer_than_half_period(tmp_path, simulator):
    fit = json.loads(json.dumps(PLACEHOLDER))
    fit["lo_buffer"]["delay_s"] = 300e-12
    folder = write_fit(tmp_path / "fit", fit)
    if simulator == "icarus":
        result, image = compile_bench("lo_buffer", folder, tmp_path)
        assert result.returncode == 0, result.stderr
        values = Bench(image).clean()
    else:
        run = subprocess.run([str(verilate("lo_buffer", folder, tmp_path / "obj"))],
                             capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stdout + run.stderr
        values = figures(run.stdout)
    # The bench takes each delay from the latest input edge, so it is read modulo the period.
    period_ps = 2 * 208.333
    assert values["clk_div_delay_ps"] % period_ps == pytest.approx(300.0, abs=0.01)
    assert values["lo_p_delay_ps"] % period_ps == pytest.approx(300.0, abs=0.01)
    assert values["complement_errors"] == 0


def test_pump_prop_trim_below_code_compliance(tmp_path):
    # At ss_hot vref plus the down offset lies below the compliance limit of the code current.
    fit = json.loads(json.dumps(PLACEHOLDER))
    fit["pump_prop"]["compliance_low_v"] = 0.6 + PROP["vp_trim_dn_v"] + 0.02
    result, image = compile_bench("pump_prop", write_fit(tmp_path / "fit", fit), tmp_path)
    assert result.returncode == 0, result.stderr
    values = Bench(image).clean()
    assert values["vp_trim_dn_v"] - 0.6 == pytest.approx(PROP["vp_trim_dn_v"], abs=1e-4)
    assert values["vp_trim_up_v"] - 0.6 == pytest.approx(PROP["vp_trim_up_v"], abs=1e-4)
