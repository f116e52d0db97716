import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wicktail import blocks, fit, fitfile, loop, vco_table
from wicktail.blocks import BenchError, ROOT
from wicktail.fit import FitError

BANDS = 16
# The full staircase: every point of every band in two runs.
VCO_RUNS = {"vco_low": fit.full_steps(range(8)), "vco_high": fit.full_steps(range(15, 7, -1))}
VCO_TIMING = dict(tfirst=40e-9, tband=12e-9, tstep=8e-9, tlong=12e-9)
VCO_WINDOW_S = fit.WINDOW_S
# The tuning table: every point of bands 0 and 15 and the vi ends of the others in one run,
# fitted to the tank's equation (wicktail/vco_table.py).
TABLE_RUNS = {"vco_table": fit.table_steps()}
CURVE_BANDS = (0, 15)
TABLE_TIMING = dict(tfirst=40e-9, tband=7e-9, tstep=7e-9, tlong=12e-9)
TABLE_WINDOW_S = fit.WINDOW_S
STAIRCASES = {"full": (VCO_RUNS, VCO_TIMING, VCO_WINDOW_S), "short": (TABLE_RUNS, TABLE_TIMING, TABLE_WINDOW_S)}
VCO_SECTION_S = 20e-9   # delay section, as benches/model/vco.sp sets tsection
PFD_STEP_S = 0.25e-9
# The late threshold sat at 0.65 to 0.95 ns at every corner, so the coarse skews end at 1.5 ns.
PFD_COARSE_S = [PFD_STEP_S * k for k in range(1, 7)]
PFD_FINE_STEPS = 5
PFD_CYCLE_S = 12.5e-9
PFD_START_S = 2e-9
PFD_TEDGE_S = 100e-12
PFD_ALIGNED_CYCLES = 3
PFD_ALIGNED_S = PFD_START_S + PFD_ALIGNED_CYCLES * PFD_CYCLE_S + 1.5e-9   # past every window of pfd_timing
PFD_LATE_STEP_S = 250e-12   # largest step of the split deck's late run
# The charge deck's errors about the lock skew, which must cover it with 20 ps on either side.
CHARGE_NEAR_S = [step * 1e-12 for step in range(-20, 51, 10)]
CHARGE_SPAN_S = 20.5e-12   # half width of the slope fit about the lock skew
CHARGE_SKEWS_S = (0.0, 25e-12)   # lock skews that the trim must also serve
# The divider is read at 25 time steps a clock cycle, which moved its delay by 1 ps or less against 50.
MMD_STEPS = 25
PUMP_CODES = dict(pcode=24, icode=5)
VREF_TOLERANCE_V = 1e-3
TAIL_STEPS = dict(start_s=3e-6, dwell_s=1e-6)   # as benches/model/bias.sp sets tcode and tdwell
LOOP = dict(fref_hz=80e6, n_nominal=30, ip_code_nominal=24, ii_code=5, ip_unit_codes=63,
            ii_unit_codes=15)
N_VALUES = (30, 31)
NO_LOCK_US = -1.0   # lock_time_us of a cold start without lock, which a maximum of lock time refuses as negative
FILTER_N = 30
HARNESS = ROOT / "tb" / "run_cold_start.sh"
HARNESS_FILES = ("tb/cold_start.sv", "tb/pll_model_top.sv", "tb/run_cold_start.sh")


class StageError(Exception):
    pass


# VCO
def vco_plateaus(steps, timing=VCO_TIMING):
    return fit.schedule(steps, **timing)


def plateau_window(plateaus, band, point):
    for index, (plateau_band, plateau_point, end) in enumerate(plateaus):
        if plateau_band == band and plateau_point == point:
            start = plateaus[index - 1][2] if index else 0.0
            return start, end
    raise FitError(f"no plateau {point} in band {band}")


def vco_jobs(pool, setup, staircase="short"):
    runs, timing, _ = STAIRCASES[staircase]
    jobs = {}
    for name, steps in runs.items():
        plateaus = vco_plateaus(steps, timing)
        jobs[name] = pool.submit(setup, "vco.sp", name, fills=fit.staircase_fills(plateaus),
                                 tstop=plateaus[-1][2], tsection=VCO_SECTION_S)
    return jobs


def run_taps(run):
    return {"vlo_v": run.figure("tap_vlo"), "vmid_v": run.figure("tap_vmid"), "vhi_v": run.figure("tap_vhi"),
            "vref_v": run.figure("tap_vref"), "vgate_v": run.figure("tap_vgate")}


def staircase_run(run, steps, timing, window):
    """Taps, {band: {point: Hz}}, start-up, and the least swing and largest current of the bands,
    from one staircase run.

    Swing and current are read at the middle point, or at vi = vlo in a band without it, where the
    full staircase gave the same swing within 2 mV at ss_hot.
    """
    taps = run_taps(run)
    plateaus = vco_plateaus(steps, timing)
    table = run.table("vco.dat")
    measured = fit.plateau_frequencies(table, taps, plateaus, window)

    time_s, vd = table["time"], table["vd"]
    start, end = plateau_window(plateaus, plateaus[0][0], plateaus[0][1])
    startup = fit.startup_time(time_s, vd, fit.peak(time_s, vd, end - window, end))
    swings, currents = [], []
    ends = {}
    for band, point, end in plateaus:
        if point == "mid" or (point == "vi_lo" and band not in ends):
            ends[band] = end
    missing = sorted({band for band, _, _ in plateaus} - set(ends))
    if missing:
        raise FitError(f"bands {missing} have neither a middle point nor one at vi = vlo")
    for band, end in ends.items():
        swings.append(fit.peak(time_s, vd, end - window, end))
        currents.append(fit.window_mean(time_s, table["ivco"], end - window, end))
    return taps, measured, dict(startup_s=startup, swing_v=min(swings), current_a=max(currents))


def vco_keys(taps, measured, bands):
    """The fit's VCO keys of bands, with the tables fitted to the tank's equation."""
    rows = vco_table.table(measured, taps, bands)
    vco = {
        "vi_v": [taps["vlo_v"], taps["vmid_v"] - fit.FAR_V, taps["vmid_v"] - fit.NEAR_V, taps["vmid_v"],
                 taps["vmid_v"] + fit.NEAR_V, taps["vmid_v"] + fit.FAR_V, taps["vhi_v"]],
        "vp_v": [taps["vmid_v"] - fit.WIDE_V, taps["vmid_v"] - fit.FAR_V, taps["vmid_v"] - fit.NEAR_V,
                 taps["vmid_v"], taps["vmid_v"] + fit.NEAR_V, taps["vmid_v"] + fit.FAR_V,
                 taps["vmid_v"] + fit.WIDE_V],
        "f_vi_hz": [rows[band][0] for band in bands],
        "f_vp_hz": [rows[band][1] for band in bands],
    }
    per_band = [fit.gains(*rows[band]) for band in bands]
    for key in ("kvp_hz_per_v", "kvp_chord_hz_per_v", "kvi_hz_per_v", "kvi_chord_hz_per_v"):
        vco[key] = [gains[key] for gains in per_band]
    return vco


def measure_vco(runs, vdd, schedule=VCO_RUNS, timing=VCO_TIMING, window=VCO_WINDOW_S):
    """Taps, VCO tables of all sixteen bands and LO buffer from staircase runs; schedule gives each
    run's (band, point) steps."""
    taps, measured, figures, delays, buffer_currents = None, {}, [], [], []
    for name, run in runs.items():
        this_taps, points, run_figures = staircase_run(run, schedule[name], timing, window)
        taps = taps or this_taps
        for band, values in points.items():
            measured.setdefault(band, {}).update(values)
        figures.append(run_figures)
        delay, buffer_current = buffer_section(run.table("delay.dat"), vdd)
        delays.append(delay)
        buffer_currents.append(buffer_current)

    vco = vco_keys(taps, measured, list(range(BANDS)))
    vco.update(swing_v=min(entry["swing_v"] for entry in figures),
               current_a=max(entry["current_a"] for entry in figures),
               startup_s=max(entry["startup_s"] for entry in figures))
    lo_buffer = {"delay_s": float(np.mean(delays)), "current_a": max(buffer_currents)}
    return taps, vco, lo_buffer


def buffer_section(table, vdd, end=VCO_SECTION_S):
    """LO buffer delay into the running divider and buffer current over the last window of the
    delay section, which holds the run's first band at its middle point."""
    time_s = table["time"]
    if time_s[-1] < end - 1e-12:
        raise FitError(f"delay section stops at {time_s[-1]:.4g} s, before {end:.4g} s")
    start = end - fit.WINDOW_S
    delay = fit.edge_delay(time_s, table["vd"], table["v(clk_div)"], vdd / 2, start, end)
    return delay, fit.window_mean(time_s, table["ibuf"], start, end)


def with_trim_chord(vco, taps, prop):
    """The VCO keys with kvp_trim_chord_hz_per_v, the chord over the vp offsets of the trim."""
    low = taps["vref_v"] + prop["vp_trim_dn_v"]
    high = taps["vref_v"] + prop["vp_trim_up_v"]
    chords = [fit.chord(vco["vp_v"], row, low, high) for row in vco["f_vp_hz"]]
    result = {}
    for key, value in vco.items():
        result[key] = value
        if key == "kvp_chord_hz_per_v":
            result["kvp_trim_chord_hz_per_v"] = chords
    return result


# PUMPS
def pump_curves(run):
    """Output current of each pump against its own output voltage, sourcing positive."""
    idle, up, down = (run.table(name) for name in ("idle.dat", "up.dat", "down.dat"))
    curves = {}
    for pump, node, meter in (("pump_prop", "vp_node", "ip"), ("pump_int", "vi_node", "ii")):
        grid = idle[node]

        def net(table, sign):
            return sign * (np.interp(grid, table[node], table[meter]) - idle[meter])

        curves[pump] = (grid, net(up, -1.0), net(down, 1.0))
    return curves


def measure_pumps(pump_run, trim_run, vmid):
    curves = pump_curves(pump_run)
    codes = {"pump_prop": PUMP_CODES["pcode"], "pump_int": PUMP_CODES["icode"]}
    result = {}
    for pump, (voltage, up, down) in curves.items():
        limits = [fit.compliance(voltage, up, vmid), fit.compliance(voltage, down, vmid)]
        low, high = fit.worst_compliance(limits)
        result[pump] = {
            "unit_up_a": fit.value_at(voltage, up, vmid) / codes[pump],
            "unit_dn_a": fit.value_at(voltage, down, vmid) / codes[pump],
            "compliance_low_v": low,
            "compliance_high_v": high,
        }
        if min(result[pump]["unit_up_a"], result[pump]["unit_dn_a"]) <= 0:
            raise FitError(f"{pump}: up or down current is not positive at vmid")

    filters = pump_run.table("filter.dat")
    frequency = filters["frequency"]
    r_ohm = 1.0 / fit.value_at(frequency, filters["yp_real"], 1e3)
    omega = 2 * math.pi * 1e6
    result["pump_prop"]["r_ohm"] = r_ohm
    result["pump_prop"]["cp_f"] = fit.value_at(frequency, filters["yp_imag"], 1e6) / omega
    result["pump_int"]["ci_f"] = fit.value_at(frequency, filters["yi_imag"], 1e6) / omega

    enable = pump_run.table("enable.dat")
    vdd = float(np.max(enable["en_node"]))
    rising = fit.crossings(enable["time"], enable["en_node"], vdd / 2)
    if len(rising) != 1:
        raise FitError(f"en rises {len(rising)} times in the enable run")
    result["pump_prop"]["enable_time_s"] = fit.rise_time(enable["time"], -enable["ip"], rising[0])
    result["pump_int"]["enable_time_s"] = fit.rise_time(enable["time"], -enable["ii"], rising[0])

    result["pump_prop"]["current_a"] = pump_run.figure("prop_supply")
    result["pump_int"]["current_a"] = pump_run.figure("int_supply")
    result["pump_prop"]["vp_trim_up_v"] = trim_run.figure("vp_offset_up")
    result["pump_prop"]["vp_trim_dn_v"] = trim_run.figure("vp_offset_down")
    order = ("unit_up_a", "unit_dn_a", "r_ohm", "cp_f", "vp_trim_up_v", "vp_trim_dn_v",
             "compliance_low_v", "compliance_high_v", "enable_time_s", "current_a")
    prop = {key: result["pump_prop"][key] for key in order}
    order = ("unit_up_a", "unit_dn_a", "ci_f", "compliance_low_v", "compliance_high_v",
             "enable_time_s", "current_a")
    integral = {key: result["pump_int"][key] for key in order}
    return prop, integral


# BIAS
def measure_bias(run):
    record = run.table("settle.dat")
    vdd = float(np.max(record["en_node"]))
    rising = fit.crossings(record["time"], record["en_node"], vdd / 2)
    if len(rising) != 1:
        raise FitError(f"en rises {len(rising)} times in the bias run")
    settle = fit.settle_time(record["time"], record["vref_node"], rising[0], VREF_TOLERANCE_V)
    return {"current_a": run.figure("bias_current"), "vref_settle_s": settle,
            **tail_steps(record["time"], record["tail_a"])}


def tail_steps(time, current, start=TAIL_STEPS["start_s"], dwell=TAIL_STEPS["dwell_s"]):
    """Tail current ratio of each code to code 0, and the time constants with and without the bypass.

    Codes 1 to 3 follow each other from start, one a dwell, each with the bypass closed, and code 0
    follows with the bypass open. Each level is read over the last tenth of its dwell.
    """
    def level(end):
        return fit.window_mean(time, current, end - 0.1 * dwell, end)

    levels = [level(start + k * dwell) for k in range(4)]
    ratio = [value / levels[0] for value in levels]
    if levels[0] <= 0 or any(b <= a for a, b in zip(ratio, ratio[1:])):
        raise FitError(f"tail currents {levels} A do not rise with the code")

    # Fast: the step from code 2 to 3, to 63% of its height.
    step = start + 2 * dwell
    mask = time >= step
    reached = fit.crossings(time[mask], current[mask], levels[2] + 0.632 * (levels[3] - levels[2]))
    if not len(reached):
        raise FitError("the tail current never reaches 63% of the step from code 2 to 3")
    fast = float(reached[0] - step)

    # Slow: the step back to code 0, fitted as an exponential towards the code 0 level.
    step = start + 3 * dwell
    mask = (time > step + 0.05 * dwell) & (time <= time[-1])
    remaining = (current[mask] - levels[0]) / (levels[3] - levels[0])
    if not np.any(mask) or np.any(remaining <= 0) or np.any(remaining > 1.0):
        raise FitError("the tail current after the step back to code 0 is not a decay towards code 0")
    slope = np.polyfit(time[mask] - step, np.log(remaining), 1)[0]
    if slope >= 0:
        raise FitError("the tail current does not decay after the step back to code 0")
    slow = float(-1.0 / slope)
    if slow <= fast:
        raise FitError(f"the filtered tail settles faster ({slow:.3g} s) than the bypassed one ({fast:.3g} s)")
    return {"tail_ratio": ratio, "tail_fast_tau_s": fast, "tail_slow_tau_s": slow}


# SWING DETECTOR
# The sign-off deck of the detector, simulated again in this run folder.
def measure_swing(run):
    threshold = run.figure("swing_threshold_v")
    delay = run.figure("swing_ok_time_ns") * 1e-9
    if not 0.3 < threshold < 1.2 or not 0 < delay < 1e-6:
        raise FitError(f"swing detector threshold {threshold} V or delay {delay} s out of range")
    return {"threshold_v": threshold, "delay_s": delay}


# PFD
def pfd_schedule(skews):
    """Divider skew of every reference cycle: aligned cycles first, then each test and an aligned cycle."""
    cycles = [0.0] * PFD_ALIGNED_CYCLES
    tests = []
    for skew in skews:
        tests.append(len(cycles))
        cycles += [skew, 0.0]
    return cycles, tests


def pfd_edges(cycles):
    points = ["0 0"]
    for k, skew in enumerate(cycles):
        rise = PFD_START_S + k * PFD_CYCLE_S + skew
        fall = rise + PFD_CYCLE_S / 2
        points += [f"{rise:.6e} 0", f"{rise + PFD_TEDGE_S:.6e} {{vdd}}",
                   f"{fall - PFD_TEDGE_S:.6e} {{vdd}}", f"{fall:.6e} 0"]
    return " ".join(points)


def pfd_run(pool, setup, name, skews, split=False, timing=True):
    """The PFD deck over the schedule of skews. A split run reads its timing on the aligned cycles
    alone, unless timing is False, and the late flag over the schedule on steps of up to
    PFD_LATE_STEP_S. Otherwise one run on 50 ps steps gives both."""
    cycles, tests = pfd_schedule(skews)
    stop = PFD_START_S + (len(cycles) + 1) * PFD_CYCLE_S
    future = pool.submit(setup, "pfd.sp", name, fills={"DIV_EDGES": pfd_edges(cycles)}, tstop=stop,
                         split=int(split), timing=int(timing), taligned=PFD_ALIGNED_S,
                         late_step=PFD_LATE_STEP_S)
    return future, tests


def late_flags(run, tests, vdd):
    record = run.table("late.dat")
    flags = []
    for cycle in tests:
        start = PFD_START_S + cycle * PFD_CYCLE_S + 1.5e-9
        stop = PFD_START_S + (cycle + 2) * PFD_CYCLE_S - 0.5e-9
        flags.append(fit.window_max(record["time"], record["v(late)"], start, stop) > vdd / 2)
    return flags


def pfd_timing(run, vdd):
    record = run.table("pfd.dat")
    time_s = record["time"]
    end = PFD_START_S + PFD_ALIGNED_CYCLES * PFD_CYCLE_S
    if time_s[-1] < end:
        raise FitError(f"the PFD record stops at {time_s[-1]:.4g} s, before the aligned cycles end at {end:.4g} s")
    cycle = PFD_ALIGNED_CYCLES - 1
    start = PFD_START_S + cycle * PFD_CYCLE_S - 1e-9
    stop = start + PFD_CYCLE_S / 2
    widths, delays = [], []
    for pulse, source in (("v(up)", "v(ref)"), ("v(dn)", "v(div)")):
        widths.append(fit.pulse_width(time_s, record[pulse], vdd / 2, start, stop))
        delays.append(fit.edge_delay(time_s, record[source] - vdd / 2, record[pulse], vdd / 2, start, stop,
                                     falling_reference=False))
        if fit.window_max(time_s, record["v(late)"], start + 2e-9, stop + PFD_CYCLE_S / 2) > vdd / 2:
            raise FitError("late is set with the reference and divider aligned")
    current = fit.window_mean(time_s, record["ipfd"], PFD_START_S + PFD_CYCLE_S,
                              PFD_START_S + PFD_ALIGNED_CYCLES * PFD_CYCLE_S)
    return {"reset_delay_s": float(np.mean(widths)), "delay_s": float(np.mean(delays)),
            "current_a": current}


def start_pfd(pool, setup):
    coarse = [sign * skew for skew in PFD_COARSE_S for sign in (1, -1)]
    future, tests = pfd_run(pool, setup, "pfd_coarse", coarse, split=True)
    return future, coarse, tests


def measure_pfd(pool, setup, future, coarse, tests, notes=None):
    run = future.result()
    flags = late_flags(run, tests, setup.vdd)
    brackets = {}
    for sign in (1, -1):
        side = [(abs(skew), flag) for skew, flag in zip(coarse, flags) if skew * sign > 0]
        brackets[sign] = fit.threshold_bracket(side)

    fine = []
    for sign, (low, high) in brackets.items():
        fine += [sign * (low + (high - low) * k / PFD_FINE_STEPS) for k in range(1, PFD_FINE_STEPS)]
    future, fine_tests = pfd_run(pool, setup, "pfd_fine", fine, split=True, timing=False)
    fine_run = future.result()
    fine_flags = late_flags(fine_run, fine_tests, setup.vdd)

    thresholds = []
    for sign in (1, -1):
        side = [(abs(skew), flag) for skew, flag in zip(coarse + fine, flags + fine_flags) if skew * sign > 0]
        thresholds.append(fit.threshold(side))
        gaps = fit.late_gaps(side)
        if gaps and notes is not None:
            side_name = "lags" if sign > 0 else "leads"
            listed = ", ".join(f"{gap * 1e9:.2f}" for gap in gaps)
            notes.append(f"note: late stays clear where the divider {side_name} by {listed} ns, "
                         f"above its threshold of {thresholds[-1] * 1e9:.2f} ns")
    result = pfd_timing(run, setup.vdd)
    return {"reset_delay_s": result["reset_delay_s"], "late_threshold_s": min(thresholds),
            "delay_s": result["delay_s"], "current_a": result["current_a"]}, [run, fine_run]


# CHARGE PER CYCLE
def charge_zero(errors, charges):
    """Error at which the charge first rises through zero, by linear interpolation."""
    order = np.argsort(errors)
    errors, charges = np.asarray(errors, float)[order], np.asarray(charges, float)[order]
    for k in range(len(errors) - 1):
        if charges[k] < 0.0 <= charges[k + 1]:
            return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))
    raise FitError(f"the integral charge does not rise through zero between {errors[0] * 1e12:.0f} "
                   f"and {errors[-1] * 1e12:.0f} ps")


def charge_slope(errors, charges, centre, span=CHARGE_SPAN_S):
    """Least-squares slope of charge against error over centre +- span, in A."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    near = np.abs(errors - centre) <= span
    if np.count_nonzero(near) < 3:
        raise FitError(f"fewer than three charge points within {span * 1e12:.1f} ps of {centre * 1e12:.1f} ps")
    return float(np.polyfit(errors[near], charges[near], 1)[0])


def charge_knee(errors, charges, slope):
    """Large-signal current from the 200 to 500 ps chords and the knee of the fitted charge curve.

    The fitted curve rises at slope up to the knee on either side of the lock skew and at the
    large-signal current beyond, so that its chord over the widest errors matches the cell's.
    """
    table = dict(zip(np.round(np.asarray(errors, float) * 1e12).astype(int), charges))
    try:
        up = (table[500] - table[200]) / 300e-12
        down = (table[-200] - table[-500]) / 300e-12
        chord = table[500] - table[-500]
    except KeyError as error:
        raise FitError(f"no charge at {error} ps")
    current = 0.5 * (up + down)
    if current <= 0 or slope <= current:
        raise FitError(f"charge slope {slope:.4g} A near lock against a large-signal current of {current:.4g} A")
    knee = (chord - current * 1e-9) / (2 * (slope - current))
    if not 0 < knee <= 500e-12:
        raise FitError(f"charge knee {knee * 1e12:.1f} ps outside 0 to 500 ps")
    return current, knee


def measure_charge(run, prop, integral):
    """Charge gain of each pump near the lock skew, against its DC current at the bench code, and
    the knee of its charge curve.

    The lock skew is where the integral pump's charge crosses zero in the same run. Each gain is
    the slope over CHARGE_SPAN_S about it, over code times the mean of the DC unit currents.
    """
    record = run.table("charge.dat")
    try:
        errors = record["error_s"]
        charges = {"pump_prop": record["q_prop_c"], "pump_int": record["q_int_c"]}
    except KeyError as error:
        raise FitError(f"charge.dat has no column {error}")
    near = np.isin(np.round(errors * 1e12), np.round(np.array(CHARGE_NEAR_S) * 1e12))
    if np.count_nonzero(near) != len(CHARGE_NEAR_S):
        raise FitError(f"charge.dat holds {np.count_nonzero(near)} of the {len(CHARGE_NEAR_S)} errors about lock")
    lock = charge_zero(errors[near], charges["pump_int"][near])
    result = {"lock_skew_s": lock}
    codes = {"pump_prop": PUMP_CODES["pcode"], "pump_int": PUMP_CODES["icode"]}
    for pump, dc in (("pump_prop", prop), ("pump_int", integral)):
        current = codes[pump] * 0.5 * (dc["unit_up_a"] + dc["unit_dn_a"])
        slope = charge_slope(errors[near], charges[pump][near], lock)
        large, knee = charge_knee(errors, charges[pump], slope)
        result[pump] = {
            "charge_gain": slope / current,
            "charge_knee_s": knee,
            "large_signal_a": large,
            "skew_gains": [charge_slope(errors[near], charges[pump][near], skew) / current
                           for skew in CHARGE_SKEWS_S],
        }
    return result


def with_charge(prop, integral, charge):
    """The pump keys with the fitted charge gain and knee."""
    fitted = []
    for pump, keys in (("pump_prop", prop), ("pump_int", integral)):
        fitted.append(dict(keys, charge_gain=charge[pump]["charge_gain"],
                           charge_knee_s=charge[pump]["charge_knee_s"]))
    return fitted


def charge_notes(charge):
    lines = [f"note: the integral pump's charge crosses zero at a skew of {charge['lock_skew_s'] * 1e12:+.1f} ps"]
    for pump in ("pump_prop", "pump_int"):
        entry = charge[pump]
        skews = ", ".join(f"{gain:.3f} at {skew * 1e12:+.0f} ps" for gain, skew in zip(entry["skew_gains"], CHARGE_SKEWS_S))
        lines.append(f"note: {pump} charge gain {entry['charge_gain']:.3f} near lock ({skews}), knee "
                     f"{entry['charge_knee_s'] * 1e12:.0f} ps, large-signal current {entry['large_signal_a'] * 1e6:.1f} uA")
    return lines


# MMD
def measure_mmd(run, vdd, ratio=30, fclk=2.4e9):
    record = run.table("mmd.dat")
    time_s = record["time"]
    edges = fit.crossings(time_s, record["v(out)"], vdd / 2)
    if len(edges) < 3:
        raise FitError("fewer than three divider output edges")
    measured = np.diff(edges[-3:]) * fclk
    if np.max(np.abs(measured - ratio)) > 0.05:
        raise FitError(f"divider ratio {measured} instead of {ratio}")
    delay = fit.edge_delay(time_s, record["v(clk)"] - vdd / 2, record["v(out)"], vdd / 2,
                           edges[-2] - 2 / fclk, edges[-1] + 1e-12, falling_reference=False)
    current = fit.time_mean(time_s, record["immd"], edges[-3], edges[-1])
    return {"delay_s": delay, "current_a": current}


# VI WINDOW
def measure_window(run, vdd):
    rising, falling = run.table("rising.dat"), run.table("falling.dat")
    high = fit.switch_point(rising["v(vi)"], rising["v(high)"], vdd / 2)
    low = fit.switch_point(falling["v(vi)"], falling["v(low)"], vdd / 2)
    return {"low_v": low, "high_v": high}


# PREPARE
def window_cell_ready(setup):
    return ".subckt vi_window " in Path(setup.netlist).read_text()


def prepare(run_dir, corner=None, log=None, staircase="short", slots=None):
    """Block decks at the corner and their fit: writes fit.json and fit.svh into run_dir."""
    setup = blocks.setup_from_environment(corner, run_dir)
    setup.run_dir = Path(run_dir).resolve()
    setup.run_dir.mkdir(parents=True, exist_ok=True)
    notes = log if log is not None else []
    pool = blocks.Pool(slots)
    try:
        pfd_start = start_pfd(pool, setup)
        jobs = vco_jobs(pool, setup, staircase)
        side = {
            "pump": pool.submit(setup, "pump.sp", "pump", **PUMP_CODES),
            "trim": pool.submit(setup, "trim.sp", "trim"),
            "charge": pool.submit(setup, "charge.sp", "charge", **PUMP_CODES),
            "bias": pool.submit(setup, "bias.sp", "bias"),
            "mmd": pool.submit(setup, "mmd.sp", "mmd", steps=MMD_STEPS),
            "swing": pool.submit(setup, "../swing_detect.sp", "swing_detect"),
        }
        window = window_cell_ready(setup)
        if window:
            side["window"] = pool.submit(setup, "vi_window.sp", "vi_window")
        pfd, _ = measure_pfd(pool, setup, *pfd_start, notes=notes)
        runs = {name: job.result() for name, job in jobs.items()}
        others = {name: job.result() for name, job in side.items()}
    finally:
        pool.close()

    taps, vco, lo_buffer = measure_vco(runs, setup.vdd, *STAIRCASES[staircase])
    prop, integral = measure_pumps(others["pump"], others["trim"], taps["vmid_v"])
    charge = measure_charge(others["charge"], prop, integral)
    notes.extend(charge_notes(charge))
    prop, integral = with_charge(prop, integral, charge)
    vco = with_trim_chord(vco, taps, prop)
    if window:
        vi_window = measure_window(others["window"], setup.vdd)
    else:
        vi_window = {"low_v": taps["vlo_v"], "high_v": taps["vhi_v"]}
        notes.append("note: vi_window is not in the netlist, so its thresholds are the vlo and vhi taps")

    bank = blocks.bank_view(Path(setup.netlist).read_text())
    source = "schematic, bank extracted" if bank == "extracted" else "schematic"
    result = {
        "corner": setup.corner,
        "source": f"model bench block decks at {setup.corner} ({source})",
        "vdd_v": setup.vdd,
        "temp_c": setup.temp,
        "taps": taps,
        "vco": vco,
        "lo_buffer": lo_buffer,
        "mmd": measure_mmd(others["mmd"], setup.vdd),
        "pfd": pfd,
        "pump_prop": prop,
        "pump_int": integral,
        "vi_window": vi_window,
        "bias": measure_bias(others["bias"]),
        "swing_detect": measure_swing(others["swing"]),
        "charge": charge,
        "loop": dict(LOOP),
    }
    fit.check_tree(result)
    (setup.run_dir / "fit.json").write_text(json.dumps(result, indent=1) + "\n")
    (setup.run_dir / "fit.svh").write_text(fitfile.render(result))
    cpu = dict(pool.cpu_s)
    (setup.run_dir / "cpu.json").write_text(json.dumps(cpu, indent=1) + "\n")
    return result


# COLD START AND TRIM
def harness_ready():
    return HARNESS.is_file() and all((ROOT / name).is_file() for name in HARNESS_FILES) \
        and any((ROOT / "model").glob("*_model.sv"))


def run_harness(fit_folder, build_folder, *plusargs):
    done = subprocess.run(["bash", str(HARNESS), str(fit_folder), str(build_folder), *plusargs],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise StageError(f"cold start {' '.join(plusargs)} failed: {' | '.join(tail)}")
    return blocks.read_figures(done.stdout, "cold start")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def harness_figure(figures, name, plusargs):
    if name not in figures:
        raise StageError(f"cold start {' '.join(plusargs)} printed no {name}")
    return figures[name]


def cold_start(fit_folder, build_folder):
    """Every cold start and forced-band trim, each as its figures or the StageError it raised."""
    if not harness_ready():
        raise StageError("the closed model loop (tb/cold_start.sv with the models in model/) is not there")
    jobs = [(f"+n={n}",) for n in N_VALUES]
    jobs += [(f"+n={n}", f"+band={band}") for n in N_VALUES for band in range(BANDS)]

    def attempt(args):
        try:
            return run_harness(fit_folder, build_folder, *args)
        except StageError as error:
            return error

    # The first call builds the harness, and the others then share its binary.
    first = attempt(jobs[0])
    if isinstance(first, StageError) and "compilation failed" in str(first):
        raise first
    results = {jobs[0]: first}
    with ThreadPoolExecutor(max_workers=blocks.pool_slots()) as executor:
        results.update(zip(jobs[1:], executor.map(attempt, jobs[1:])))
    return results


def successful(results, jobs):
    errors = [results[args] for args in jobs if isinstance(results[args], Exception)]
    if errors:
        raise StageError(f"{len(errors)} of {len(jobs)} runs failed, first: {errors[0]}")
    return {args: results[args] for args in jobs}


def lock_figure(starts, window):
    """lock_time_us over the cold starts, with a note on each; NO_LOCK_US where one found no lock."""
    times, notes, missed = [], [], False
    for args, figures in starts.items():
        n = int(args[0].split("=")[1])
        locked, settled, search_fail = (harness_figure(figures, name, args)
                                        for name in ("locked", "settled", "search_fail"))
        band = int(harness_figure(figures, "band", args))
        vi = harness_figure(figures, "vi_v", args)
        if locked == 1 and settled == 1 and search_fail == 0:
            times.append(harness_figure(figures, "lock_time_us", args))
            notes.append(f"note: the cold start at N = {n} locked in band {band} with vi at {vi:.3f} V, "
                         f"in a window of {window['low_v']:.3f} to {window['high_v']:.3f} V")
        else:
            missed = True
            watch, railed = (harness_figure(figures, name, args) for name in ("watch_us", "railed"))
            notes.append(f"note: the cold start at N = {n} found no lock in {watch:.1f} us (band {band}, "
                         f"search_fail {search_fail:.0f}, locked {locked:.0f}, settled {settled:.0f}, "
                         f"railed {railed:.0f}, vi at {vi:.3f} V)")
    if not times and not missed:
        raise StageError("no cold start to judge")
    return (NO_LOCK_US if missed else max(times)), notes


def noise_budget(run_dir, fit_tree, ip_code):
    """The worst jitter over both N, and the tail filter gain from the run at N = 30."""
    from wicktail import noise

    # The VCO without its tail filter is run at N = 30 only, to save a second pair of runs.
    def one(n):
        folder = run_dir / f"noise_n{n}"
        folder.mkdir(parents=True, exist_ok=True)
        return noise.budget(folder, fit_tree, None, ip_code[n], n, filter_off=(n == FILTER_N))

    with ThreadPoolExecutor(max_workers=blocks.pool_slots()) as executor:
        results = dict(zip(N_VALUES, executor.map(one, N_VALUES)))
    for n, result in results.items():
        (run_dir / f"noise_n{n}" / "noise.json").write_text(json.dumps(result) + "\n")
    worst = dict(noise.worst(list(results.values())))
    worst["filter_gain_db"] = results[FILTER_N]["filter_gain_db"]
    if worst["filter_gain_db"] is None:
        raise StageError(f"the noise run at N = {FILTER_N} gave no filter gain")
    worst["vco_pn_1mhz_dbc"] = max(result["vco_pn_1mhz_dbc"] for result in results.values())
    worst["vco_pn_1mhz_filter_n_dbc"] = results[FILTER_N]["vco_pn_1mhz_dbc"]
    worst["vco_pn_1mhz_nofilter_dbc"] = results[FILTER_N]["vco_pn_1mhz_nofilter_dbc"]
    return worst


def loop_figures(fit_tree, trims, notes=None, charge=True):
    """Bandwidth and phase margin of every band and N at the Ip code that the trim chose, with
    the pumps' charge gain near lock as the model's pumps deliver it, or their DC currents alone.

    A forced band sets search_fail wherever the target is out of its reach, so that flag is not
    read here. A trim that fails is taken at the code it was clamped to, as the controller applies it.
    """
    points = []
    for (n_arg, band_arg), figures in trims.items():
        n = int(n_arg.split("=")[1])
        band = int(band_arg.split("=")[1])
        code = int(harness_figure(figures, "ip_code", (n_arg, band_arg)))
        if code <= 0:
            raise StageError(f"trim chose Ip code {code} in band {band} at N = {n}")
        if harness_figure(figures, "trim_fail", (n_arg, band_arg)) != 0 and notes is not None:
            notes.append(f"note: the trim in band {band} at N = {n} failed, and its Ip code was clamped to {code}")
        params = loop.from_fit(fit_tree, band, code, n, charge=charge)
        fc, margin = loop.crossover(params)
        points.append((band, n, code, fc, margin))
    return points


def measured_gains(fit_tree, skew=None):
    """The fit with each pump's charge gain as the charge deck measured it, at the lock skew or at
    CHARGE_SKEWS_S[skew]."""
    tree = {key: dict(value) if isinstance(value, dict) else value for key, value in fit_tree.items()}
    try:
        for pump in ("pump_prop", "pump_int"):
            measured = fit_tree["charge"][pump]
            tree[pump]["charge_gain"] = measured["charge_gain"] if skew is None else measured["skew_gains"][skew]
    except (KeyError, IndexError, TypeError) as error:
        raise StageError(f"fit has no measured charge gain {error}")
    return tree


def skew_notes(fit_tree, charged):
    """The bandwidth range with the charge gains at the other lock skews that the trim must serve."""
    lines = []
    for index, skew in enumerate(CHARGE_SKEWS_S):
        tree = measured_gains(fit_tree, index)
        values = [loop.crossover(loop.from_fit(tree, band, code, n)) for band, n, code, _, _ in charged]
        lines.append(f"note: with the charge gains at a lock skew of {skew * 1e12:+.0f} ps the bandwidth is "
                     f"{min(fc for fc, _ in values) / 1e6:.3f} to {max(fc for fc, _ in values) / 1e6:.3f} MHz "
                     f"and the least phase margin {min(margin for _, margin in values):.2f} deg")
    return lines


# MAIN
def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def band_figures(fit_tree):
    low, high = fit.band_edges(fit_tree["vco"]["f_vi_hz"])
    print_figure("f_min_ghz", low / 1e9, 5)
    print_figure("f_max_ghz", high / 1e9, 5)
    print_figure("overlap_min_mhz", fit.overlap_min(fit_tree["vco"]["f_vi_hz"]) / 1e6, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wicktail.model_bench")
    parser.add_argument("--corner", choices=sorted(blocks.CORNERS), help="corner when run by hand")
    parser.add_argument("--run", type=Path, help="run folder when run by hand")
    parser.add_argument("--staircase", choices=sorted(STAIRCASES), default="short",
                        help="VCO schedule: the short table fit or the full 13-point staircase")
    parser.add_argument("--fit-only", action="store_true", help="stop after the block decks and fit")
    parser.add_argument("--jobs", type=int, default=blocks.pool_slots(),
                        help="ngspice runs at a time (default from the cores this process may use)")
    args = parser.parse_args(argv)

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.run or ROOT / "build" / "model" / (args.corner or "tt"))
    run_dir = run_dir.resolve()
    failed = []
    notes = []
    started = time.time()

    # BLOCK DECKS AND FIT
    try:
        fit_tree = prepare(run_dir, args.corner, notes, args.staircase, args.jobs)
    except (BenchError, FitError, fitfile.FitError, OSError) as error:
        print(f"model_bench: block decks or fit failed: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    cpu = json.loads((run_dir / "cpu.json").read_text())
    vco_runs = STAIRCASES[args.staircase][0]
    for name, steps in vco_runs.items():
        print(f"note: {name} covers bands {min(band for band, _ in steps)} to {max(band for band, _ in steps)} in {len(steps)} plateaus "
              f"and {cpu[name]:.1f} s of CPU")
    print_figure("cpu_vco_s", sum(cpu[name] for name in vco_runs), 1)
    print_figure("cpu_blocks_s", sum(cpu.values()), 1)
    for name, seconds in sorted(cpu.items()):
        if name not in vco_runs:
            print(f"note: run {name} took {seconds:.1f} s of CPU")
    band_figures(fit_tree)
    if args.fit_only:
        print_figure("wall_s", time.time() - started, 1)
        return 0

    # COLD START, SEARCH AND TRIM
    ip_code = None
    runs = {}
    try:
        before = children_cpu()
        runs = cold_start(run_dir, run_dir / "harness")
        print_figure("cpu_harness_s", children_cpu() - before, 1)
    except (StageError, OSError) as error:
        print(f"model_bench: cold start harness failed: {error}", file=sys.stderr)
        failed.append("harness")

    # A cold start that ends without lock is a design failure with a figure, while a harness
    # that exits non-zero is a simulation failure and fails the bench.
    if runs:
        starts = [(f"+n={n}",) for n in N_VALUES]
        try:
            figures = successful(runs, starts)
            lock_time, lock_notes = lock_figure(figures, fit_tree["vi_window"])
            for line in lock_notes:
                print(line)
            print_figure("lock_time_us", lock_time, 3)
            if lock_time != NO_LOCK_US:
                ip_code = {n: int(harness_figure(figures[(f"+n={n}",)], "ip_code", (f"+n={n}",))) for n in N_VALUES}
        except (StageError, BenchError, KeyError) as error:
            print(f"model_bench: cold start failed: {error}", file=sys.stderr)
            failed.append("cold start")

        trims = [args for args in runs if len(args) == 2]
        try:
            trim_notes = []
            points = loop_figures(fit_tree, successful(runs, trims), trim_notes)
            for line in trim_notes:
                print(line)
            print_figure("bw_min_mhz", min(point[3] for point in points) / 1e6, 4)
            print_figure("bw_max_mhz", max(point[3] for point in points) / 1e6, 4)
            print_figure("pm_min_deg", min(point[4] for point in points), 2)
            charged = loop_figures(measured_gains(fit_tree), successful(runs, trims))
            print_figure("bw_charge_min_mhz", min(point[3] for point in charged) / 1e6, 4)
            print_figure("bw_charge_max_mhz", max(point[3] for point in charged) / 1e6, 4)
            print_figure("pm_charge_min_deg", min(point[4] for point in charged), 2)
            for line in skew_notes(fit_tree, charged):
                print(line)
            (run_dir / "trim.json").write_text(json.dumps(
                [dict(band=b, n=n, ip_code=c, fc_hz=f, pm_deg=m, fc_charge_hz=fq, pm_charge_deg=mq)
                 for (b, n, c, f, m), (_, _, _, fq, mq) in zip(points, charged)], indent=1) + "\n")
        except (StageError, BenchError, loop.LoopError, ValueError) as error:
            print(f"model_bench: trims failed: {error}", file=sys.stderr)
            failed.append("trim")

    # NOISE BUDGET
    # The budget runs at the Ip code of each cold start, or at the nominal code when they failed.
    try:
        before = children_cpu()
        codes = ip_code or {n: LOOP["ip_code_nominal"] for n in N_VALUES}
        worst = noise_budget(run_dir, fit_tree, codes)
        print("note: jitter and phase noise are estimates from simulated device noise and the VCO's impulse sensitivity")
        print_figure("jitter_ps", worst["jitter_ps"], 4)
        print_figure("filter_gain_db", worst["filter_gain_db"], 3)
        print_figure("vco_pn_1mhz_dbc", worst["vco_pn_1mhz_dbc"], 2)
        print(f"note: VCO phase noise at 1 MHz, N = {FILTER_N}: {worst['vco_pn_1mhz_filter_n_dbc']:.2f} dBc/Hz with the tail "
              f"filter and {worst['vco_pn_1mhz_nofilter_dbc']:.2f} without it")
        print_figure("cpu_noise_s", children_cpu() - before, 1)
        if not ip_code:
            print("note: the noise budget ran at the nominal Ip code, since the cold start gave none")
    except Exception as error:
        print(f"model_bench: noise budget failed: {type(error).__name__}: {error}", file=sys.stderr)
        failed.append("noise")

    print_figure("wall_s", time.time() - started, 1)
    if failed:
        print(f"model_bench: failed stages: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
