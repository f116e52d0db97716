import numpy as np

NEAR_V = 0.1
FAR_V = 0.21
WIDE_V = 0.3
WINDOW_S = 2e-9
SETTLE_TOLERANCE_V = 2e-3


class FitError(Exception):
    pass


# EDGES AND FREQUENCY
def crossings(time, signal, level=0.0, rising=True):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise FitError("time and signal differ in length or hold fewer than two points")
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, signal, start, stop):
    """Mean frequency from the rising zero crossings between start and stop."""
    edges = crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise FitError(f"fewer than three rising crossings between {start:.4g} and {stop:.4g} s")
    periods = np.diff(edges)
    if periods.max() > 1.5 * periods.min():
        raise FitError(f"irregular period between {start:.4g} and {stop:.4g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settled_frequency(time, signal, end, window=WINDOW_S):
    """Frequency at the end of a plateau, with a decaying tail extrapolated.

    Three windows before end give f1, f2, f3. A step of a control voltage kicks the varactor
    gates, which recover through their bias resistors, so the frequency creeps after each step.
    Where the steps shrink geometrically the remaining tail is added (Aitken's extrapolation).
    """
    f1, f2, f3 = (frequency(time, signal, end - (3 - k) * window, end - (2 - k) * window)
                  for k in range(3))
    first, second = f2 - f1, f3 - f2
    if first != 0 and 0 < second / first < 0.8:
        ratio = second / first
        return f3 + second * ratio / (1 - ratio)
    return f3


def window_mean(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if not np.any(mask):
        raise FitError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(values[mask]))


def time_mean(time, values, start, stop):
    """Mean of values over time from start to stop, each sample weighted by the time it covers."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2 or time[mask][-1] <= time[mask][0]:
        raise FitError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


# VCO STAIRCASE
# Each point names its (vi, vp) as deck expressions. vi climbs from vlo to vmid with vp on vref,
# vp then visits vmid -0.1, -0.21, -0.3, +0.1, +0.21 and +0.3 with vi on vmid, and vi climbs on
# to vhi. The points at 0.3 V cover the trim offsets of vp at the slow corner.
POINTS = {
    "vi_lo": ("vlo_v", "vref_v"),
    "vi_m21": ("vmid_v-far", "vref_v"),
    "vi_m10": ("vmid_v-near", "vref_v"),
    "mid": ("vmid_v", "vref_v"),
    "vp_m10": ("vmid_v", "vmid_v-near"),
    "vp_m21": ("vmid_v", "vmid_v-far"),
    "vp_m30": ("vmid_v", "vmid_v-wide"),
    "vp_p10": ("vmid_v", "vmid_v+near"),
    "vp_p21": ("vmid_v", "vmid_v+far"),
    "vp_p30": ("vmid_v", "vmid_v+wide"),
    "vi_p10": ("vmid_v+near", "vref_v"),
    "vi_p21": ("vmid_v+far", "vref_v"),
    "vi_hi": ("vhi_v", "vref_v"),
}
ORDER = list(POINTS)
VI_POINTS = ("vi_lo", "vi_m21", "vi_m10", "mid", "vi_p10", "vi_p21", "vi_hi")
VP_POINTS = ("vp_m30", "vp_m21", "vp_m10", "mid", "vp_p10", "vp_p21", "vp_p30")
LARGE_STEP_V = 0.15


def point_voltages(point, taps):
    names = {"vlo_v": taps["vlo_v"], "vmid_v": taps["vmid_v"], "vhi_v": taps["vhi_v"],
             "vref_v": taps["vref_v"], "near": NEAR_V, "far": FAR_V, "wide": WIDE_V}
    return tuple(eval(expression, {"__builtins__": {}}, names) for expression in POINTS[point])


def staircase(bands, tfirst, tband, tstep, tlong):
    """Plateaus (band, point, end time) of every point in several bands in one run.

    Every other band runs its points in reverse, so that a band starts where the last one ended.
    """
    return schedule(full_steps(bands), tfirst, tband, tstep, tlong)


def full_steps(bands):
    steps = []
    for index, band in enumerate(bands):
        order = ORDER if index % 2 == 0 else ORDER[::-1]
        steps += [(band, point) for point in order]
    return steps


def table_steps():
    """Every point in bands 0 and 15 and the two vi ends at vp = vref in every other band.

    The bands with the top bit clear come first and those with it set follow, so that the top
    bit changes once, and it turns on there. Within each half the band code follows a Gray code,
    so that one lower bit changes at a time, the run climbs the half at vlo, turns to vhi and comes
    back, and vi moves by more than a small step only at that turn and inside bands 0 and 15. A
    bank switch turned off leaves its capacitor nodes to settle through 31 kOhm, which lasts tens of
    ns on the top bit and moved the short run's points by up to 1.4 MHz when it changed twice.
    """
    gray = [code ^ (code >> 1) for code in range(8)]
    low = gray                                  # 0 first, for the start-up
    high = [8 + (code ^ 3) for code in gray]    # 15 last, to be measured whole
    steps = [(band, "vi_lo") for band in low]
    steps += [(band, "vi_hi") for band in low[::-1][:-1]]
    steps += [(0, point) for point in ORDER[::-1][:-1]]
    steps += [(band, "vi_lo") for band in high[:-1]]
    steps += [(15, point) for point in ORDER]
    steps += [(band, "vi_hi") for band in high[::-1][1:]]
    return steps


def schedule(steps, tfirst, tband, tstep, tlong):
    """Plateaus (band, point, end time) of (band, point) steps in one run.

    The first plateau takes tfirst for the start-up, a change of one bank bit tband, a change of
    several bits or a large step of the control voltages tlong, and any other step tstep.
    """
    nominal = {"vlo_v": 0.3, "vmid_v": 0.6, "vhi_v": 0.9, "vref_v": 0.6}
    plateaus = []
    time = 0.0
    previous = None
    for band, point in steps:
        if point not in POINTS:
            raise FitError(f"unknown staircase point {point}")
        if previous is None:
            duration = tfirst
        elif band != previous[0]:
            duration = tband if bin(band ^ previous[0]).count("1") == 1 else max(tband, tlong)
        else:
            before = point_voltages(previous[1], nominal)
            after = point_voltages(point, nominal)
            large = abs(after[0] - before[0]) + abs(after[1] - before[1]) > LARGE_STEP_V
            duration = tlong if large else tstep
        time += duration
        plateaus.append((band, point, time))
        previous = (band, point)
    return plateaus


def pwl(levels, ends, edge):
    """PWL text that holds levels[k] until ends[k] and moves to the next level over edge."""
    pairs = [("0", levels[0])]
    for k in range(len(levels) - 1):
        if levels[k + 1] != levels[k]:
            pairs.append((f"{ends[k]:.6e}", levels[k]))
            pairs.append((f"{ends[k] + edge:.6e}", levels[k + 1]))
    return " ".join(f"{time} {value}" for time, value in pairs)


def staircase_fills(plateaus, edge=0.5e-9):
    """The deck fields of benches/model/vco.sp for a staircase."""
    ends = [end for _, _, end in plateaus]
    fills = {
        "VI": pwl(["{" + POINTS[point][0] + "}" for _, point, _ in plateaus], ends, edge),
        "VP": pwl(["{" + POINTS[point][1] + "}" for _, point, _ in plateaus], ends, edge),
    }
    for bit in range(4):
        levels = ["0" if (band >> bit) & 1 else "{vdd}" for band, _, _ in plateaus]
        fills[f"BIT{bit}"] = pwl(levels, ends, 0.1e-9)
    return fills


def plateau_frequencies(table, taps, plateaus, window=WINDOW_S):
    """Settled frequency of every plateau of a staircase record, as {band: {point: Hz}}.

    Each plateau is read over three windows of window, or of a quarter of the plateau where that
    is shorter. The control nodes must sit within SETTLE_TOLERANCE_V of their targets over the
    last window.
    """
    time, vd, vp, vi = table["time"], table["vd"], table["v(vp)"], table["v(vi)"]
    if time[-1] < plateaus[-1][2] - 1e-12:
        raise FitError(f"record stops at {time[-1]:.4g} s, before the last plateau ends")

    values = {}
    start = 0.0
    for band, point, end in plateaus:
        length = min(window, (end - start) / 4)
        start = end
        vi_target, vp_target = point_voltages(point, taps)
        vi_mean = window_mean(time, vi, end - length, end)
        vp_mean = window_mean(time, vp, end - length, end)
        if abs(vi_mean - vi_target) > SETTLE_TOLERANCE_V or abs(vp_mean - vp_target) > SETTLE_TOLERANCE_V:
            raise FitError(f"control nodes at vi {vi_mean:.4f} V, vp {vp_mean:.4f} V at {end:.4g} s, "
                           f"not at {vi_target:.4f} V, {vp_target:.4f} V")
        values.setdefault(band, {})[point] = settled_frequency(time, vd, end, length)
    return values


def band_rows(points, taps):
    """f_vi and f_vp (7 points each) of a band measured at every staircase point.

    The middle point is measured at vp = vref, so f_vp's middle entry is carried to vp = vmid on
    the slope over vmid +-0.1 V.
    """
    if set(points) != set(POINTS):
        raise FitError(f"band lacks points {sorted(set(POINTS) - set(points))}")
    f_vi = [points[point] for point in VI_POINTS]
    f_vp = [points[point] for point in VP_POINTS]
    slope = (points["vp_p10"] - points["vp_m10"]) / (2 * NEAR_V)
    f_vp[VP_POINTS.index("mid")] += slope * (taps["vmid_v"] - taps["vref_v"])
    return f_vi, f_vp


def vco_bands(table, taps, plateaus):
    """f_vi and f_vp (7 points each) of every band in a full staircase record, by band."""
    result = {}
    for band, points in plateau_frequencies(table, taps, plateaus).items():
        try:
            result[band] = band_rows(points, taps)
        except FitError as error:
            raise FitError(f"band {band}: {error}")
    return result


def gains(f_vi, f_vp):
    """Slope over vmid +-0.1 V and chord over vmid +-0.21 V on vp and on vi, in Hz/V."""
    vp = {point: f_vp[k] for k, point in enumerate(VP_POINTS)}
    return {
        "kvp_hz_per_v": (vp["vp_p10"] - vp["vp_m10"]) / (2 * NEAR_V),
        "kvp_chord_hz_per_v": (vp["vp_p21"] - vp["vp_m21"]) / (2 * FAR_V),
        "kvi_hz_per_v": (f_vi[4] - f_vi[2]) / (2 * NEAR_V),
        "kvi_chord_hz_per_v": (f_vi[5] - f_vi[1]) / (2 * FAR_V),
    }


def chord(points, values, low, high):
    """Slope of the straight line through values at low and at high, interpolated on points."""
    if not high > low:
        raise FitError(f"chord from {low:.4g} to {high:.4g} is empty")
    return (value_at(points, values, high) - value_at(points, values, low)) / (high - low)


# BAND EDGES
def band_ranges(f_vi):
    table = np.asarray(f_vi, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise FitError("band table must hold at least two bands of finite frequencies")
    return table.min(axis=1), table.max(axis=1)


def band_edges(f_vi):
    """Lowest and highest frequency reached over every band and vlo to vhi, in Hz."""
    low, high = band_ranges(f_vi)
    return float(low.min()), float(high.max())


def overlaps(f_vi):
    """Overlap of each band code with the next code, in Hz; negative where they leave a gap."""
    low, high = band_ranges(f_vi)
    return np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])


def overlap_min(f_vi):
    return float(overlaps(f_vi).min())


# PUMPS
def value_at(points, values, target):
    """values at target by linear interpolation over points, which must span it."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(points)
    points, values = points[order], values[order]
    if not points[0] <= target <= points[-1]:
        raise FitError(f"{target:.4g} is outside the sweep {points[0]:.4g} to {points[-1]:.4g}")
    return float(np.interp(target, points, values))


def compliance(voltage, current, centre, drop=0.1):
    """Output voltages below and above centre at which |current| first falls by drop.

    A side on which the current holds to the end of the sweep gives the end of the sweep.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    level = (1 - drop) * value_at(voltage, current, centre)
    if level <= 0:
        raise FitError("no current at the centre of the sweep")

    def edge(indices):
        previous = None
        for k in indices:
            if current[k] < level:
                if previous is None:
                    raise FitError("current is already low next to the centre")
                v0, v1, i0, i1 = voltage[previous], voltage[k], current[previous], current[k]
                return float(v0 + (level - i0) * (v1 - v0) / (i1 - i0))
            previous = k
        return float(voltage[previous])

    middle = int(np.searchsorted(voltage, centre))
    low = edge(range(middle - 1, -1, -1))
    high = edge(range(middle, len(voltage)))
    return low, high


def worst_compliance(pairs):
    """The narrowest window over several (low, high) limits: the highest low and the lowest high."""
    if not pairs:
        raise FitError("no compliance limits")
    return max(low for low, _ in pairs), min(high for _, high in pairs)


def rise_time(time, values, start, fraction=0.9):
    """Time from start until values first reach fraction of their final value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    final = values[-1]
    if final == 0:
        raise FitError("final value is zero")
    after = np.nonzero((time >= start) & (values / final >= fraction))[0]
    if len(after) == 0:
        raise FitError("never reaches its final value")
    return float(time[after[0]] - start)


def settle_time(time, values, start, tolerance):
    """Time from start after which values stay within tolerance of their final value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    if len(outside) and time[outside[-1]] >= time[-1]:
        raise FitError("does not settle before the end of the record")
    last = time[outside[-1]] if len(outside) else time[0]
    return float(max(last - start, 0.0))


# WAVEFORM READINGS
def window_max(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if not np.any(mask):
        raise FitError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.max(values[mask]))


def peak(time, values, start, stop):
    return window_max(time, values, start, stop)


def startup_time(time, values, swing, fraction=0.9):
    """Time from zero until values first reach fraction of swing."""
    above = np.nonzero(np.asarray(values) >= fraction * swing)[0]
    if swing <= 0 or len(above) == 0:
        raise FitError("the oscillation never reaches its swing")
    return float(np.asarray(time)[above[0]])


def edge_delay(time, reference, target, level, start, stop, falling_reference=True):
    """Mean delay from the last zero crossing of reference to each rising crossing of target.

    The reference crossings are falling ones unless falling_reference is False. Only target edges
    between start and stop count, and each needs a reference crossing within the period before it.
    """
    marks = crossings(time, reference, 0.0, rising=not falling_reference)
    edges = crossings(time, target, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(marks) < 2 or len(edges) == 0:
        raise FitError(f"no edge pair between {start:.4g} and {stop:.4g} s")
    period = float(np.median(np.diff(marks)))
    delays = []
    for edge in edges:
        before = marks[marks < edge]
        if len(before) == 0 or edge - before[-1] > period:
            raise FitError(f"no reference crossing within a period before {edge:.4g} s")
        delays.append(edge - before[-1])
    return float(np.mean(delays))


def pulse_width(time, values, level, start, stop):
    """Width of the first pulse above level that starts between start and stop."""
    rises = crossings(time, values, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) == 0:
        raise FitError(f"no pulse between {start:.4g} and {stop:.4g} s")
    falls = crossings(time, values, level, rising=False)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise FitError(f"the pulse at {rises[0]:.4g} s does not end")
    return float(falls[0] - rises[0])


def switch_point(sweep, output, level):
    """Value of the swept input at which output crosses level, which it must do exactly once."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float) - level
    index = np.nonzero(np.sign(output[:-1]) * np.sign(output[1:]) < 0)[0]
    if len(index) != 1:
        raise FitError(f"output crosses its threshold {len(index)} times over the sweep")
    k = index[0]
    return float(sweep[k] - output[k] * (sweep[k + 1] - sweep[k]) / (output[k + 1] - output[k]))


# LATE THRESHOLD
def _first_late(points):
    points = sorted(points)
    flags = [flag for _, flag in points]
    if not any(flags):
        raise FitError(f"late is never set up to {points[-1][0]:.4g} s of phase error")
    return points, flags.index(True)


def threshold_bracket(points):
    """(largest error without late, smallest error with late) from (error, late) pairs."""
    points, first = _first_late(points)
    low = points[first - 1][0] if first else 0.0
    return low, points[first][0]


def threshold(points):
    """Smallest phase error that sets late. Every smaller error leaves it clear by definition."""
    points, first = _first_late(points)
    return points[first][0]


def late_gaps(points):
    """Errors above the threshold that leave late clear all the same."""
    points, first = _first_late(points)
    return [error for error, flag in points[first:] if not flag]


# FIT FILE
SHAPES = {("vco", "f_vi_hz"): (16, 7), ("vco", "f_vp_hz"): (16, 7), ("vco", "vi_v"): (7,),
          ("vco", "vp_v"): (7,), ("bias", "tail_ratio"): (4,)}


def check_tree(tree, path=(), bands=16):
    """Every leaf a finite number or a string, and the VCO tables and tail ratios of the agreed shapes.

    A fit of fewer bands (the loop bench fits the locking band alone) has that many rows instead of 16.
    """
    for key, value in tree.items():
        where = path + (key,)
        if isinstance(value, dict):
            check_tree(value, where, bands)
        elif isinstance(value, str):
            continue
        else:
            array = np.asarray(value, dtype=float)
            if not np.all(np.isfinite(array)):
                raise FitError(f"{'.'.join(where)} holds a value that is not finite")
            shape = SHAPES.get(where)
            if shape and where[0] == "vco" and len(shape) == 2:
                shape = (bands,) + shape[1:]
            if shape and array.shape != shape:
                raise FitError(f"{'.'.join(where)} has shape {array.shape}, not {shape}")
            if where[0] == "vco" and where[-1].endswith("_per_v") and array.shape != (bands,):
                raise FitError(f"{'.'.join(where)} has shape {array.shape}, not ({bands},)")
