#!/usr/bin/env python3
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TARGET_GHZ = (2.38, 2.50)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning curves of the sixteen bands from fit.json files")
    parser.add_argument("output")
    parser.add_argument("run", help="name of the run that made the fits, for the title")
    parser.add_argument("fits", nargs="+")
    args = parser.parse_args(argv)

    fits = []
    for path in args.fits:
        try:
            with open(path) as handle:
                tree = json.load(handle)
            fits.append((tree["corner"], tree["vco"]["vi_v"], tree["vco"]["f_vi_hz"]))
        except (OSError, ValueError, KeyError) as error:
            print(f"plot_tuning: cannot read {path}: {error}", file=sys.stderr)
            return 1

    figure, axes = plt.subplots(1, len(fits), figsize=(3.0 * len(fits), 3.4), sharey=True, squeeze=False)
    for axis, (corner, vi, table) in zip(axes[0], fits):
        axis.axhspan(*TARGET_GHZ, color="0.9")
        for band, row in enumerate(table):
            axis.plot(vi, [f / 1e9 for f in row], color="C0" if band % 2 else "C1", linewidth=0.9)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vi (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz), band 0 on top", fontsize=8)
    figure.suptitle(f"VCO bands against vi, vp on vref ({args.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
