import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from wicktail import blocks, fit as fitting, fitfile, lock, model_bench
from wicktail.blocks import CORNERS, corner_header

ROOT = Path(__file__).resolve().parents[1]
MODELS = ("bias", "vco", "lo_buffer", "mmd", "pfd", "pump_prop", "pump_int")
CELLS = ("vco_core", "vco_bank", "lo_buffer", "div23", "pfd", "pump_prop", "pump_int", "bias", "vi_window", "swing_detect")

STEP_S = 0.5e-9
OFFSET_S = 100e-12
CYCLES = 10
HOLD_CYCLES = 40
COMPARE_CYCLES = 100
SETTLE_RUN_S = 2.0e-6
# The settling deck's edges get no finer steps of their own, so this limit times them. At 100 ps
# the errors of the first cycles moved by up to 23 ps and the settling comparison by 3 points.
SETTLE_MAX_STEP_S = 50e-12
FC_HZ = 2e6
II_CODE = 5
IP_CODES = (10, 63)
CORRECTION_GAIN_MIN = 0.02
STARTUP_MARGIN = 1.2
CYCLES_CEILING_S = 300e-9
MODEL_DRIFT_TOLERANCE_S = 0.1e-12
MODEL_DRIFT_RUNS = 4
MODEL_COPIES = 3

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?im)^(?!error: measure).*(error|aborted|timestep too small|singular matrix|op failed|fatal|cannot find|unknown subckt|not found).*$")
# A singular matrix met while gmin stepping still finds the operating point is only a step that
# ngspice retries, so those warnings are left out where the stepping completed. ngspice can print
# the warning onto the end of an OSDI debug line that has no newline, so it is cut wherever it sits.
GMIN_STEPPING = re.compile(r"(?ms)^Note: Starting dynamic gmin stepping$(.*?)^Note: Dynamic gmin stepping completed$")
RETRIED = re.compile(r"Warning: singular matrix:[^\n]*")


class BenchError(Exception):
    pass




# CORNER AND RUN FOLDERS
class Corner:
    def __init__(self, name, vdd, temp, folder, header, netlist):
        self.name, self.vdd, self.temp = name, vdd, temp
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise BenchError("no ihp-sg13g2 under PDK_ROOT")
    return Path(root) / "ihp-sg13g2"


def corner_from_environment():
    env = os.environ
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise BenchError(f"signoff set-up incomplete, {' '.join(missing)} unset")
    return Corner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                  env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])


def corner_by_hand(name, folder):
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name}")
    setting = CORNERS[name]
    cells = blocks.with_joined_bank(ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS)
    absent = [str(path) for path in cells if not path.is_file()]
    if absent:
        raise BenchError(f"no netlist {absent[0]}, run make netlists")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(name, kit_folder()))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(line for path in cells for line in path.read_text().splitlines(True)
                               if line.strip() != ".end"))
    for key, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", name), ("SIGNOFF_VDD", setting["vdd"]),
                       ("SIGNOFF_TEMP", setting["temp"]), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        os.environ[key] = str(value)
    return Corner(name, setting["vdd"], setting["temp"], folder, header, netlist)


def spiceinit(folder):
    osdi = kit_folder() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def fatal_lines(text):
    def retried(stepping):
        return RETRIED.sub("", stepping.group(0))

    return [match.group(0) for match in FATAL.finditer(GMIN_STEPPING.sub(retried, text))]


def run_deck(corner, name, deck, preset, record):
    """Runs one deck of benches/loop in its own folder, and returns the folder and the ngspice log."""
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    (folder / "preset.spice").write_text(preset)
    body = (ROOT / "benches" / "loop" / deck).read_text().splitlines(True)
    (folder / "run.sp").write_text(body[0] + f".include {corner.header}\n.include {corner.netlist}\n" + "".join(body[1:]))

    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    fatal = fatal_lines(text)
    if status != 0 or fatal or not (folder / record).is_file():
        reason = fatal[0].strip() if fatal else f"exit {status}" if status else f"no {record}"
        raise BenchError(f"{name}: ngspice failed in {folder} ({reason})")
    return folder, text


# FITTED OPERATING POINT
def band_offset_tables(fit, band, n):
    """The band's frequency offsets from N*fref: (vi points, offsets at vp = vref), (vp points, offsets from vp = vmid)."""
    vco, taps = fit["vco"], fit["taps"]
    target = n * fit["loop"]["fref_hz"]
    vi_v, vp_v = np.asarray(vco["vi_v"], float), np.asarray(vco["vp_v"], float)
    f_vi, f_vp = np.asarray(vco["f_vi_hz"][band], float), np.asarray(vco["f_vp_hz"][band], float)
    if np.any(np.diff(vi_v) <= 0) or np.any(np.diff(vp_v) <= 0):
        raise BenchError("fit: the vi or vp points are not increasing")
    return (vi_v, f_vi - target), (vp_v, f_vp - np.interp(taps["vmid_v"], vp_v, f_vp))


def interpolate(points, values, x):
    """Piecewise linear with the end segments carried on, as ngspice's pwl does."""
    x = np.asarray(x, float)
    y = np.interp(x, points, values)
    low, high = x < points[0], x > points[-1]
    y = np.where(low, values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0]), y)
    return np.where(high, values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2]), y)


def operating_point(fit, trim_code=None):
    """Band nearest to N*fref at vmid, the vi at which it sits there, and the pump codes.

    row is the band's row in the fit's tables, which hold the bands listed under vco.bands (all
    sixteen when that key is absent).
    """
    loop, taps, vco = fit["loop"], fit["taps"], fit["vco"]
    n = int(loop["n_nominal"])
    target = n * loop["fref_hz"]
    vi_v = np.asarray(vco["vi_v"], float)
    bands = [int(band) for band in vco.get("bands", range(len(vco["f_vi_hz"])))]
    if len(bands) != len(vco["f_vi_hz"]):
        raise BenchError(f"fit: {len(bands)} bands listed for {len(vco['f_vi_hz'])} rows")
    at_vmid = [float(np.interp(taps["vmid_v"], vi_v, row)) for row in vco["f_vi_hz"]]
    row = int(np.argmin([abs(f - target) for f in at_vmid]))
    band = bands[row]

    (vi_points, vi_offsets), (vp_points, vp_offsets) = band_offset_tables(fit, row, n)
    if np.any(np.diff(vi_offsets) <= 0):
        raise BenchError(f"fit: band {band} does not rise with vi")
    offset = vi_offsets + float(interpolate(vp_points, vp_offsets, taps["vref_v"]))
    if not offset[0] <= 0 <= offset[-1]:
        raise BenchError(f"fit: band {band} does not reach {target / 1e9:.4f} GHz between vlo and vhi")
    vi_preset = float(np.interp(0.0, offset, vi_points))

    ip_code = trim_code if trim_code is not None else trimmed_ip_code(fit, row, n)
    return {"n": n, "p": n - 16, "band": band, "row": row, "vi_preset_v": vi_preset, "ip_code": int(ip_code),
            "ii_code": II_CODE, "fref_hz": float(loop["fref_hz"]), "startup_s": float(vco["startup_s"])}


def trim_ratio(path=ROOT / "rtl" / "pll_control.sv"):
    """CHORD_RATIO over CHARGE_GAIN, the controller's two trim constants."""
    text = path.read_text()
    values = []
    for name in ("CHORD_RATIO", "CHARGE_GAIN"):
        match = re.search(rf"parameter\s+real\s+{name}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise BenchError(f"no {name} in {path}")
        values.append(float(match.group(1)))
    if values[1] <= 0:
        raise BenchError(f"CHARGE_GAIN {values[1]} in {path}")
    return values[0] / values[1]


def trimmed_ip_code(fit, band, n, ratio=None):
    """The Ip code that the controller's trim sets: two 1024-cycle counts at N = 16 with two pump
    units held up and then down, vi at vmid, and code = TRIM_SCALE * N / (64 * difference)."""
    ratio = trim_ratio() if ratio is None else ratio
    taps, prop, vco = fit["taps"], fit["pump_prop"], fit["vco"]
    fref = fit["loop"]["fref_hz"]
    vp_v, f_vp = np.asarray(vco["vp_v"], float), np.asarray(vco["f_vp_hz"][band], float)
    counts = [math.floor(1024 * float(interpolate(vp_v, f_vp, taps["vref_v"] + shift)) / (16 * fref))
              for shift in (prop["vp_trim_up_v"], prop["vp_trim_dn_v"])]
    difference = counts[0] - counts[1]
    if difference <= 0:
        raise BenchError(f"fit: trim difference {difference} in band {band}")
    scale = int(2 * math.pi * FC_HZ * 4 * 1024 / (16 * fref) * ratio * 64 + 0.5)   # int'() in the RTL rounds
    code = (scale * n + 32 * difference) // (64 * difference)
    return int(min(max(code, IP_CODES[0]), IP_CODES[1]))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def ties(prefix, value, width):
    return [f"x{prefix}{index} {prefix}{index} vdd_bench 0 sg13g2_{'tiehi' if bit else 'tielo'}"
            for index, bit in enumerate(bits(value, width))]


def pwl(points, values):
    return ", ".join(f"{x:.6g}, {y:.9g}" for x, y in zip(points, values))


def settle_preset(fit, point, length=SETTLE_RUN_S):
    (vi_points, vi_offsets), (vp_points, vp_offsets) = band_offset_tables(fit, point["row"], point["n"])
    lines = [
        f"* BAND {point['band']}, N = {point['n']}, PUMP CODES {point['ip_code']} AND {point['ii_code']}",
        f".param fref={point['fref_hz']:.9g} n={point['n']} step={STEP_S:.6g} tdref=4n",
        f".param vi_preset={point['vi_preset_v']:.6f}",
        f".csparam step={{step}}",
        ".csparam fref={fref}",
        ".csparam vhigh={vdd}",
        f".csparam tstop={length:.6g}",
        f".csparam tmax={SETTLE_MAX_STEP_S:.6g}",
        f".func dfvi(x) {{pwl(x, {pwl(vi_points, vi_offsets)})}}",
        f".func dfvp(x) {{pwl(x, {pwl(vp_points, vp_offsets)})}}",
        "xhi high vdd_bench 0 sg13g2_tiehi",
        "xlo low vdd_bench 0 sg13g2_tielo",
    ]
    lines += ties("cp", point["ip_code"], 6) + ties("ci", point["ii_code"], 4)
    return "\n".join(lines) + "\n"


# Nets of the pll level's ports in the ten-cycle deck; a port not named here stops the bench.
PLL_NETS = {"vdd": "vdd_ip", "vss": "0", "ref": "ref_pfd", "lo_p": "lo_p", "lo_n": "lo_n",
            "force0": "low", "force1": "low", "en": "high", "en_pump": "high", "pre": "low",
            "tail0": "low", "tail1": "low", "tail_bypass": "low",
            "trim_up": "low", "trim_dn": "low"}
PLL_OUTPUTS = ("late", "vi_low", "vi_high", "swing_ok")


def pll_ports(path=ROOT / "spice" / "pll.spice"):
    text = path.read_text()
    match = re.search(r"^\.subckt\s+pll\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise BenchError(f"no pll subcircuit in {path}")
    return match.group(1).replace("\n+", " ").split()


def cycles_preset(point, ports):
    startup = STARTUP_MARGIN * point["startup_s"]
    codes = {"b": (point["band"], 4), "p": (point["p"], 4), "cp": (point["ip_code"], 6), "ci": (point["ii_code"], 4)}
    nets = []
    for port in ports:
        prefix = port.rstrip("0123456789")
        if port in PLL_NETS:
            nets.append(PLL_NETS[port])
        elif port in PLL_OUTPUTS:
            nets.append(port)
        elif prefix in codes and port[len(prefix):].isdigit() and int(port[len(prefix):]) < codes[prefix][1]:
            nets.append(port)
        else:
            raise BenchError(f"pll port {port} has no net in the ten-cycle bench")
    lines = [
        f"* BAND {point['band']}, N = {point['n']}, PUMP CODES {point['ip_code']} AND {point['ii_code']}",
        f".param fref={point['fref_hz']:.9g} offset={OFFSET_S:.6g}",
        f".param vi_preset={point['vi_preset_v']:.6f}",
        ".csparam offset={offset}",
        ".csparam fref={fref}",
        f".csparam cycles={CYCLES}",
        f".csparam startup={startup:.6g}",
        f".csparam tceiling={startup + CYCLES_CEILING_S:.6g}",
        "xhi high vdd_bench 0 sg13g2_tiehi",
        "xlo low vdd_bench 0 sg13g2_tielo",
    ]
    for prefix, (value, width) in codes.items():
        lines += ties(prefix, value, width)
    lines.append("xpll " + " ".join(nets) + " pll")
    return "\n".join(lines) + "\n"


# READING THE RUNS
def logged(text, name):
    values = [float(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if not values:
        raise BenchError(f"no {name} in the log")
    return values[-1]


def settling(record, step=STEP_S):
    """settle_ns as the lock bench defines it (None when the error is still outside the window
    within 40 cycles of the end), the per-cycle errors and the reference edges."""
    vdd = float(np.median(record["vdd"]))
    ref_edges = lock.rising_edges(record["time"], record["ref"], vdd / 2)
    div_edges = lock.rising_edges(record["time"], record["div"], vdd / 2)
    errors = lock.phase_errors(ref_edges, div_edges)
    if np.isnan(errors).any():
        raise BenchError("a reference cycle has no divided edge within half a period")
    if not abs(errors[0] + step) < 0.2 * step:
        raise BenchError(f"first phase error {errors[0] * 1e12:.0f} ps, the step is {-step * 1e12:.0f} ps")
    settle, settled = lock.settle_time(ref_edges, errors)
    later = len(errors) - int(np.searchsorted(ref_edges, ref_edges[0] + settle + 1e-12))
    if not settled or later < HOLD_CYCLES:
        return None, errors, ref_edges
    return settle * 1e9, errors, ref_edges


def ten_cycles(record, train_start, offset=OFFSET_S, cycles=CYCLES):
    """count_error, correction_sign, power_mw and the per-cycle errors of the ten-cycle run."""
    vdd = float(np.median(record["vdd"]))
    ref_all = lock.rising_edges(record["time"], record["ref"], vdd / 2)
    div_edges = lock.rising_edges(record["time"], record["div"], vdd / 2)
    ref_edges = ref_all[ref_all >= train_start - 0.2e-9][:cycles]
    if len(ref_edges) < cycles:
        raise BenchError(f"{len(ref_edges)} reference edges after the train start, {cycles} expected")
    period = float(np.median(np.diff(ref_edges)))
    if not abs(ref_edges[0] - train_start) < 0.2 * period:
        raise BenchError("the first reference edge is not at the train start")

    # The count opens half a period before the train, or halfway from the last clearing pulse
    # if that is nearer, so that a power-up edge met by its own pulse is not counted.
    start, end = ref_edges[0] - period / 2, ref_edges[-1] + period / 2
    before = ref_all[ref_all < ref_edges[0] - 0.2 * period]
    if len(before):
        start = max(start, (before[-1] + ref_edges[0]) / 2)
    if record["time"][-1] < end:
        raise BenchError("the record ends before the last counting window closes")
    count = int(np.count_nonzero((div_edges >= start) & (div_edges < end))) - cycles

    # A missing or extra edge leaves a cycle without a divided edge near it, which the count
    # reports, so the sign is taken from the cycles that have one.
    errors = lock.phase_errors(ref_edges, div_edges)
    if not abs(errors[0] + offset) < 0.5 * abs(offset):
        raise BenchError(f"first phase error {errors[0] * 1e12:.0f} ps, the bench set {-offset * 1e12:.0f} ps")
    sign = correction_sign(errors)

    window = (record["time"] >= ref_edges[0]) & (record["time"] <= ref_edges[0] + cycles * period)
    time_window = record["time"][window]
    power = -np.trapezoid(record["vdd"][window] * record["idd"][window], time_window) / (time_window[-1] - time_window[0])
    return {"count_error": count, "correction_sign": sign, "power_mw": power * 1e3}, errors


def correction_sign(errors):
    """1 when the pumps correct the phase error they see, -1 when they push it further, 0 when
    they barely act. The change of the error from one cycle to the next is fitted as a constant,
    which carries a frequency offset of the preset, plus a gain times the error; the sign of the
    correction is that of minus the gain."""
    seen, change = error_steps(errors)
    gain = np.linalg.lstsq(np.column_stack([seen, np.ones_like(seen)]), change, rcond=None)[0][0]
    return gain_sign(gain)


def error_steps(errors):
    """Each error in ps with the change to the next, over the cycles that have a divided edge."""
    errors = np.asarray(errors, float) * 1e12
    pairs = np.isfinite(errors[:-1]) & np.isfinite(errors[1:])
    if pairs.sum() < 3 or not np.isfinite(errors[0]):
        raise BenchError("too few cycles with a divided edge to read the correction")
    return errors[:-1][pairs], np.diff(errors)[pairs]


def gain_sign(gain):
    if abs(gain) < CORRECTION_GAIN_MIN:
        return 0
    return 1 if gain < 0 else -1


def response_difference(model, transistors, cycles):
    """Largest difference of two phase-error responses, each divided by its own first error, in percent."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if len(model) < cycles or len(transistors) < cycles:
        raise BenchError(f"a response has fewer than {cycles} cycles ({len(model)}, {len(transistors)})")
    model, transistors = model[:cycles], transistors[:cycles]
    if not (np.isfinite(model).all() and np.isfinite(transistors).all()):
        raise BenchError("a response holds a value that is not a number")
    if model[0] == 0 or transistors[0] == 0:
        raise BenchError("a response starts from zero error")
    return float(np.max(np.abs(model / model[0] - transistors / transistors[0]))) * 100


def step_error(model_step, settle, model_offset, cycles):
    """The larger difference: model against the fitted settling run, and against the ten transistor cycles."""
    return max(response_difference(model_step, settle, COMPARE_CYCLES), response_difference(model_offset, cycles, CYCLES))


# FIT OF THE LOCKING BAND
# Four bands at vmid pick the band, since 1/f^2 is close to a quadratic in the band code, and that
# band alone is then measured at every staircase point on the model bench's short plateaus. Its
# varactor curves are its own, because curves carried over from another band moved Kvp by up to
# 9% in the full staircase at tt. The divider, PFD, pumps and bias that the settling run and the
# model's step response use are fitted beside it.
SCAN_BANDS = (0, 5, 10, 15)
# Only the band code is taken from the scan, so its first plateau is 25 ns instead of the table's
# 40 ns. That moved the four frequencies at tt by less than 0.1 MHz and left the band unchanged.
SCAN_TIMING = dict(model_bench.TABLE_TIMING, tfirst=25e-9, tband=12e-9)
SCAN_SECTION_S = 1e-9   # the delay section is read in the band's own run
# The step response does not use the PFD's late flag, so one skew each way only checks that late
# is set. The divider's fit reads its last three edges, which three periods hold at every corner.
PFD_SKEWS_S = (1e-9,)
MMD_PERIODS = 3


def scan_plateaus(bands=SCAN_BANDS, timing=SCAN_TIMING):
    return fitting.schedule([(band, "mid") for band in bands], **timing)


def band_steps(band):
    return [(band, point) for point in fitting.ORDER]


def band_table(run, band, vdd):
    """Taps, VCO keys and LO buffer of the locking band from its own staircase run."""
    taps, measured, figures = model_bench.staircase_run(run, band_steps(band), model_bench.TABLE_TIMING,
                                                        model_bench.TABLE_WINDOW_S)
    vco = model_bench.vco_keys(taps, measured, [band])
    vco.update(figures)
    delay, buffer_current = model_bench.buffer_section(run.table("delay.dat"), vdd)
    return taps, vco, {"delay_s": delay, "current_a": buffer_current}


def scan_frequencies(table, taps, plateaus):
    """Frequency at the end of each scan plateau, with the control nodes checked on vmid and vref."""
    time, vd = table["time"], table["vd"]
    if time[-1] < plateaus[-1][2] - 1e-12:
        raise BenchError(f"scan record stops at {time[-1]:.4g} s, before the last plateau ends")
    result = {}
    for band, point, end in plateaus:
        vi_target, vp_target = fitting.point_voltages(point, taps)
        for node, target in (("v(vi)", vi_target), ("v(vp)", vp_target)):
            level = fitting.window_mean(time, table[node], end - fitting.WINDOW_S, end)
            if abs(level - target) > fitting.SETTLE_TOLERANCE_V:
                raise BenchError(f"scan: {node} at {level:.4f} V in band {band}, not {target:.4f} V")
        result[band] = fitting.frequency(time, vd, end - fitting.WINDOW_S, end)
    return result


def locking_band(frequencies, target, bands=16):
    """The band whose frequency at vmid comes nearest the target, from 1/f^2 fitted as a quadratic in the code."""
    codes = sorted(frequencies)
    if len(codes) < 3:
        raise BenchError(f"{len(codes)} scanned bands, three or more needed")
    values = np.array([frequencies[code] for code in codes], float)
    if np.any(values <= 0) or np.any(np.diff(values) >= 0):
        raise BenchError(f"scanned frequencies {values / 1e9} GHz do not fall with the band code")
    curve = np.polyfit(codes, values ** -2.0, 2)
    predicted = np.polyval(curve, np.arange(bands)) ** -0.5
    return int(np.argmin(np.abs(predicted - target))), predicted


def narrow_fit(corner, band=None):
    """Block decks of the locking band, in this bench's own run folder, and their fit. A band
    given by the caller is fitted without the scan."""
    setup = blocks.setup_from_environment(None, corner.folder)
    setup.run_dir = corner.folder.resolve()
    pool = blocks.Pool()
    try:
        side = {
            "pump": pool.submit(setup, "pump.sp", "pump", **model_bench.PUMP_CODES),
            "trim": pool.submit(setup, "trim.sp", "trim"),
            "charge": pool.submit(setup, "charge.sp", "charge", **model_bench.PUMP_CODES),
            "bias": pool.submit(setup, "bias.sp", "bias"),
            "mmd": pool.submit(setup, "mmd.sp", "mmd", periods=MMD_PERIODS),
        }
        skews = [sign * skew for skew in PFD_SKEWS_S for sign in (1, -1)]
        pfd_job, tests = model_bench.pfd_run(pool, setup, "pfd", skews)
        if band is None:
            plateaus = scan_plateaus()
            scan = pool.submit(setup, "vco.sp", "vco_scan", fills=fitting.staircase_fills(plateaus),
                               tstop=plateaus[-1][2], tsection=SCAN_SECTION_S).result()
            taps = model_bench.run_taps(scan)
            target = model_bench.LOOP["n_nominal"] * model_bench.LOOP["fref_hz"]
            band, _ = locking_band(scan_frequencies(scan.table("vco.dat"), taps, plateaus), target)
        band_plateaus = model_bench.vco_plateaus(band_steps(band), model_bench.TABLE_TIMING)
        band_run = pool.submit(setup, "vco.sp", "vco_band", fills=fitting.staircase_fills(band_plateaus),
                               tstop=band_plateaus[-1][2], tsection=model_bench.VCO_SECTION_S).result()
        pfd_run = pfd_job.result()
        others = {name: job.result() for name, job in side.items()}
    finally:
        pool.close()

    taps, vco, lo_buffer = band_table(band_run, band, setup.vdd)
    prop, integral = model_bench.measure_pumps(others["pump"], others["trim"], taps["vmid_v"])
    charge = model_bench.measure_charge(others["charge"], prop, integral)
    prop, integral = model_bench.with_charge(prop, integral, charge)
    vco = model_bench.with_trim_chord(vco, taps, prop)
    vco["bands"] = [band]
    flags = model_bench.late_flags(pfd_run, tests, setup.vdd)
    thresholds = [fitting.threshold([(abs(skew), flag) for skew, flag in zip(skews, flags) if skew * sign > 0])
                  for sign in (1, -1)]
    pfd = dict(model_bench.pfd_timing(pfd_run, setup.vdd), late_threshold_s=min(thresholds))
    result = {
        "corner": setup.corner,
        "source": f"loop bench block decks of band {band} at {setup.corner}",
        "vdd_v": setup.vdd,
        "temp_c": setup.temp,
        "taps": taps,
        "vco": vco,
        "lo_buffer": lo_buffer,
        "mmd": model_bench.measure_mmd(others["mmd"], setup.vdd),
        "pfd": {key: pfd[key] for key in ("reset_delay_s", "late_threshold_s", "delay_s", "current_a")},
        "pump_prop": prop,
        "pump_int": integral,
        "bias": model_bench.measure_bias(others["bias"]),
        "charge": charge,
        "loop": dict(model_bench.LOOP),
    }
    fitting.check_tree(result, bands=1)
    cpu = dict(pool.cpu_s)
    (corner.folder / "cpu.json").write_text(json.dumps(cpu, indent=1) + "\n")
    return result


# BENCH
def fit_for(corner, fit_path, band=None):
    if fit_path:
        fit = json.loads(Path(fit_path).read_text())
    else:
        try:
            fit = narrow_fit(corner, band=band)
        except (blocks.BenchError, fitting.FitError, fitfile.FitError) as error:
            raise BenchError(f"fit: {error}")
    (corner.folder / "fit.json").write_text(json.dumps(fit, indent=1))
    (corner.folder / "fit.svh").write_text(fitfile.render(fit))
    return fit


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bench: fitted settling run, ten transistor cycles and the model's step response")
    parser.add_argument("--corner", default="tt", help="corner for a run by hand, when SIGNOFF_DIR is unset")
    parser.add_argument("--run", help="run folder for a run by hand (default build/loop/CORNER)")
    parser.add_argument("--fit", help="take this fit.json instead of running the model bench's block decks")
    parser.add_argument("--stages", default="model,settle,cycles,compare", help="stages to run, for work by hand")
    args = parser.parse_args(argv)
    stages = set(args.stages.split(","))
    started = cpu_seconds()

    try:
        if os.environ.get("SIGNOFF_DIR"):
            corner = corner_from_environment()
        else:
            corner = corner_by_hand(args.corner, args.run or ROOT / "build" / "loop" / args.corner)
        fit = fit_for(corner, args.fit)
        point = operating_point(fit)
        (corner.folder / "operating_point.json").write_text(json.dumps(point, indent=1))
        print(f"loop: band {point['band']}, vi preset {point['vi_preset_v']:.4f} V, codes {point['ip_code']} and {point['ii_code']}",
              file=sys.stderr)
        print(f"prepare_cpu_s = {cpu_seconds() - started:.0f}")
    except (BenchError, OSError, KeyError, IndexError, TypeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # The model runs first, because its settling sets the length of the fitted settling run.
    failed = False
    responses = {}
    for stage, job in (("model", stage_model), ("settle", stage_settle), ("cycles", stage_cycles),
                       ("compare", stage_compare)):
        if stage not in stages:
            continue
        before = cpu_seconds()
        try:
            figures, response = job(corner, fit, point, responses)
        except (BenchError, lock.RecordError, OSError, ValueError) as error:
            print(f"loop: {stage}: {error}", file=sys.stderr)
            failed = True
            continue
        responses[stage] = response
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        print(f"{stage}_cpu_s = {cpu_seconds() - before:.0f}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    return 1 if failed else 0


def stage_settle(corner, fit, point, responses):
    length = SETTLE_RUN_S
    if "model" in responses:
        length = settle_run_length(responses["model"], 1 / point["fref_hz"])
    while True:
        folder, _ = run_deck(corner, "loop_settle", "settle.sp", settle_preset(fit, point, length), "lock.dat")
        settle_ns, errors, ref_edges = settling(lock.read_record(folder / "lock.dat"))
        if settle_ns is not None or length >= SETTLE_RUN_S:
            break
        print(f"loop: settle: not settled with {HOLD_CYCLES} cycles to spare in {length * 1e9:.0f} ns, "
              f"run again for {SETTLE_RUN_S * 1e9:.0f} ns", file=sys.stderr)
        length = SETTLE_RUN_S
    np.savetxt(folder / "errors.txt", np.column_stack([ref_edges, errors]), header="t_ref error_s")

    # An unsettled run prints no settling time, as in the lock bench, and its largest error over
    # the last 40 cycles stands as the best figure.
    figures = {"settled": int(settle_ns is not None),
               "settle_hold_error_ps": float(np.max(np.abs(errors[-HOLD_CYCLES:]))) * 1e12}
    if settle_ns is None:
        print("loop: settle: the phase error is still outside the window within 40 cycles of the end", file=sys.stderr)
    else:
        figures["settle_ns"] = settle_ns
    return figures, errors


def settle_run_length(model_step, period):
    """A run that holds the model's settling with a quarter to spare and the 40 cycles after it,
    and never fewer cycles than the comparison takes."""
    errors = np.asarray(model_step)
    outside = np.nonzero(~(np.abs(errors) < lock.SETTLE_WINDOW_S))[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        return SETTLE_RUN_S
    settle = (outside[-1] + 1 if len(outside) else 0) * period
    return min(SETTLE_RUN_S, max(1.25 * settle + (HOLD_CYCLES + 8) * period, (COMPARE_CYCLES + 4) * period))


def stage_cycles(corner, fit, point, responses):
    """Ten cycles with the reference late by the offset, after the divider has left its power-up
    state with the reference following it.

    The response carries the preset's drift, which the model is given before the comparison. The
    sign is read with that drift taken out, since a drift of several ps a cycle can hide the
    correction, and a run that pushes its error further still gives -1.
    """
    folder, text = run_deck(corner, "loop_cycles", "cycles.sp", cycles_preset(point, pll_ports()), "cycles_late.dat")
    record = lock.read_record(folder / "cycles_late.dat")
    train_start = logged(text, "train_start_late_ns") * 1e-9
    figures, errors = ten_cycles(record, train_start, OFFSET_S)
    drift = preset_drift(record, train_start, point["fref_hz"])
    figures["correction_sign"] = drifted_sign(errors, drift)
    figures["preset_drift_ps"] = drift * 1e12
    np.savetxt(folder / "errors.txt", errors, header=f"error_s, drift {drift * 1e12:.3f} ps a cycle")
    return figures, (errors, drift)


def drifted_sign(errors, drift):
    """Sign of the correction with the preset's drift known, or -1 when the run alone pushes its error further.

    The change of the error from one cycle to the next is the drift plus a gain times the error, and
    only the gain is fitted. Fitting a constant again on the drift-free errors biases the gain
    towards zero, since taking out the ramp also moves the errors that the gain multiplies."""
    if correction_sign(errors) < 0:
        return -1
    seen, change = error_steps(errors)
    if not np.any(seen):
        raise BenchError("no phase error to read the correction from")
    return gain_sign(float(seen @ (change - drift * 1e12) / (seen @ seen)))


def edge_drift(edges, period):
    """Change of the phase error a reference cycle from the last two divided edges, positive when
    the divided clock is slow."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 or not np.isfinite(edges[-2:]).all():
        raise BenchError("fewer than two divided edges to read the drift from")
    gap = edges[-1] - edges[-2]
    if not abs(gap - period) < 0.25 * period:
        raise BenchError(f"the last two divided edges are {gap * 1e9:.3f} ns apart, not a reference period")
    return float(gap - period)


def preset_drift(record, train_start, fref):
    """Drift of the preset from the two divided edges before the one that the train's first edge meets."""
    period = 1 / fref
    vdd = float(np.median(record["vdd"]))
    div_edges = lock.rising_edges(record["time"], record["div"], vdd / 2)
    before = div_edges[div_edges < train_start - period / 2]
    drift = edge_drift(before, period)
    if not abs(train_start - before[-1] - period) < 0.25 * period:
        raise BenchError(f"the train starts {(train_start - before[-1]) * 1e9:.3f} ns after the last divided "
                         "edge, not one period")
    return drift


def drift_preset(fit, point, drift):
    """vi at which the fitted band, with vp at vref, drifts by the given time a reference cycle."""
    (vi_points, vi_offsets), (vp_points, vp_offsets) = band_offset_tables(fit, point["row"], point["n"])
    offset = vi_offsets + float(interpolate(vp_points, vp_offsets, fit["taps"]["vref_v"]))
    period = 1 / point["fref_hz"]
    target = point["n"] / (period + drift) - point["n"] / period
    if not offset[0] <= target <= offset[-1]:
        raise BenchError(f"a drift of {drift * 1e12:.2f} ps lies outside the fitted band")
    return float(np.interp(target, offset, vi_points))


def compile_model(folder, fit_folder):
    """A fresh folder with the model loop compiled against the fit.svh in fit_folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = [ROOT / "tb" / "step_model.sv"] + [ROOT / "model" / f"{name}_model.sv" for name in MODELS]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(fit_folder), "-o", str(folder / "step.vvp")]
                              + [str(path) for path in sources], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"model: iverilog failed, see {folder / 'compile.log'}")


def stage_model(corner, fit, point, responses):
    folder = (corner.folder / "loop_model").resolve()
    compile_model(folder, corner.folder)

    cycles = round(SETTLE_RUN_S * point["fref_hz"])
    step, _ = model_response(folder, point, point["vi_preset_v"], STEP_S, cycles, copies=0)
    np.savetxt(folder / "errors.txt", step, header="step_error_s")
    return {}, step


def model_offset_response(folder, fit, point, first_error, drift, cycles=CYCLES):
    """The model's cycles (ten unless given) from the transistor run's first error and drift.

    Its reference follows the divider for a few edges before the train, as in the transistor
    run, and the drift is read from the last two of them in the same way. vi is first set from
    the fitted table and then corrected by the drift that the model shows, which also holds the
    charge of its reset pulses.
    """
    vi = drift_preset(fit, point, drift)
    for _ in range(MODEL_DRIFT_RUNS):
        errors, copied = model_response(folder, point, vi, -first_error, cycles, copies=MODEL_COPIES)
        shown = edge_drift(copied, 1 / point["fref_hz"])
        if abs(shown - drift) < MODEL_DRIFT_TOLERANCE_S:
            return errors, vi, shown
        vi += drift_preset(fit, point, drift) - drift_preset(fit, point, shown)
    raise BenchError(f"model: drift {shown * 1e12:.2f} ps after {MODEL_DRIFT_RUNS} runs, the transistors "
                     f"drift {drift * 1e12:.2f} ps")


def stage_compare(corner, fit, point, responses):
    missing = [stage for stage in ("model", "settle", "cycles") if stage not in responses]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} response to compare")
    step = responses["model"]
    cycles, drift = responses["cycles"]
    folder = (corner.folder / "loop_model").resolve()
    offset, vi, shown = model_offset_response(folder, fit, point, cycles[0], drift)
    np.savetxt(folder / "offset_errors.txt", offset,
               header=f"error_s, vi {vi:.6f} V, drift {shown * 1e12:.3f} ps a cycle")
    return {"step_error_pct": step_error(step, responses["settle"], offset, cycles),
            "step_error_settle_pct": response_difference(step, responses["settle"], COMPARE_CYCLES),
            "step_error_cycles_pct": response_difference(offset, cycles, CYCLES)}, None


def model_response(folder, point, vi_preset, step, cycles, copies):
    """Per-cycle phase error of the model loop after a reference edge moved late by step (early
    when negative), and the divided edges that the reference followed before it."""
    name = f"step_{round(step * 1e12)}ps"
    arguments = [f"+band={point['row']}", f"+n={point['n']}", f"+ip={point['ip_code']}", f"+ii={point['ii_code']}",
                 f"+vi_preset={vi_preset:.9f}", f"+step_ps={step * 1e12:.3f}", f"+cycles={cycles}",
                 f"+copies={copies}"]
    run = subprocess.run(["vvp", "-n", str(folder / "step.vvp")] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    return model_errors(run.stdout + run.stderr, run.returncode, step, cycles)


def model_errors(text, status, step, cycles):
    failures = [line for line in text.splitlines() if re.match(r"\s*(ERROR|FATAL|Error|Fatal)\b", line)]
    if status != 0 or failures:
        raise BenchError(f"model: {failures[0].strip() if failures else f'vvp exit {status}'}")
    edges = {"ref": [], "div": [], "copy": []}
    for line in text.splitlines():
        match = re.fullmatch(r"edge (ref|div|copy) ([0-9.]+)", line.strip())
        if match:
            edges[match.group(1)].append(float(match.group(2)) * 1e-12)
    ref_edges, div_edges = np.array(edges["ref"]), np.array(edges["div"])
    if len(ref_edges) < cycles:
        raise BenchError(f"model: {len(ref_edges)} reference edges, {cycles} expected")
    errors = lock.phase_errors(ref_edges, div_edges)[:cycles]
    if np.isnan(errors).any():
        raise BenchError("model: a reference cycle has no divided edge within half a period")
    if not abs(errors[0] + step) < 0.2 * abs(step):
        raise BenchError(f"model: first phase error {errors[0] * 1e12:.0f} ps, the step is {-step * 1e12:.0f} ps")
    return errors, np.array(edges["copy"])


if __name__ == "__main__":
    sys.exit(main())
