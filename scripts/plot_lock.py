#!/usr/bin/env python3
"""Plots the phase error per reference cycle and the two control voltages of a lock run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wicktail import lock  # noqa: E402


def main(record_path, image_path, title="Lock transient"):
    record = lock.read_record(record_path)
    figures, errors, ref_edges = lock.measure(record)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    start = ref_edges[0]
    top.plot((ref_edges - start) * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhspan(-30, 30, color="0.9")
    top.axvline(figures["settle_ns"], color="0.5", linestyle="--")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"{title}: settle {figures['settle_ns']:.0f} ns, hold {figures['hold_error_ps']:.1f} ps")

    # one point in fifty is plenty for the slow control voltages
    keep = slice(None, None, 50)
    time = (record["time"][keep] - start) * 1e9
    bottom.plot(time, record["vp"][keep], label="vp")
    bottom.plot(time, record["vi"][keep], label="vi")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from the first reference edge (ns)")
    bottom.legend(loc="best")

    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py RECORD IMAGE [TITLE]")
    main(*sys.argv[1:])
