#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wicktail import noise  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise by source at the worst corner.")
    parser.add_argument("results", nargs="+", type=Path, help="noise.json of each corner's budget run")
    parser.add_argument("--out", type=Path, default=Path("doc/img/phase_noise.png"))
    parser.add_argument("--run", required=True, help="the run that made the budgets, by commit, for the title")
    args = parser.parse_args(argv)

    results = []
    for path in args.results:
        try:
            result = json.loads(path.read_text())
            result["run"] = str(path.parent)
            results.append(result)
        except (OSError, ValueError) as error:
            print(f"plot_noise: cannot read {path}: {error}", file=sys.stderr)
            return 1
    chosen = noise.worst(results)

    f = np.array(chosen["offsets_hz"])
    spectra = {name: np.array(values) for name, values in chosen["spectra"].items()}
    total = sum(spectra.values())
    ranked = sorted(spectra, key=lambda name: -chosen["jitter_by_source_ps"][name])

    # PLOT
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=80)
    axes.semilogx(f, 10 * np.log10(total), "k", linewidth=2, label=f"total, {chosen['jitter_ps']:.2f} ps rms")
    for name in ranked[:8]:
        label = f"{name.replace('_', ' ')}, {chosen['jitter_by_source_ps'][name]:.2f} ps"
        axes.semilogx(f, 10 * np.log10(np.maximum(spectra[name], 1e-30)), linewidth=1, label=label)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(10 * np.log10(total.max()) - 60, 10 * np.log10(total.max()) + 5)
    axes.set_xlabel(f"offset from {chosen['carrier_hz'] / 1e9:.2f} GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    n = round(chosen["carrier_hz"] / 80e6)
    axes.set_title(f"Phase noise by source at {chosen['corner']}, N = {n}, worst of {len(results)} budgets\n"
                   f"{args.run}\nmodel loop, estimate from simulated device noise", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_noise: {args.out} from {chosen['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
