import argparse
import json
import sys

import numpy as np

from wicktail import fit
from wicktail.fit import FitError

# The tank runs at f = 1/(2*pi*sqrt(L*(C0 + Cband + Cp(vp) + Ci(vi)))), so 1/f^2 is a sum of a
# band's constant and the two varactor curves. The curves are taken from bands measured at every
# staircase point, and every other band gets its constant and the scale of its varactor share from
# its own points at vp = vref, which must include both ends of the vi range.
END_POINTS = ("vi_lo", "vi_hi")
GAIN_KEYS = ("kvp_hz_per_v", "kvp_chord_hz_per_v", "kvi_hz_per_v", "kvi_chord_hz_per_v",
             "kvp_trim_chord_hz_per_v")


def inverse_square(frequencies):
    values = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"frequencies {values} Hz are not all finite and positive")
    return values ** -2.0


def frequencies(inverse_squares):
    if np.any(inverse_squares <= 0):
        raise FitError("the fitted tank has a capacitance that is not positive")
    return [float(value) for value in inverse_squares ** -0.5]


def curves(f_vi, f_vp):
    """Varactor curves of a wholly measured band, as 1/f^2 offsets from its middle point."""
    if len(f_vi) != len(fit.VI_POINTS) or len(f_vp) != len(fit.VP_POINTS):
        raise FitError(f"a curve band needs {len(fit.VI_POINTS)} vi and {len(fit.VP_POINTS)} vp points")
    f_vi, f_vp = np.asarray(f_vi, dtype=float), np.asarray(f_vp, dtype=float)
    if np.any(np.diff(f_vi) <= 0) or np.any(np.diff(f_vp) <= 0):
        raise FitError("a curve band does not rise with vi and vp")
    middle = inverse_square(f_vi[fit.VI_POINTS.index("mid")])
    return inverse_square(f_vi) - middle, inverse_square(f_vp) - middle


def shape(curve_bands, key):
    """vi and vp curves normalised to a unit step from vlo to vhi, taken at the band key (1/f^2
    half way between the vi ends) by linear interpolation between the curve bands."""
    keys = np.array([entry[0] for entry in curve_bands])
    order = np.argsort(keys)
    vi_shapes, vp_shapes = [], []
    for index in order:
        _, vi_curve, vp_curve = curve_bands[index]
        span = vi_curve[0] - vi_curve[-1]
        vi_shapes.append(vi_curve / span)
        vp_shapes.append(vp_curve / span)
    keys = keys[order]
    vi_shapes, vp_shapes = np.array(vi_shapes), np.array(vp_shapes)
    vi = np.array([np.interp(key, keys, column) for column in vi_shapes.T])
    vp = np.array([np.interp(key, keys, column) for column in vp_shapes.T])
    return vi, vp


def band_key(points):
    return float(np.mean(inverse_square([points[name] for name in END_POINTS])))


def table(measured, taps, bands):
    """f_vi and f_vp rows (7 points each) of every band in bands, from measured {band: {point: Hz}}.

    A band measured at every point keeps its own rows. Any other band is fitted as
    1/f^2 = A + s*(Ci + Cp) by least squares over its points at vp = vref, with the curves
    interpolated between the curve bands.
    """
    curve_bands, rows = [], {}
    for band, points in measured.items():
        if set(points) == set(fit.POINTS):
            f_vi, f_vp = fit.band_rows(points, taps)
            vi_curve, vp_curve = curves(f_vi, f_vp)
            curve_bands.append((band_key(points), vi_curve, vp_curve))
            rows[band] = (list(f_vi), list(f_vp))
    if not curve_bands:
        raise FitError("no band measured at every staircase point")

    for band in bands:
        if band in rows:
            continue
        points = measured.get(band, {})
        missing = [name for name in END_POINTS if name not in points]
        if missing:
            raise FitError(f"band {band} lacks its vi end points {missing}")
        unknown = [name for name in points if name not in fit.VI_POINTS]
        if unknown:
            raise FitError(f"band {band}: points {unknown} are not at vp = vref, so they cannot set its constant")
        names = [name for name in fit.VI_POINTS if name in points]
        measured_u = inverse_square([points[name] for name in names])
        if measured_u[0] <= measured_u[-1]:
            raise FitError(f"band {band} does not rise from vlo to vhi")

        vi_shape, vp_shape = shape(curve_bands, band_key(points))
        basis = np.array([vi_shape[fit.VI_POINTS.index(name)] for name in names])
        matrix = np.column_stack([np.ones(len(names)), basis])
        (constant, scale), *_ = np.linalg.lstsq(matrix, measured_u, rcond=None)
        if scale <= 0:
            raise FitError(f"band {band}: varactor share {scale:.4g} is not positive")
        rows[band] = (frequencies(constant + scale * vi_shape), frequencies(constant + scale * vp_shape))
    missing = sorted(set(bands) - set(rows))
    if missing:
        raise FitError(f"no table for bands {missing}")
    return {band: rows[band] for band in bands}


# COMPARISON WITH THE FULL STAIRCASE
def relative(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    return float(np.max(np.abs(second - first) / np.abs(first)))


def selected(vco, bands):
    """The per-band keys of a sixteen-band fit's VCO keys, cut down to bands."""
    rows = len(vco["f_vi_hz"])
    return {key: [value[band] for band in bands] if isinstance(value, list) and len(value) == rows else value
            for key, value in vco.items()}


def compare(full, short):
    """How far the VCO keys of the fit short move from those of fit full. A fit of a few bands
    (vco.bands, as the loop bench writes it) is compared with those bands of full."""
    reference, fitted = full["vco"], short["vco"]
    if "bands" in fitted:
        reference = selected(reference, [int(band) for band in fitted["bands"]])
    result = {}
    for key in ("f_vi_hz", "f_vp_hz"):
        first, second = np.asarray(reference[key], dtype=float), np.asarray(fitted[key], dtype=float)
        if first.shape != second.shape:
            raise FitError(f"{key}: tables of shapes {first.shape} and {second.shape}")
        result[f"{key}_max_diff_hz"] = float(np.max(np.abs(second - first)))
    for name, tree in (("full", reference), ("short", fitted)) if len(fitted["f_vi_hz"]) > 1 else ():
        low, high = fit.band_edges(tree["f_vi_hz"])
        result[f"band_low_{name}_hz"] = low
        result[f"band_high_{name}_hz"] = high
        result[f"band_overlap_{name}_hz"] = fit.overlap_min(tree["f_vi_hz"])
    for key in GAIN_KEYS:
        if key in reference or key in fitted:
            result[f"{key}_max_rel"] = relative(reference[key], fitted[key])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wicktail.vco_table")
    parser.add_argument("full", help="fit.json of the full staircase")
    parser.add_argument("short", help="fit.json of the short table")
    args = parser.parse_args(argv)
    try:
        trees = [json.loads(open(path).read()) for path in (args.full, args.short)]
        result = compare(*trees)
    except (OSError, ValueError, KeyError, FitError) as error:
        print(f"vco_table: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        scale = 1e-6 if name.endswith("_hz") else 100.0
        unit = "MHz" if name.endswith("_hz") else "%"
        print(f"{name} = {value * scale:.4f} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
