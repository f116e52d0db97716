import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from wicktail import blocks, fit
from wicktail.blocks import BenchError, ROOT
from wicktail.fit import FitError

FREF_HZ = 80e6
RESAMPLE_POINTS = 2000


class SpurError(Exception):
    pass


# HARMONIC AND SPUR
def first_harmonic(time, values, frequency, start, stop):
    """Complex peak amplitude of the component of values at frequency between start and stop.

    The window must hold a whole number of periods. A straight line through the two ends of the
    window is taken off first, so that a slow drift does not leak into the harmonic.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpurError("time and values must be one-dimensional and of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not increase")
    if frequency <= 0 or not stop > start:
        raise SpurError("the window or the frequency is empty")
    periods = (stop - start) * frequency
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise SpurError(f"the window holds {periods:.6g} periods, not a whole number of at least one")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise SpurError(f"the record from {time[0]:.6g} to {time[-1]:.6g} s does not cover the window")

    # uniform grid, so that the sum is a DFT bin
    count = int(round(periods)) * RESAMPLE_POINTS
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    first, last = np.interp([start, stop], time, values)
    samples = samples - (first + (last - first) * (grid - start) / (stop - start))
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def deviation_hz(vp1, vi1, kvp_hz_per_v, kvi_hz_per_v):
    """Peak frequency deviation from the first harmonics of vp and vi, which add as phasors."""
    return abs(kvp_hz_per_v * vp1 + kvi_hz_per_v * vi1)


def sideband_dbc(deviation, fref=FREF_HZ):
    """Level of each sideband of narrow-band FM, beta/2 with beta = deviation/fref."""
    if not (np.isfinite(deviation) and deviation > 0):
        raise SpurError(f"deviation {deviation} is not a positive number")
    return 20 * math.log10(deviation / (2 * fref))


# OSCILLATOR GAIN AT THE LOCK POINT
# Five plateaus in one band: the lock point, vi either side of it, then vp either side of vref.
BAND = 8
VI_LOCK_V = 0.63
STEP_V = 0.05
PLATEAUS = (("lock", 0, 0), ("vi_high", 1, 0), ("vi_low", -1, 0), ("vp_low", 0, -1), ("vp_high", 0, 1))
# A first plateau of 20 ns moved Kvi by 1.8% against 30 ns at ss_hot, where the tank starts last.
FIRST_S = 30e-9
PLATEAU_S = 8e-9
# The deck's delay section is not read here, and at its default of 40 ns it took nearly half of
# the run's CPU time, so it is cut to one nanosecond.
SECTION_S = 1e-9


def plateau_ends():
    ends, time = [], 0.0
    for index in range(len(PLATEAUS)):
        time += FIRST_S if index == 0 else PLATEAU_S
        ends.append(time)
    return ends


def gain_fills(band=BAND, vi_lock=VI_LOCK_V, step=STEP_V):
    """The fields of benches/model/vco.sp for the plateaus, vp given about the deck's vref_v."""
    ends = plateau_ends()
    vi = [f"{vi_lock + step * di:.6g}" for _, di, _ in PLATEAUS]
    vp = ["{vref_v%+.6g}" % (step * dp) for _, _, dp in PLATEAUS]
    fills = {"VI": fit.pwl(vi, ends, 0.5e-9), "VP": fit.pwl(vp, ends, 0.5e-9)}
    for bit in range(4):
        fills[f"BIT{bit}"] = f"0 {'0' if (band >> bit) & 1 else '{vdd}'}"
    return fills


def oscillator_gains(table, vref, vi_lock=VI_LOCK_V, step=STEP_V):
    """Frequency at the lock point and Kvp, Kvi (Hz/V) from the slopes across it."""
    time, vd = table["time"], table["vd"]
    frequencies = {}
    for (name, di, dp), end in zip(PLATEAUS, plateau_ends()):
        vi = fit.window_mean(time, table["v(vi)"], end - fit.WINDOW_S, end)
        vp = fit.window_mean(time, table["v(vp)"], end - fit.WINDOW_S, end)
        if abs(vi - (vi_lock + step * di)) > fit.SETTLE_TOLERANCE_V or \
                abs(vp - (vref + step * dp)) > fit.SETTLE_TOLERANCE_V:
            raise SpurError(f"plateau {name} has vi {vi:.4f} V and vp {vp:.4f} V")
        frequencies[name] = fit.settled_frequency(time, vd, end)
    return {
        "f_hz": frequencies["lock"],
        "kvp_hz_per_v": (frequencies["vp_high"] - frequencies["vp_low"]) / (2 * step),
        "kvi_hz_per_v": (frequencies["vi_high"] - frequencies["vi_low"]) / (2 * step),
    }


# PUMPS AT THE STATIC OFFSET
OFFSET_DECK = ROOT / "benches" / "offset.sp"
SPUR_SETTLE = 3
SPUR_CYCLES = 2


def ripple(run, fref=FREF_HZ):
    """First harmonics of vp and vi over the window that the offset deck names."""
    table = run.table("spur.dat")
    start = run.figure("spur_from_ns") * 1e-9
    stop = run.figure("spur_to_ns") * 1e-9
    return (first_harmonic(table["time"], table["v(vp)"], fref, start, stop),
            first_harmonic(table["time"], table["v(vi)"], fref, start, stop))


# MAIN
def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wicktail.spur")
    parser.add_argument("--corner", choices=sorted(blocks.CORNERS), help="corner when run by hand")
    parser.add_argument("--run", type=Path, help="run folder when run by hand")
    args = parser.parse_args(argv)

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.run or ROOT / "build" / "spur" / (args.corner or "tt"))
    run_dir = run_dir.resolve()
    started = time.time()
    pool = None
    try:
        setup = blocks.setup_from_environment(args.corner, run_dir)
        setup.run_dir = run_dir
        run_dir.mkdir(parents=True, exist_ok=True)
        pool = blocks.Pool()
        # The offset deck lies outside benches/model, so it is named by its whole path. Its bound
        # on the skew (enough) is set out of reach, so the search always runs to a short step.
        vco_job = pool.submit(setup, "vco.sp", "vco_gain", fills=gain_fills(), tstop=plateau_ends()[-1],
                              tsection=SECTION_S)
        pump_job = pool.submit(setup, OFFSET_DECK, "pumps", spur_settle=SPUR_SETTLE, spur_cycles=SPUR_CYCLES,
                               enough="1")
        vco_run, pump_run = vco_job.result(), pump_job.result()
        gains = oscillator_gains(vco_run.table("vco.dat"), vco_run.figure("tap_vref"))
        vp1, vi1 = ripple(pump_run)
        deviation = deviation_hz(vp1, vi1, gains["kvp_hz_per_v"], gains["kvi_hz_per_v"])
        level = sideband_dbc(deviation)
        skew = pump_run.figure("phase_error_signed_ps")
    except (BenchError, FitError, SpurError, OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    finally:
        if pool is not None:
            pool.close()

    print(f"note: band {BAND}, vi {VI_LOCK_V} V, vp on vref, Ip code 25, Ii code 5, "
          f"{SPUR_CYCLES} reference periods after the settling cycles")
    print_figure("spur_dbc", level, 2)
    print_figure("deviation_khz", deviation / 1e3, 3)
    print_figure("vp1_mv", abs(vp1) * 1e3, 5)
    print_figure("vi1_mv", abs(vi1) * 1e3, 6)
    print_figure("vp1_phase_deg", math.degrees(np.angle(vp1)), 1)
    print_figure("vi1_phase_deg", math.degrees(np.angle(vi1)), 1)
    print_figure("kvp_mhz_per_v", gains["kvp_hz_per_v"] / 1e6, 2)
    print_figure("kvi_mhz_per_v", gains["kvi_hz_per_v"] / 1e6, 2)
    print_figure("f_lock_ghz", gains["f_hz"] / 1e9, 5)
    print_figure("static_skew_ps", skew, 3)
    print_figure("cpu_vco_s", vco_run.cpu_s, 1)
    print_figure("cpu_pumps_s", pump_run.cpu_s, 1)
    print_figure("wall_s", time.time() - started, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
