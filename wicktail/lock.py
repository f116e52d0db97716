"""Phase error, settling and power of a closed-loop run.

Reads the table that a lock or settling deck writes with wrdata, with
wr_singlescale and wr_vecnames set and the columns time ref div vp vi vdd idd, and prints figures as
`name = value` lines for sign-off. A deck whose PFD sees the divider's own edges until the reference
train is switched in adds a last column, select, and only reference edges with select high count.
"""
import argparse
import os
import sys

import numpy as np

COLUMNS = ("time", "ref", "div", "vp", "vi", "vdd", "idd")
SELECTED = COLUMNS + ("select",)
SETTLE_WINDOW_S = 30e-12
HOLD_CYCLES = 40


class RecordError(Exception):
    pass


def read_record(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}")

    if header not in (list(COLUMNS), list(SELECTED)):
        raise RecordError(f"{path}: columns {header}, expected {list(COLUMNS)}, with select or without")
    if rows.shape[1] != len(header) or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: wrong column count, too few rows or a value that is not a number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(header)}


def selected_edges(record, edges, threshold):
    """The reference edges at which select is high, or all of them in a record without select.
    Once switched in, the train must stay selected to the end."""
    if "select" not in record:
        return edges
    high = np.interp(edges, record["time"], record["select"]) > threshold
    if not high.any():
        raise RecordError("select never rises at a reference edge")
    first = int(np.argmax(high))
    if not high[first:].all():
        raise RecordError("select falls again after the reference train is switched in")
    return edges[first:]


def rising_edges(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges):
    """Divider edge minus the reference edge, for each reference edge; positive when div lags."""
    if len(ref_edges) < 2 or len(div_edges) < 1:
        raise RecordError("fewer than two reference edges or no divider edge")
    period = np.median(np.diff(ref_edges))
    nearest = np.searchsorted(div_edges, ref_edges)
    errors = []
    for k, t_ref in enumerate(ref_edges):
        candidates = [div_edges[j] for j in (nearest[k] - 1, nearest[k]) if 0 <= j < len(div_edges)]
        t_div = min(candidates, key=lambda t: abs(t - t_ref))
        errors.append(t_div - t_ref if abs(t_div - t_ref) < period / 2 else np.nan)
    return np.array(errors)


def settle_time(ref_edges, errors, window=SETTLE_WINDOW_S):
    """Time from the first reference edge after which every error stays inside the window.

    Returns (seconds, settled). A record whose last cycle is still outside
    has no settling time: it gives the record length and settled = False.
    """
    outside = ~(np.abs(errors) < window)
    if not outside.any():
        return 0.0, True
    last = np.nonzero(outside)[0][-1]
    if last == len(errors) - 1:
        return ref_edges[-1] - ref_edges[0], False
    return ref_edges[last + 1] - ref_edges[0], True


def measure(record, hold_cycles=HOLD_CYCLES):
    vdd = float(np.median(record["vdd"]))
    ref_edges = selected_edges(record, rising_edges(record["time"], record["ref"], vdd / 2), vdd / 2)
    div_edges = rising_edges(record["time"], record["div"], vdd / 2)
    errors = phase_errors(ref_edges, div_edges)
    if len(errors) < hold_cycles + 1:
        raise RecordError(f"{len(errors)} reference cycles, fewer than the {hold_cycles} of the hold window")

    settle, settled = settle_time(ref_edges, errors)
    hold = np.abs(errors[-hold_cycles:])
    hold_error = float(np.nanmax(hold)) if not np.isnan(hold).any() else float("inf")

    # power over the hold window
    start = ref_edges[-hold_cycles - 1]
    window = record["time"] >= start
    power = -np.trapezoid(record["vdd"][window] * record["idd"][window], record["time"][window])
    power /= record["time"][window][-1] - record["time"][window][0]

    return {
        "initial_error_ps": errors[0] * 1e12,
        "settle_ns": settle * 1e9,
        "settled": int(settled),
        "hold_error_ps": hold_error * 1e12,
        "power_mw": power * 1e3,
        "cycles": len(errors),
    }, errors, ref_edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/lock.dat)")
    parser.add_argument("--no-power", action="store_true", help="the run has no supply current to report")
    parser.add_argument("--errors", help="also write the per-cycle phase error to this file")
    args = parser.parse_args(argv)

    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "lock.dat")
    try:
        figures, errors, ref_edges = measure(read_record(path))
    except RecordError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    if args.errors:
        np.savetxt(args.errors, np.column_stack([ref_edges, errors]), header="t_ref error_s")
    # An unsettled record has no settling time, so none is printed and the row cannot pass
    # on the length of a short record.
    if not figures["settled"]:
        print("lock: the phase error is still outside the window in the last cycle", file=sys.stderr)
    for name in ("initial_error_ps", "settle_ns", "settled", "hold_error_ps", "power_mw", "cycles"):
        if name == "power_mw" and args.no_power:
            continue
        if name == "settle_ns" and not figures["settled"]:
            continue
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
