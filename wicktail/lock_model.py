"""The model loop against the whole-transistor lock run, from the same first error and drift."""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from wicktail import blocks, lock, loop_bench, model_bench
from wicktail.loop_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lock.sp"
TIES = {"high": ("sg13g2_tiehi", 1), "low": ("sg13g2_tielo", 0)}
CODES = {"band": "b", "p": "p", "ip_code": "cp", "ii_code": "ci"}

# The transistor run settles in 16 cycles. Forty cycles hold that settling two and a half times
# over, and after it both runs hold only their static error, 3% of the first error or less.
COMPARE_CYCLES = 40


# OPERATING POINT OF THE DECK
def deck_point(path=DECK, ports=None):
    """Band, N, pump codes and the starting vi of the lock deck, read from its pll instance."""
    text = Path(path).read_text()
    ports = loop_bench.pll_ports() if ports is None else ports
    match = re.search(r"^xpll\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise BenchError(f"{path}: no xpll instance")
    nets = match.group(1).replace("\n+", " ").split()
    if nets[-1] != "pll" or len(nets) - 1 != len(ports):
        raise BenchError(f"{path}: xpll has {len(nets) - 1} nets for the {len(ports)} ports of pll")
    connected = dict(zip(ports, nets[:-1]))

    for net, (cell, _) in TIES.items():
        if not re.search(rf"^x\w+\s+{net}\s+\S+\s+\S+\s+{cell}\s*$", text, re.M):
            raise BenchError(f"{path}: net {net} is not driven by {cell}")

    point = {}
    for key, prefix in CODES.items():
        width = [port for port in ports if re.fullmatch(rf"{prefix}\d+", port)]
        if not width:
            raise BenchError(f"pll has no port {prefix}0")
        value = 0
        for index in range(len(width)):
            net = connected.get(f"{prefix}{index}")
            if net not in TIES:
                raise BenchError(f"{path}: {prefix}{index} is on {net}, not tied high or low")
            value |= TIES[net][1] << index
        point[key] = value
    point["n"] = point["p"] + 16

    # The deck's vi parameter only counts if the initial condition of the integral node uses it.
    vi = re.search(r"^\.param\s+vi_lock\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not vi or not re.search(r"^\.ic\s.*v\(xpll\.vi\)=\{vi_lock\}", text, re.M):
        raise BenchError(f"{path}: no vi_lock parameter that sets v(xpll.vi)")
    point["vi_lock_v"] = float(vi.group(1))
    return point


def lock_point(fit, deck):
    """The loop bench's operating point of the fit, held to the deck's band, N and codes."""
    point = loop_bench.operating_point(fit, trim_code=deck["ip_code"])
    for key in ("band", "n"):
        if point[key] != deck[key]:
            raise BenchError(f"the fit's {key} is {point[key]}, the lock deck's {deck[key]}")
    point["ii_code"] = deck["ii_code"]
    point["vi_lock_v"] = deck["vi_lock_v"]
    return point


# STATE AT THE TRAIN
def train_state(record, fref):
    """The phase errors after select rises, the reference edges they belong to, and the drift of
    the last two divided edges before the train."""
    _, errors, ref_edges = lock.measure(record)
    return errors, ref_edges, loop_bench.preset_drift(record, ref_edges[0], fref)


def copy_lag(record, train_start, period):
    """Time from the last divided edge before the train to the multiplexer's copy of it at the
    PFD, positive when the copy comes later."""
    vdd = float(np.median(record["vdd"]))
    ref_edges = lock.rising_edges(record["time"], record["ref"], vdd / 2)
    div_edges = lock.rising_edges(record["time"], record["div"], vdd / 2)
    before = div_edges[div_edges < train_start - period / 2]
    if not len(before):
        raise BenchError("no divided edge before the train")
    copies = ref_edges[np.abs(ref_edges - before[-1]) < period / 4]
    if len(copies) != 1:
        raise BenchError(f"{len(copies)} reference edges copy the divided edge at {before[-1] * 1e9:.3f} ns, one expected")
    if "select" in record and np.interp(copies[0], record["time"], record["select"]) > vdd / 2:
        raise BenchError("the reference train is already selected at the last copied edge")
    return float(copies[0] - before[-1])


def copy_drift(fit, point, lag):
    """Drift of the divided edges that a pump pulse of width lag every cycle adds before the train,
    through the fitted proportional path, less the one step of vi that the last pulse still makes.

    The proportional pulse lowers vp and relaxes back with R Cp, so in the steady train of copies
    every cycle loses Kvp Q R of oscillator cycles. Once the train is in, the copies stop and only
    the integral path keeps what they did."""
    (vi_points, vi_offsets), (vp_points, vp_offsets) = loop_bench.band_offset_tables(fit, point["row"], point["n"])

    def slope(points, values, x, half=5e-3):
        return float(loop_bench.interpolate(points, values, x + half) - loop_bench.interpolate(points, values, x - half)) / (2 * half)

    kvp = slope(vp_points, vp_offsets, fit["taps"]["vref_v"])
    kvi = slope(vi_points, vi_offsets, point["vi_preset_v"])
    if kvp <= 0 or kvi <= 0:
        raise BenchError(f"fit: band {point['band']} does not rise with vp and vi")
    prop, integral = fit["pump_prop"], fit["pump_int"]
    unit = "unit_dn_a" if lag > 0 else "unit_up_a"
    period = 1 / point["fref_hz"]
    f0 = point["n"] * point["fref_hz"]
    lost = kvp * point["ip_code"] * prop[unit] * charged_width(prop, lag) * prop["r_ohm"]
    held = period * kvi * point["ii_code"] * integral[unit] * charged_width(integral, lag) / integral["ci_f"]
    return (lost - held) / f0


def charged_width(pump, lag):
    """Pulse width that gives the fitted charge of a lead of lag at the pump's DC current."""
    try:
        gain, knee = pump["charge_gain"], pump["charge_knee_s"]
    except KeyError as error:
        raise BenchError(f"fit: the pump has no {error}")
    return lag + (gain - 1) * math.copysign(min(abs(lag), knee), lag)


# COMPARISON
def model_agreement(model, transistors, cycles=COMPARE_CYCLES):
    """Largest difference of the two responses over the window, each divided by its own first
    error, in percent. Both must start on the same side and the transistor run must settle
    inside the window."""
    transistors = np.asarray(transistors, float)
    model = np.asarray(model, float)
    if len(transistors) < cycles or len(model) < cycles:
        raise BenchError(f"a response has fewer than {cycles} cycles ({len(model)}, {len(transistors)})")
    if np.sign(model[0]) != np.sign(transistors[0]):
        raise BenchError(f"first errors {model[0] * 1e12:.0f} ps (model) and {transistors[0] * 1e12:.0f} ps "
                         "lie on opposite sides")
    outside = np.nonzero(~(np.abs(transistors[:cycles]) < lock.SETTLE_WINDOW_S))[0]
    if len(outside) and outside[-1] == cycles - 1:
        raise BenchError(f"the transistor run has not settled within {cycles} cycles")
    return loop_bench.response_difference(model, transistors, cycles)


# FIT
def fit_corner(folder):
    """The corner of a post script: signoff's variables, the cells it simulated, and its header,
    or one written for the corner where signoff names a header that it wrote only into the deck."""
    env = os.environ
    if not env.get("SIGNOFF_DIR") or not env.get("SIGNOFF_CORNER"):
        raise BenchError("SIGNOFF_DIR or SIGNOFF_CORNER unset")
    name = env["SIGNOFF_CORNER"]
    if name not in blocks.CORNERS:
        raise BenchError(f"unknown corner {name}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    header = Path(env.get("SIGNOFF_HEADER") or folder / "header.spice")
    if not header.is_file():
        header = folder / "header.spice"
        header.write_text(blocks.corner_header(name, loop_bench.kit_folder()))
    netlist = Path(env.get("SIGNOFF_NETLIST") or Path(env["SIGNOFF_DIR"]) / "cells.spice")
    if not netlist.is_file():
        raise BenchError(f"no cell netlist {netlist}")

    # The block decks read the corner from these variables, so the fit runs on the same netlist.
    setting = blocks.CORNERS[name]
    env.setdefault("SIGNOFF_VDD", str(setting["vdd"]))
    env.setdefault("SIGNOFF_TEMP", str(setting["temp"]))
    env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"] = str(header.resolve()), str(netlist.resolve())
    return loop_bench.Corner(name, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), folder, header, netlist)


def band_fit(corner, band, fit_path=None):
    return loop_bench.fit_for(corner, fit_path, band=band)


# BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/lock.dat)")
    parser.add_argument("--fit", help="take this fit.json instead of running the block decks")
    parser.add_argument("--cycles", type=int, default=COMPARE_CYCLES, help="reference cycles compared")
    args = parser.parse_args(argv)
    started = loop_bench.cpu_seconds()

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = args.record or run_dir / "lock.dat"
    try:
        deck = deck_point()
        record = lock.read_record(path)
        fref = model_bench.LOOP["fref_hz"]
        errors, ref_edges, drift = train_state(record, fref)
        corner = fit_corner(run_dir / "lock_model")
        fit = band_fit(corner, deck["band"], args.fit)
        fit_cpu = loop_bench.cpu_seconds() - started
        point = lock_point(fit, deck)
        if point["fref_hz"] != fref:
            raise BenchError(f"the fit's reference is {point['fref_hz']:.6g} Hz, not {fref:.6g} Hz")
        (corner.folder / "operating_point.json").write_text(json.dumps(point, indent=1))

        folder = (corner.folder / "model").resolve()
        loop_bench.compile_model(folder, corner.folder.resolve())
        # The model's reference copies the divided edges before the train at the same instant, but the
        # kit multiplexer's copies come late and pump every cycle. The drift they add is taken out.
        lag = copy_lag(record, ref_edges[0], 1 / fref)
        copied = copy_drift(fit, point, lag)
        model, vi, shown = loop_bench.model_offset_response(folder, fit, point, errors[0], drift - copied, args.cycles)
        agreement = model_agreement(model, errors, args.cycles)
    except (BenchError, lock.RecordError, OSError, KeyError, ValueError) as error:
        print(f"lock_model: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "errors.txt", np.column_stack([errors[:args.cycles], model]),
               header=f"transistors_s model_s, model vi {vi:.6f} V, drift {shown * 1e12:.3f} ps a cycle")
    period = 1 / point["fref_hz"]
    settle, settled = lock.settle_time(period * np.arange(len(model)), model)
    figures = {
        "model_agreement_pct": agreement,
        "model_cycles": args.cycles,
        "train_drift_ps": drift * 1e12,
        "copy_lag_ps": lag * 1e12,
        "copy_drift_ps": copied * 1e12,
        "model_drift_ps": shown * 1e12,
        "train_vi_v": float(np.interp(ref_edges[0], record["time"], record["vi"])),
        "model_vi_v": vi,
    }
    if settled:
        figures["model_settle_ns"] = settle * 1e9
    figures["fit_cpu_s"] = fit_cpu
    figures["cpu_s"] = loop_bench.cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
