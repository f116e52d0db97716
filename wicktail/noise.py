import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wicktail import extraction, loop
from wicktail.blocks import CORNERS, corner_header, with_joined_bank

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "noise"
BOLTZMANN = 1.380649e-23
OFFSET_LOW_HZ = 1e4
OFFSET_HIGH_HZ = 40e6
N_NOMINAL = 30

# ISF RUN
TANK_KICKS = 20
TAIL_KICKS = 20
STRETCH_CYCLES = {"tail": 3, "tank": 2}   # cycles from one kick to the next
READ_CYCLES = 1          # crossings read at the end of each stretch
TANK_CHARGE_C = 20e-15
TAIL_CHARGE_C = 60e-15
KICK_BASE_S = 8e-12
START_S = 6e-9          # after the deck's start kick, the swing is within 1% of its level at 30 ns
KICK_OFFSET = 0.5       # kicks sit half a kick spacing past the crossing
BIAS_PHASES = 16
HARMONICS = 5



class NoiseError(Exception):
    pass


# SPECTRUM ARITHMETIC

def offsets(points_per_decade=50):
    decades = math.log10(OFFSET_HIGH_HZ / OFFSET_LOW_HZ)
    count = int(round(decades * points_per_decade)) + 1
    return np.logspace(math.log10(OFFSET_LOW_HZ), math.log10(OFFSET_HIGH_HZ), count)


def integrate(f_hz, density):
    """Integral of a density over frequency, taken as a power law between grid points."""
    f = np.asarray(f_hz, dtype=float)
    y = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or len(f) < 2:
        raise NoiseError("spectrum and frequency grid differ in shape or hold under two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise NoiseError("spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(y < 0):
        raise NoiseError("frequencies must rise from above zero and densities must not be negative")

    ratio = f[1:] / f[:-1]
    positive = (y[:-1] > 0) & (y[1:] > 0)
    safe_low = np.where(positive, y[:-1], 1.0)
    safe_high = np.where(positive, y[1:], 1.0)
    exponent = np.log(safe_high / safe_low) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    power = safe_low * f[:-1] * np.where(flat, np.log(ratio), (ratio ** exponent - 1) / np.where(flat, 1.0, exponent))
    trapezoid = (y[:-1] + y[1:]) / 2 * (f[1:] - f[:-1])
    return float(np.sum(np.where(positive, power, trapezoid)))


def rms_jitter_s(f_hz, ssb_per_hz, carrier_hz):
    """sqrt(2·∫L(f)df)/(2π·f0) for a single-sideband phase noise L in 1/Hz."""
    return math.sqrt(2 * integrate(f_hz, ssb_per_hz)) / (2 * math.pi * carrier_hz)


def analytic_jitter_s(a, f_low, f_high, carrier_hz):
    """The same for L(f) = a/f² from f_low to f_high."""
    return math.sqrt(2 * a * (1 / f_low - 1 / f_high)) / (2 * math.pi * carrier_hz)


def dbc(ssb_per_hz):
    return 10 * math.log10(ssb_per_hz)


def at_offset(f_hz, ssb_per_hz, offset_hz):
    return float(np.exp(np.interp(math.log(offset_hz), np.log(f_hz), np.log(np.maximum(ssb_per_hz, 1e-300)))))


# READERS

def read_columns(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: names, then one row per time point."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise NoiseError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
        if len(values) != len(names):
            raise NoiseError(f"{path}:{number}: {len(values)} values under {len(names)} names")
        rows.append(values)
    data = np.array(rows, dtype=float)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: under two rows, or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: the first column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """Vectors of an ASCII raw file written by ngspice's write command."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file")
    if count < 2 or points < 1 or index + count + 1 >= len(lines):
        raise NoiseError(f"{path}: header promises {count} vectors and {points} points that are not there")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled vector list at '{line.strip()[:60]}'")
        names.append(fields[1])
    index += 1 + count
    if lines[index].strip() != "Values:":
        raise NoiseError(f"{path}: no Values section after the vector list")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} fields where {points * (count + 1)} were expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def device_spectra(vectors, white=False):
    """Output noise power of each device, from the onoise_* vectors of a noise run with summaries.

    A component vector (flicker, thermal, and so on) extends its device's name with an
    underscore. With white=True each device maps to (total, part without flicker).
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    owner = {}
    for name in names:
        parts = name.split("_")
        owners = ["_".join(parts[:cut]) for cut in range(2, len(parts)) if "_".join(parts[:cut]) in known]
        if owners:
            owner[name] = owners[0]
    devices = {name[len("onoise_"):]: vectors[name] ** 2 for name in names if name not in owner}
    if not devices:
        raise NoiseError("noise run has no per-device vectors")
    if not white:
        return devices

    flat = {device: np.zeros_like(power) for device, power in devices.items()}
    parted = set()
    for name, device in owner.items():
        parted.add(device)
        if not re.search(r"flicker|1overf", name[len(device):]):
            flat[device[len("onoise_"):]] += vectors[name] ** 2
    return {device: (power, np.minimum(flat[device], power) if f"onoise_{device}" in parted else power)
            for device, power in devices.items()}


def instance_path(device):
    """Instances above a flattened device: n.xbank.xrvp1.nr1 gives [xbank, xrvp1]."""
    parts = device.split(".")
    return parts[1:-1] if len(parts) > 2 else parts


# ISF EXTRACTION

def rising_crossings(t, v):
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def phase_shifts(reference, kicked, kick_times, read=READ_CYCLES):
    """Phase of each kick in its cycle and the phase step that it left, in rad.

    reference and kicked are the rising crossings of the same deck without and with kicks,
    which agree up to the first kick. The step of a kick is the change of their mean time
    difference over the last `read` crossings of its stretch against the stretch before. The
    crossing right after a kick is never read.
    """
    count = min(len(reference), len(kicked))
    difference = np.asarray(kicked[:count], dtype=float) - np.asarray(reference[:count], dtype=float)
    t = np.asarray(reference[:count], dtype=float)
    order = np.argsort(kick_times)
    kicks = np.asarray(kick_times, dtype=float)[order]
    if count < 8 or len(kicks) == 0:
        raise NoiseError("too few crossings or no kicks")
    before = np.searchsorted(t, kicks) - 1
    if before.min() < read or np.any(np.diff(before) <= read) or before.max() + 2 * read + 2 > count:
        raise NoiseError("kicks are too close together or outside the record")
    if np.max(np.abs(difference)) > np.median(np.diff(t)) / 4:
        raise NoiseError("the kicked run lost count of the reference run's cycles")

    ends = list(before[1:]) + [min(count - 1, before[-1] + (before[-1] - before[-2]))]
    settled = [difference[end + 1 - read:end + 1].mean() for end in ends]
    previous = [difference[before[0] + 1 - read:before[0] + 1].mean()] + settled[:-1]
    period = t[before + 1] - t[before]
    phase, step = np.empty(len(kicks)), np.empty(len(kicks))
    phase[order] = 2 * np.pi * (kicks - t[before]) / period
    step[order] = -2 * np.pi * (np.array(settled) - np.array(previous)) / period
    return phase, step


def fourier_fit(phase_rad, values, harmonics=HARMONICS):
    """Least-squares Fourier series [a0, a1, b1, a2, b2, ...] through samples over one cycle."""
    phase = np.asarray(phase_rad, dtype=float)
    if len(phase) < 2 * harmonics + 2:
        raise NoiseError(f"{len(phase)} samples cannot carry {harmonics} harmonics")
    gap = np.max(np.diff(np.sort(np.concatenate([np.mod(phase, 2 * np.pi), [np.mod(phase.min(), 2 * np.pi) + 2 * np.pi]]))))
    if gap > 2 * np.pi * 0.75 / harmonics:
        raise NoiseError(f"kick phases leave a gap of {gap / (2 * np.pi):.2f} cycle")
    columns = [np.ones_like(phase)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(m * phase), np.sin(m * phase)]
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), np.asarray(values, dtype=float), rcond=None)
    return coefficients


def fourier_eval(coefficients, phase_rad):
    phase = np.asarray(phase_rad, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for m in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * m - 1] * np.cos(m * phase) + coefficients[2 * m] * np.sin(m * phase)
    return value


def sensitivity(reference, kicked, kick_times, charge_c, harmonics=HARMONICS):
    """Phase sensitivity h(φ) = Δφ/Δq in rad/C as a Fourier series, with the samples."""
    phase, step = phase_shifts(reference, kicked, kick_times)
    h = step / charge_c
    return dict(coefficients=fourier_fit(phase, h, harmonics), phase=phase, h=h)


# VCO PHASE NOISE

def cyclo_phase_noise(f_hz, h, white, low):
    """Single-sideband phase noise of one cyclostationary current source.

    h, white: values over a uniform grid of phases (rad/C, A²/Hz); low: array (phases, offsets)
    of the low-frequency part of the source's density at each offset. White noise folds in
    through the mean of h²·S, low-frequency noise through the squared mean of h·sqrt(S), as in
    Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (the sections on
    cyclostationary noise and on 1/f upconversion).
    """
    f = np.asarray(f_hz, dtype=float)
    folded = np.mean(h ** 2 * white)
    upconverted = np.mean(h[:, None] * np.sqrt(np.maximum(low, 0)), axis=0) ** 2
    phase_psd = (folded + upconverted) / (2 * np.pi * f) ** 2
    return phase_psd / 2


# DECK SET-UP
def check_log(path, exit_code):
    log_text = path.read_text(errors="replace")
    trouble = [match.group(0).strip() for match in re.finditer(
        r"(?im)^.*(error|aborted|timestep too small|no such|unable to open|too many iterations).*$", log_text)]
    if exit_code != 0 or trouble:
        detail = trouble[0] if trouble else f"exit code {exit_code}"
        raise NoiseError(f"ngspice failed in {path.with_suffix('.sp')}: {detail}")


def corner_setup(run_dir, env, corner):
    """Header text and netlist path for the run, from signoff's files or as scripts/run_bench makes them."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise NoiseError(f"no OSDI models under {kit}")
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {path}" for path in osdi]
    init += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (run_dir / ".spiceinit").write_text("\n".join(init) + "\n")

    header_path = env.get("SIGNOFF_HEADER")
    netlist_path = env.get("SIGNOFF_NETLIST")
    if header_path and netlist_path:
        header = Path(header_path).read_text()
        netlist = Path(netlist_path)
        if not netlist.is_file():
            raise NoiseError(f"no netlist {netlist}")
        setting = CORNERS.get(corner, CORNERS["tt"])
        temp = float(env.get("SIGNOFF_TEMP", setting["temp"]))
        return header, netlist, temp, float(env.get("SIGNOFF_VDD", setting["vdd"]))

    if corner not in CORNERS:
        raise NoiseError(f"unknown corner {corner}")
    setting = CORNERS[corner]
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise NoiseError("no netlists in build/xschem, run make netlists")
    # On the schematic bank the VCO of this bench ran 60 MHz high at tt and the budget took other bands.
    cells = with_joined_bank(cells, ROOT)
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join(re.sub(r"(?m)^\.end\s*$", "", path.read_text()) for path in cells))
    header = corner_header(corner, kit)
    return header, netlist, setting["temp"], setting["vdd"]


class Runner:
    def __init__(self, run_dir, header, netlist):
        self.run_dir = Path(run_dir)
        self.header = header
        self.netlist = Path(netlist)
        self.cpu_s = 0.0
        self.cpu_by_run_s = {}
        self.lock = threading.Lock()

    def run(self, name, deck_text, outputs=()):
        """Simulates the deck in the run folder; its CPU time is that of its own ngspice process."""
        for output in outputs:
            (self.run_dir / output).unlink(missing_ok=True)
        title, _, body = deck_text.partition("\n")
        text = f"{title}\n{self.header}.include {self.netlist}\n{body}"
        (self.run_dir / f"{name}.sp").write_text(text)
        log_name = f"{name}.log"
        try:
            with open(self.run_dir / log_name, "w") as log:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.run_dir, stdout=log,
                                           stderr=subprocess.STDOUT,
                                           env=dict(os.environ, SPICE_USERINIT_DIR=str(self.run_dir)))
                _, status, usage = os.wait4(process.pid, 0)
        except OSError as error:
            raise NoiseError(f"{name}: {error}")
        with self.lock:
            self.cpu_s += usage.ru_utime + usage.ru_stime
            self.cpu_by_run_s[name] = self.cpu_by_run_s.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        check_log(self.run_dir / log_name, os.waitstatus_to_exitcode(status))
        return (self.run_dir / log_name).read_text(errors="replace")


def subckt(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def element(subckt_text, name):
    match = re.search(rf"(?im)^{name}\s+(.*)$", subckt_text)
    if not match:
        raise NoiseError(f"no element {name} in the VCO core")
    return match.group(1).split()


def without_filter(netlist_text):
    """vco_nofilter: the VCO with Lx shorted and Cx taken out of its core."""
    core = subckt(netlist_text, "vco_core")
    core_off = re.sub(r"(?im)^xcx\s.*\n", "", core)
    if core_off == core:
        raise NoiseError("no Cx (XCX) in vco_core")
    core_off = re.sub(r"(?i)^\.subckt\s+vco_core\b", ".subckt vco_core_nofilter", core_off)
    level = subckt((ROOT / "spice/vco.spice").read_text(), "vco")
    level_off = re.sub(r"(?im)^xlx\s+(\S+)\s+(\S+)\s.*$", r"vlx \1 \2 0", level)
    level_off = re.sub(r"(?im)^(xcore\s.*\s)vco_core\s*$", r"\1vco_core_nofilter", level_off)
    level_off = re.sub(r"(?i)^\.subckt\s+vco\b", ".subckt vco_nofilter", level_off)
    if level_off.count("vco_core_nofilter") != 1 or "vlx" not in level_off:
        raise NoiseError("could not make the VCO level without its filter")
    return core_off + "\n" + level_off + "\n"


def set_line(deck, pattern, replacement):
    changed, count = re.subn(pattern, replacement, deck, flags=re.M)
    if count != 1:
        raise NoiseError(f"deck has {count} lines matching {pattern}")
    return changed


# ISF RUNS

def kick_source(name, node, times, charges):
    points = ["0 0"]
    half = KICK_BASE_S / 2
    for when, charge in zip(times, charges):
        points += [f"{when - half:.6e} 0", f"{when:.6e} {2 * charge / KICK_BASE_S:.6e}", f"{when + half:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def isf_deck(band, stop_s, variant_text=None, kicks=None, output="isf.dat"):
    deck = (DECKS / "isf.sp").read_text()
    deck = set_line(deck, r"^\.param band=.*$", f".param band={band}")
    deck = set_line(deck, r"^tran 2p \S+ 0 8p$", f"tran 2p {stop_s:.6e} 0 8p")
    probes = "vd outp outn xvco.xcore.gp1 xvco.xcore.gn1 xvco.tail_top xvco.tail_bot vbias_tail"
    deck = set_line(deck, r"^wrdata isf\.dat vd$", f"wrdata {output} {probes}")
    if kicks:
        deck = set_line(deck, r"^ikick_tank .*$", kick_source("ikick_tank", "outp", *kicks["tank"]))
        deck = set_line(deck, r"^ikick_tail .*$", kick_source("ikick_tail", "xvco.tail_top", *kicks["tail"]))
    if variant_text:
        deck = set_line(deck, r"^(xvco .*) vco$", r"\1 vco_nofilter")
        deck = deck.replace("\n.control", "\n" + variant_text + "\n.control", 1)
    return deck


def plan_kicks(crossings):
    """Kick centres on a kick-free run: tail kicks, then tank kicks, one stretch of cycles each.

    Each node's first kick is repeated at twice the charge in the next stretch, at the same
    point of the cycle, for the linearity check. A tail step still grows over the second and
    third crossings after its kick, and a tank step is complete at the first, so the tank's
    stretches are shorter. The order and the doubled kicks stay as they are, because the VCO
    without its filter drifts for tens of cycles after its tail kicks and a change of the
    schedule moves its figures (doc/noise-isf-scaling.rst).
    """
    # Kicks sit half a step off the crossings, where the cycle that holds them is never in doubt.
    start = int(np.searchsorted(crossings, START_S))
    fractions = {}
    for node, count in (("tank", TANK_KICKS), ("tail", TAIL_KICKS)):
        points = [(k + KICK_OFFSET) / count for k in range(count)]
        fractions[node] = [points[0]] + points
    charges = {"tank": [TANK_CHARGE_C, 2 * TANK_CHARGE_C] + [TANK_CHARGE_C] * (TANK_KICKS - 1),
               "tail": [TAIL_CHARGE_C, 2 * TAIL_CHARGE_C] + [TAIL_CHARGE_C] * (TAIL_KICKS - 1)}
    plan, n = {}, start
    for node in ("tail", "tank"):
        times = []
        for index, fraction in enumerate(fractions[node]):
            if n + STRETCH_CYCLES[node] + 1 >= len(crossings):
                raise NoiseError("the kick-free run is too short for the kicks")
            times.append(crossings[n] + fraction * (crossings[n + 1] - crossings[n]))
            n += STRETCH_CYCLES[node]
        plan[node] = (times, charges[node])
    return plan


def isf_stop(carrier_hz):
    # 4% of margin covers a band that runs up to 0.75 of a band step, about 0.8%, below the carrier.
    cycles = (TANK_KICKS + 1) * STRETCH_CYCLES["tank"] + (TAIL_KICKS + 1) * STRETCH_CYCLES["tail"] + 4
    return START_S + cycles / carrier_hz * 1.04


def kicked_stop(plan, period_s, stop_s):
    """End of the kicked run, one cycle past the crossing that reads the last kick.

    phase_shifts also wants the crossing after that one, which falls about a cycle before
    this stop, since the last kick sits near the end of its cycle.
    """
    return min(stop_s, max(plan["tank"][0] + plan["tail"][0]) + (STRETCH_CYCLES["tank"] + 1) * period_s)


def bias_points(record, crossings, before_s):
    """Node voltages at BIAS_PHASES points over the last whole cycle before a time."""
    n = np.searchsorted(crossings, before_s) - 2
    if n < 0:
        raise NoiseError("no whole cycle before the first kick")
    t0, t1 = crossings[n], crossings[n + 1]
    times = t0 + (t1 - t0) * np.arange(BIAS_PHASES) / BIAS_PHASES
    return {name: np.interp(times, record["time"], values) for name, values in record.items() if name != "time"}


def free_run(runner, band, text, variant, stop_s):
    runner.run(f"isf_free_{variant}", isf_deck(band, stop_s, text, output=f"isf_free_{variant}.dat"),
               [f"isf_free_{variant}.dat"])
    record = read_columns(runner.run_dir / f"isf_free_{variant}.dat")
    crossings = rising_crossings(record["time"], record["vd"])
    if len(crossings) < 20:
        raise NoiseError(f"the VCO did not start in the ISF bench (band {band}, filter {variant})")
    return record, crossings


def kicked_run(runner, band, text, variant, stop_s, record, reference):
    """Sensitivity of one variant from its kick-free record and a run with the kicks."""
    plan = plan_kicks(reference)
    first = min(plan["tank"][0] + plan["tail"][0])
    period = float(np.mean(np.diff(reference[reference < first][-10:])))
    stop = kicked_stop(plan, period, stop_s)
    runner.run(f"isf_kicked_{variant}", isf_deck(band, stop, text, plan, f"isf_kicked_{variant}.dat"),
               [f"isf_kicked_{variant}.dat"])
    kicked_record = read_columns(runner.run_dir / f"isf_kicked_{variant}.dat")
    kicked = rising_crossings(kicked_record["time"], kicked_record["vd"])

    tank_times, tank_charges = plan["tank"]
    tail_times, tail_charges = plan["tail"]
    times = np.array(tank_times + tail_times)
    phase, step = phase_shifts(reference, kicked, times)
    h = step / np.array(tank_charges + tail_charges)

    single_tank = [0] + list(range(2, TANK_KICKS + 1))
    single_tail = [TANK_KICKS + 1] + list(range(TANK_KICKS + 3, TANK_KICKS + TAIL_KICKS + 2))
    settled = (record["time"] > first - 5 * period) & (record["time"] < first)
    return dict(
        tank=fourier_fit(phase[single_tank], h[single_tank]),
        tail=fourier_fit(phase[single_tail], h[single_tail]),
        tank_linearity=float(h[1] / h[0]),
        tail_linearity=float(h[TANK_KICKS + 2] / h[TANK_KICKS + 1]),
        period=period,
        bias=bias_points(record, reference, first),
        swing=float(np.max(np.abs(record["vd"][settled]))),
    )


def run_isf(runner, band, netlist_text, carrier_hz, table_hz, filter_off=True, parallel=1):
    """Sensitivities and bias points of the VCO with and without its tail filter, and the band run.

    Each variant runs twice, without and with kicks. The kick-free run gives the cycle on which
    the kicks are placed and the reference that their phase steps are read against, so the
    slow settling of the bias network drops out.
    """
    stop = isf_stop(carrier_hz)
    step = (table_hz[0] - table_hz[-1]) / (len(table_hz) - 1)
    record, reference = free_run(runner, band, None, "on", stop)

    # A band that misses the carrier by most of a step is moved, since a fit from another
    # corner can point at the wrong one.
    for _ in range(2):
        frequency = 1 / float(np.mean(np.diff(reference[-10:])))
        moved = min(len(table_hz) - 1, max(0, band + int(round((frequency - carrier_hz) / step))))
        if abs(frequency - carrier_hz) < 0.75 * abs(step) or moved == band:
            break
        band = moved
        record, reference = free_run(runner, band, None, "on", stop)

    def variant_on():
        return kicked_run(runner, band, None, "on", stop, record, reference)

    def variant_off():
        text = without_filter(netlist_text)
        off_record, off_reference = free_run(runner, band, text, "off", stop)
        return kicked_run(runner, band, text, "off", stop, off_record, off_reference)

    jobs = [("on", variant_on)] + ([("off", variant_off)] if filter_off else [])
    with ThreadPoolExecutor(max_workers=max(1, parallel)) as executor:
        futures = [(variant, executor.submit(job)) for variant, job in jobs]
        results = {variant: future.result() for variant, future in futures}
    return results, band


# DEVICE NOISE AT THE CYCLE'S BIAS POINTS

def device_copies(netlist_text, bias):
    """Copies of the pair and tail devices, each held at one bias point of the cycle."""
    core = subckt(netlist_text, "vco_core")
    mn, mp, mt = element(core, "xmn1"), element(core, "xmp1"), element(core, "xmt")
    rn, rp = element(core, "xrn1"), element(core, "xrp1")
    cn, cp = element(core, "xcn1"), element(core, "xcp1")
    lines, senses = [], []

    def copy(role, j, drain, gate, source, device, resistor=None, capacitor=None):
        sense = f"{role}_o{j}"
        lines.append(f"v{role}_d{j} {role}_d{j} 0 {drain:.6f}")
        lines.append(f"h{role}_{j} {sense} 0 v{role}_d{j} 1")
        lines.append(f"v{role}_s{j} {role}_s{j} 0 {source:.6f}")
        if resistor:
            lines.append(f"v{role}_b{j} {role}_b{j} 0 {gate:.6f}")
            lines.append(f"x{role}_r{j} {role}_b{j} {role}_g{j} 0 {' '.join(resistor[3:])}")
            lines.append(f"x{role}_c{j} {role}_g{j} 0 {' '.join(capacitor[2:])}")
        else:
            lines.append(f"v{role}_g{j} {role}_g{j} 0 {gate:.6f}")
        lines.append(f"x{role}_m{j} {role}_d{j} {role}_g{j} {role}_s{j} {role}_s{j} {' '.join(device[4:])}")
        senses.append(sense)

    vdd = bias["vdd"]
    for j in range(BIAS_PHASES):
        copy("mn", j, bias["outp"][j], bias["xvco.xcore.gn1"][j], 0.0, mn, rn, cn)
        copy("mp", j, bias["outp"][j], bias["xvco.xcore.gp1"][j], bias["xvco.tail_bot"][j], mp, rp, cp)
        copy("mt", j, bias["xvco.tail_top"][j], bias["vbias_tail"][j], vdd, mt)

    senses.append("ref_o")
    return "\n".join(lines) + "\n", "btotal total 0 v=" + "+".join(f"v({sense})" for sense in senses)


def run_devices(runner, netlist_text, bias, variant, vdd):
    deck = (DECKS / "devices.sp").read_text()
    bias = dict(bias, vdd=vdd)
    copies, total = device_copies(netlist_text, bias)
    mt = element(subckt(netlist_text, "vco_core"), "xmt")
    deck = set_line(deck, r"^\.param tail_top_v=.*$", f".param tail_top_v={float(np.mean(bias['xvco.tail_top'])):.6f}")
    deck = set_line(deck, r"^xref_m .*$", f"xref_m ref_d vbias_tail vdd_ip vdd_ip {' '.join(mt[4:])}")
    deck = set_line(deck, r"^btotal .*$", copies + total)
    deck = set_line(deck, r"^write devices\.raw$", f"write devices_{variant}.raw")
    runner.run(f"devices_{variant}", deck, [f"devices_{variant}.raw"])
    return device_table(read_raw(runner.run_dir / f"devices_{variant}.raw"))


def device_table(vectors):
    """Noise of the pair and tail copies by role and bias point, and the bias cell's part."""
    frequency = vectors["frequency"]
    spectra = device_spectra(vectors)

    table = {role: np.zeros((BIAS_PHASES, len(frequency))) for role in ("mn", "mp", "mt")}
    bias_part = np.zeros(len(frequency))
    for device, power in spectra.items():
        path = instance_path(device)
        match = re.fullmatch(r"x(mn|mp|mt)_[mrc](\d+)", path[0]) if path else None
        if match:
            table[match.group(1)][int(match.group(2))] += power
        elif path and path[0] == "xbias":
            bias_part += power
    return frequency, table, bias_part


# LOOP SOURCES

def run_loop_sources(runner, fit, band, ip_code, vcm):
    vco = fit["vco"]
    deck = (DECKS / "loop.sp").read_text()
    deck = set_line(deck, r"^\.param band=.*$",
                    f".param band={band} ip_code={ip_code} ii_code={fit['loop']['ii_code']} pumps_on=0 "
                    f"vcm={vcm:.6f} vi_lock={fit['taps']['vmid_v']:.6f}")
    deck = set_line(deck, r"^\.param kvp=.*$",
                    f".param kvp={vco['kvp_hz_per_v'][band]:.6e} kvi={vco['kvi_hz_per_v'][band]:.6e}")
    runner.run("loop", deck, ["loop_off.raw", "loop_on.raw"])
    off = read_raw(runner.run_dir / "loop_off.raw")
    on = read_raw(runner.run_dir / "loop_on.raw")
    return off["frequency"], device_spectra(off, white=True), device_spectra(on, white=True)


LOOP_GROUPS = (
    ("loop_filter_r", lambda path, gates: path[:2] == ["xprop", "xrp"]),
    ("pump_prop", lambda path, gates: path[0] == "xprop"),
    ("pump_int", lambda path, gates: path[0] == "xint"),
    ("bias", lambda path, gates: path[0] == "xbias"),
    ("varactor_gates", lambda path, gates: path[0] == "xbank" and len(path) > 1 and path[1] in gates),
    ("bank", lambda path, gates: path[0] == "xbank"),
)


def gate_resistors(netlist_text):
    """Instances of the bank that are rppd resistors on vgate, by their lower-case names.

    An extracted bank names its devices X0, X1 and so on, so the varactor gate resistors are
    found by model and net, the same way in the schematic and in the extraction.
    """
    names = set()
    for line in subckt(netlist_text, "vco_bank").lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and "vgate" in fields and "rppd" in fields:
            names.add(fields[0])
    if not names:
        raise NoiseError("the bank has no rppd on vgate")
    return frozenset(names)


def switched(off, off_white, on, on_white, duty):
    """Density of a device whose transfer to fdev takes its on value for a duty of each cycle.

    Every part sees the mean of the switching, with the two amplitudes weighted by the duty.
    The change of broadband noise between the states also folds in from the harmonics of the
    pulse train, duty·(1 − duty) of its power by Parseval. Slow noise (flicker, and anything
    from the bias cell, which reaches the pumps through decoupled mirrors) has no such part.
    """
    mean = (duty * np.sqrt(on) + (1 - duty) * np.sqrt(off)) ** 2
    return mean + duty * (1 - duty) * (np.sqrt(on_white) - np.sqrt(off_white)) ** 2


def group_loop(frequency, off, on, duty, gates=frozenset()):
    groups = {name: np.zeros(len(frequency)) for name, _ in LOOP_GROUPS}
    groups["code_inputs"] = np.zeros(len(frequency))
    silent = (np.zeros(len(frequency)), np.zeros(len(frequency)))
    for device in set(off) | set(on):
        off_power, off_white = off.get(device, silent)
        on_power, on_white = on.get(device, silent)
        path = instance_path(device)
        if path[0] == "xbias":
            off_white, on_white = silent
        power = switched(off_power, off_white, on_power, on_white, duty)
        for name, test in LOOP_GROUPS:
            if test(path, gates):
                groups[name] += power
                break
        else:
            groups["code_inputs"] += power
    return groups


# EDGE JITTER

def run_edges(runner):
    runner.run("edges", (DECKS / "edges.sp").read_text(), ["edges.raw"])
    vectors = read_raw(runner.run_dir / "edges.raw")
    log = (runner.run_dir / "edges.log").read_text()
    match = re.search(r"(?m)^edge_current_a = (\S+)", log)
    if not match:
        raise NoiseError("edges bench printed no edge_current_a")
    current = abs(float(match.group(1)))
    frequency = vectors["frequency"]
    white = float(np.exp(np.interp(math.log(1e9), np.log(frequency), np.log(vectors["onoise_spectrum"] ** 2))))
    return white / current ** 2


# BUDGET

def spice_number(text):
    try:
        return extraction.value(text)
    except extraction.ExtractionError:
        raise NoiseError(f"cannot read the number {text}") from None


def coil_values():
    """Inductance, Q and the frequency where Q is quoted, of the tank coil in the VCO level."""
    coil_model = (ROOT / "spice/coil.spice").read_text()
    level = (ROOT / "spice/vco.spice").read_text()
    defaults = re.search(r"(?im)^\.subckt\s+coil_pi\s.*$", coil_model)
    line = re.search(r"(?im)^xcoil\s.*$", level)
    if not (defaults and line):
        raise NoiseError("no tank coil in spice/vco.spice or no coil_pi in spice/coil.spice")
    values = dict(re.findall(r"(\w+)=(\S+)", defaults.group(0)))
    values.update(re.findall(r"(\w+)=(\S+)", line.group(0)))
    try:
        return spice_number(values["l"]), spice_number(values["q"]), spice_number(values["f0"])
    except KeyError as missing:
        raise NoiseError(f"tank coil has no {missing}")


def middle_index(fit):
    vi = fit["vco"]["vi_v"]
    return vi.index(min(vi, key=lambda v: abs(v - fit["taps"]["vmid_v"])))


def pick_band(fit, target_hz):
    return nearest_band(band_table(fit), target_hz)


def vco_sources(f, isf, devices_frequency, table, bias_part, temp_c, carrier_hz):
    """Free-running phase noise of the VCO core by source, in 1/Hz."""
    grid = 2 * np.pi * np.arange(BIAS_PHASES) / BIAS_PHASES
    log_f = np.log(devices_frequency)

    def split(power):
        white = float(np.exp(np.interp(math.log(carrier_hz), log_f, np.log(power))))
        low = np.maximum(np.exp(np.interp(np.log(f), log_f, np.log(power))) - white, 0)
        return white, low

    def source(role, h):
        white = np.empty(BIAS_PHASES)
        low = np.empty((BIAS_PHASES, len(f)))
        for j in range(BIAS_PHASES):
            white[j], low[j] = split(table[role][j])
        return cyclo_phase_noise(f, h, white, low)

    h_tank = fourier_eval(isf["tank"], grid)
    h_tail = fourier_eval(isf["tail"], grid)
    h_diff = h_tank - fourier_eval(isf["tank"], grid + np.pi)

    coil_white = 4 * BOLTZMANN * (temp_c + 273.15) / tank_resistance(carrier_hz, *coil_values())

    bias_white, bias_low = split(bias_part)
    return {
        "vco_tank_coil": cyclo_phase_noise(f, h_diff, np.full(BIAS_PHASES, coil_white), np.zeros((BIAS_PHASES, len(f)))),
        "vco_nmos_pair": 2 * source("mn", h_tank),
        "vco_pmos_pair": 2 * source("mp", h_tank - h_tail),
        "vco_tail": source("mt", h_tail),
        "vco_tail_bias": cyclo_phase_noise(f, h_tail, np.full(BIAS_PHASES, bias_white), np.tile(bias_low, (BIAS_PHASES, 1))),
    }


# ISF SCALING

def band_table(fit):
    """Frequency of every band at vmid, from the fitted table."""
    try:
        middle = middle_index(fit)
        table = np.array([row[middle] for row in fit["vco"]["f_vi_hz"]], dtype=float)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise NoiseError(f"the fit has no usable band table ({type(error).__name__}: {error})") from None
    if table.ndim != 1 or len(table) < 2 or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise NoiseError("the fitted band table holds a frequency that is not positive and finite")
    return table


def nearest_band(table_hz, carrier_hz):
    return int(np.argmin(np.abs(np.asarray(table_hz, dtype=float) - carrier_hz)))


def tank_charge(frequency_hz, swing_v, inductance_h):
    """Peak charge on the tank, C·V with C = 1/(ω²L) of the tank coil."""
    return swing_v / ((2 * np.pi * frequency_hz) ** 2 * inductance_h)


def tank_resistance(frequency_hz, inductance_h, quality, quoted_hz):
    """Parallel resistance of the coil, whose series loss gives its Q at the quoted frequency."""
    series = 2 * np.pi * quoted_hz * inductance_h / quality
    return ((2 * np.pi * frequency_hz * inductance_h) ** 2 + series ** 2) / series


def tank_swing(swing_v, source_hz, target_hz):
    """Swing of another band, with the tail current fixed and the coil setting the tank's loss."""
    coil = coil_values()
    return swing_v * tank_resistance(target_hz, *coil) / tank_resistance(source_hz, *coil)


def isf_scaling(table_hz, source_band, target_band, source_hz, source_swing_v, inductance_h):
    """Factor on a sensitivity in rad/C from one band to another, with the other band's frequency and swing.

    The measured band's frequency is carried to the target by the ratio of their rows in the
    fitted table, so an offset of the whole table against this run drops out.
    """
    table = np.asarray(table_hz, dtype=float)
    values = np.array([source_hz, source_swing_v, inductance_h], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NoiseError(f"frequency {source_hz}, swing {source_swing_v} and inductance {inductance_h} must be positive")
    if table.ndim != 1 or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise NoiseError("the band table holds a frequency that is not positive and finite")
    for band in (source_band, target_band):
        if not (isinstance(band, (int, np.integer)) and 0 <= band < len(table)):
            raise NoiseError(f"band {band} is not in the table of {len(table)} bands")
    target_hz = source_hz * table[target_band] / table[source_band]
    target_swing = tank_swing(source_swing_v, source_hz, target_hz)
    ratio = tank_charge(source_hz, source_swing_v, inductance_h) / tank_charge(target_hz, target_swing, inductance_h)
    return dict(ratio=float(ratio), frequency_hz=float(target_hz), swing_v=float(target_swing))


# VCO PART

def measure_vco(runner, fit, netlist_text, carrier_hz, filter_off, vdd, parallel=1):
    """Sensitivities, bias points and device noise of the VCO in the band picked for a carrier."""
    table = band_table(fit)
    isf, band = run_isf(runner, pick_band(fit, carrier_hz), netlist_text, carrier_hz, table, filter_off, parallel)

    def devices(variant):
        frequency, roles, bias_part = run_devices(runner, netlist_text, isf[variant]["bias"], variant, vdd)
        return dict(isf[variant], frequency=frequency, table=roles, bias_part=bias_part)

    with ThreadPoolExecutor(max_workers=max(1, parallel)) as executor:
        variants = dict(zip(isf, executor.map(devices, list(isf))))
    return dict(band=band, carrier_hz=carrier_hz, variants=variants, edge_ratio=run_edges(runner))


VARIANT_KEYS = ("tank", "tail", "tank_linearity", "tail_linearity", "period", "swing", "bias", "frequency",
                "table", "bias_part")


def vco_to_json(vco, corner):
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        return np.asarray(value, dtype=float).tolist()

    return dict(corner=corner, band=vco["band"], carrier_hz=vco["carrier_hz"], edge_ratio=vco["edge_ratio"],
                variants={variant: {key: plain(values[key]) for key in VARIANT_KEYS}
                          for variant, values in vco["variants"].items()})


def vco_from_json(path, corner):
    """A VCO part written by vco_to_json, checked for its corner, its keys and finite values."""
    try:
        tree = json.loads(Path(path).read_text())
        band = tree["band"]
        if not isinstance(band, int):
            raise TypeError(f"band {band!r}")
        vco = dict(band=band, carrier_hz=float(tree["carrier_hz"]), edge_ratio=float(tree["edge_ratio"]), variants={})
        for variant, values in tree["variants"].items():
            item = {key: values[key] for key in VARIANT_KEYS}
            for key in ("tank", "tail", "frequency", "bias_part"):
                item[key] = np.array(item[key], dtype=float)
            for key in ("bias", "table"):
                item[key] = {name: np.array(array, dtype=float) for name, array in item[key].items()}
            for key in ("tank_linearity", "tail_linearity", "period", "swing"):
                item[key] = float(item[key])
            vco["variants"][variant] = item
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise NoiseError(f"{path}: not a VCO part ({type(error).__name__}: {error})") from None
    if tree.get("corner") != corner:
        raise NoiseError(f"{path}: VCO part of corner {tree.get('corner')}, not {corner}")
    if "on" not in vco["variants"]:
        raise NoiseError(f"{path}: no VCO with its tail filter")
    for variant, item in vco["variants"].items():
        arrays = [item["tank"], item["tail"], item["frequency"], item["bias_part"], *item["bias"].values(),
                  *item["table"].values()]
        scalars = [item[key] for key in ("tank_linearity", "tail_linearity", "period", "swing")]
        if not all(np.all(np.isfinite(array)) for array in arrays) or not np.all(np.isfinite(scalars)):
            raise NoiseError(f"{path}: a value of the {variant} VCO is not finite")
        if item["period"] <= 0 or item["swing"] <= 0 or set(item["table"]) != {"mn", "mp", "mt"}:
            raise NoiseError(f"{path}: the {variant} VCO has no period, swing or device table")
    return vco


def scale_vco(measured, fit, carrier_hz):
    """The VCO part in the band nearest a carrier in the fitted table, scaled from the band measured.

    Bias points and device noise are those of the measured cycle. The sensitivities of both
    nodes take the ratio of the peak tank charge, and the period that of the fitted table.
    """
    table = band_table(fit)
    source = measured["band"]
    if not (isinstance(source, (int, np.integer)) and 0 <= source < len(table)):
        raise NoiseError(f"measured band {source} is not in the table of {len(table)} bands")
    target = nearest_band(table, carrier_hz)
    inductance = coil_values()[0]
    variants, scalings = {}, {}
    for variant, item in measured["variants"].items():
        scaling = isf_scaling(table, source, target, 1 / item["period"], item["swing"], inductance)
        variants[variant] = dict(item, tank=item["tank"] * scaling["ratio"], tail=item["tail"] * scaling["ratio"],
                                 period=1 / scaling["frequency_hz"], swing=scaling["swing_v"])
        scalings[variant] = scaling["ratio"]
    return dict(measured, band=target, variants=variants, measured_band=source, isf_ratio=scalings)


# BUDGET

def budget(run_dir, fit, env=None, ip_code=None, n=N_NOMINAL, filter_off=True, parallel=1):
    """Jitter and phase noise at one N, with up to `parallel` ngspice runs at a time.

    With NOISE_VCO in env naming the vco.json of a budget run at another N of the same corner,
    the VCO part is scaled from it, and only the loop sources are simulated here. That is a
    check of the scaling and not the budget, since the sensitivity's mean over the cycle, which
    upconverts flicker noise, does not scale with the band (doc/noise-isf-scaling.rst).
    """
    env = dict(os.environ if env is None else env)
    start_cpu = time.process_time()
    corner = env.get("SIGNOFF_CORNER") or fit.get("corner", "tt")
    header, netlist, temp_c, vdd = corner_setup(run_dir, env, corner)
    runner = Runner(run_dir, header, netlist)
    netlist_text = Path(netlist).read_text()

    fref = fit["loop"]["fref_hz"]
    carrier = n * fref
    code = fit["loop"]["ip_code_nominal"] if ip_code is None else ip_code

    # VCO
    if env.get("NOISE_VCO"):
        measured = vco_from_json(env["NOISE_VCO"], corner)
        if filter_off and "off" not in measured["variants"]:
            raise NoiseError(f"{env['NOISE_VCO']} holds no VCO without its tail filter")
        vco_part = scale_vco(measured, fit, carrier)
    else:
        measured = measure_vco(runner, fit, netlist_text, carrier, filter_off, vdd, parallel)
        (Path(run_dir) / "vco.json").write_text(json.dumps(vco_to_json(measured, corner)) + "\n")
        vco_part = dict(measured, measured_band=measured["band"], isf_ratio={variant: 1.0 for variant in measured["variants"]})
    isf = {variant: item for variant, item in vco_part["variants"].items() if variant == "on" or filter_off}
    band = vco_part["band"]

    params = loop.from_fit(fit, band, code, n)
    f = offsets()
    error = np.abs(loop.error_transfer(params, f)) ** 2
    closed = np.abs(loop.closed_loop(params, f)) ** 2
    free = {variant: vco_sources(f, item, item["frequency"], item["table"], item["bias_part"], temp_c, carrier)
            for variant, item in isf.items()}

    # LOOP FILTER, PUMPS, BIAS AND VARACTOR GATES
    vcm = float(np.mean((isf["on"]["bias"]["outp"] + isf["on"]["bias"]["outn"]) / 2))
    duty = fit["pfd"]["reset_delay_s"] * fref
    loop_frequency, off, on = run_loop_sources(runner, fit, band, code, vcm)
    frequency_noise = group_loop(loop_frequency, off, on, duty, gate_resistors(netlist_text))
    loop_free = {name: np.exp(np.interp(np.log(f), np.log(loop_frequency), np.log(np.maximum(power, 1e-300)))) / f ** 2 / 2
                 for name, power in frequency_noise.items()}

    # PFD, DIVIDER AND BUFFER EDGES
    ratio = vco_part["edge_ratio"]
    path_delay = 2 * fit["pfd"]["delay_s"] + fit["mmd"]["delay_s"]
    edge_variance = ratio * path_delay / 2
    reference_phase = (2 * np.pi * fref) ** 2 * 2 * edge_variance / fref
    buffer_variance = ratio * fit["lo_buffer"]["delay_s"] / 2
    buffer_phase = (2 * np.pi * carrier) ** 2 * 2 * buffer_variance / carrier

    # SHAPING
    sources = {name: ssb * error for name, ssb in free["on"].items()}
    sources.update({name: ssb * error for name, ssb in loop_free.items()})
    sources["pfd_mmd"] = n ** 2 * closed * reference_phase / 2
    sources["lo_buffer"] = np.full(len(f), buffer_phase / 2)
    total = sum(sources.values())

    bank = loop_free["varactor_gates"] + loop_free["bank"]
    core = {variant: sum(ssb.values()) for variant, ssb in free.items()}
    vco = {variant: ssb + bank for variant, ssb in core.items()}
    at_1mhz = {f"{name}_{variant}": dbc(at_offset(f, ssb[variant], 1e6)) for name, ssb in (("vco", vco), ("core", core))
               for variant in free}

    fc, margin = loop.crossover(params)
    result = dict(
        corner=corner,
        band=band,
        measured_band=vco_part["measured_band"],
        measured_n=round(measured["carrier_hz"] / fref),
        isf_ratio=vco_part["isf_ratio"]["on"],
        ip_code=code,
        carrier_hz=carrier,
        fc_hz=fc,
        pm_deg=margin,
        jitter_ps=rms_jitter_s(f, total, carrier) * 1e12,
        jitter_by_source_ps={name: rms_jitter_s(f, ssb, carrier) * 1e12 for name, ssb in sources.items()},
        vco_pn_1mhz_dbc=at_1mhz["vco_on"],
        vco_pn_1mhz_nofilter_dbc=at_1mhz.get("vco_off"),
        filter_gain_db=at_1mhz["vco_off"] - at_1mhz["vco_on"] if filter_off else None,
        filter_gain_core_db=at_1mhz["core_off"] - at_1mhz["core_on"] if filter_off else None,
        pn_1mhz_dbc=dbc(at_offset(f, total, 1e6)),
        isf_tank_linearity=isf["on"]["tank_linearity"],
        isf_tail_linearity=isf["on"]["tail_linearity"],
        vco_swing_v=isf["on"]["swing"],
        vco_frequency_hz=1 / isf["on"]["period"],
        offsets_hz=f.tolist(),
        spectra={name: ssb.tolist() for name, ssb in sources.items()},
        vco_free={variant: ssb.tolist() for variant, ssb in vco.items()},
        isf={variant: {"tank_rad_per_c": isf[variant]["tank"].tolist(), "tail_rad_per_c": isf[variant]["tail"].tolist()}
             for variant in isf},
        cpu_by_run_s=dict(runner.cpu_by_run_s),
        cpu_s=runner.cpu_s + time.process_time() - start_cpu,
    )
    return result


def worst(results):
    """The result with the most jitter."""
    if not results:
        raise NoiseError("no results")
    return max(results, key=lambda result: result["jitter_ps"])


def report(result):
    """The budget's printed lines: notes first, then name = number figures."""
    lines = [
        "note: phase noise and jitter are estimates from simulated device noise and the VCO's impulse sensitivity",
        f"note: band {result['band']} at {result['vco_frequency_hz'] / 1e9:.4f} GHz, Ip code {result['ip_code']}, "
        f"fc {result['fc_hz'] / 1e6:.2f} MHz, reference taken as ideal",
        f"jitter_ps = {result['jitter_ps']:.4f}",
        f"vco_pn_1mhz_dbc = {result['vco_pn_1mhz_dbc']:.2f}",
        f"pn_1mhz_dbc = {result['pn_1mhz_dbc']:.2f}",
    ]
    if result["filter_gain_db"] is not None:
        lines += [
            f"filter_gain_db = {result['filter_gain_db']:.3f}",
            f"vco_pn_1mhz_nofilter_dbc = {result['vco_pn_1mhz_nofilter_dbc']:.2f}",
            f"filter_gain_core_db = {result['filter_gain_core_db']:.3f}",
        ]
    lines += [f"jitter_{name}_ps = {value:.4f}" for name, value in sorted(result["jitter_by_source_ps"].items())]
    lines += [
        f"isf_tank_linearity = {result['isf_tank_linearity']:.4f}",
        f"isf_tail_linearity = {result['isf_tail_linearity']:.4f}",
        f"noise_cpu_s = {result['cpu_s']:.1f}",
    ]
    return "\n".join(lines)


def output_noise(path):
    """RMS output noise of an ngspice noise run from 10 kHz to 40 MHz."""
    vectors = read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum vector")
    f, density = vectors["frequency"], vectors["onoise_spectrum"] ** 2
    if f[0] > OFFSET_LOW_HZ or f[-1] < OFFSET_HIGH_HZ:
        raise NoiseError(f"{path}: the run does not span 10 kHz to 40 MHz")
    inside = np.linspace(math.log(OFFSET_LOW_HZ), math.log(OFFSET_HIGH_HZ), 400)
    grid = np.exp(inside)
    return math.sqrt(integrate(grid, np.exp(np.interp(inside, np.log(f), np.log(np.maximum(density, 1e-300))))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wicktail.noise")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--fit", type=Path)
    parser.add_argument("--run", type=Path)
    parser.add_argument("--ip-code", type=int)
    parser.add_argument("--n", type=int, default=N_NOMINAL)
    parser.add_argument("--without-filter-off", action="store_true", help="skip the VCO without its tail filter")
    parser.add_argument("--vco", type=Path, help="scale the VCO from the vco.json of a budget run at another N")
    parser.add_argument("--spectrum", type=Path, help="print the output noise of one noise run (ASCII raw)")
    args = parser.parse_args(argv)

    if args.spectrum:
        try:
            value = output_noise(args.spectrum)
        except NoiseError as error:
            print(f"noise: {error}", file=sys.stderr)
            return 1
        print(f"output_noise_rms = {value:.6e}")
        return 0
    if not (args.corner and args.fit and args.run):
        parser.error("--corner, --fit and --run are needed for a budget")

    try:
        fit = json.loads(args.fit.read_text())
    except (OSError, ValueError) as error:
        print(f"noise: cannot read {args.fit}: {error}", file=sys.stderr)
        return 1
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_CORNER"] = args.corner
    if args.vco:
        env["NOISE_VCO"] = str(args.vco.resolve())
    try:
        result = budget(args.run, fit, env, args.ip_code, args.n, not args.without_filter_off, parallel=2)
    except (NoiseError, loop.LoopError, KeyError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    (args.run / "noise.json").write_text(json.dumps(result, indent=1))
    if fit.get("corner") != args.corner:
        print(f"note: loop gains and band table from the fit of corner {fit.get('corner')}, not {args.corner}")
    if result["measured_band"] != result["band"] or args.vco:
        print(f"note: VCO measured in band {result['measured_band']} at N = {result['measured_n']} and scaled "
              f"to band {result['band']} by {result['isf_ratio']:.4f}")
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
