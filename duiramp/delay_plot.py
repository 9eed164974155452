"""Detector delay against the x slope at each corner, from the parameters that model_fast measured."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from duiramp.model import BlockParameters, ModelError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=path/to/parameters.json")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for run in args.runs:
        corner, _, path = run.partition("=")
        try:
            params = BlockParameters.from_json(Path(path).read_text())
        except (OSError, ModelError) as error:
            print(f"delay_plot: {path}: {error}", file=sys.stderr)
            return 1
        slopes = [slope * 1e-6 for slope in params.delay_slopes_v_per_s]
        delays = [delay * 1e9 for delay in params.delay_s]
        axes.plot(slopes, delays, marker="o", label=f"{corner} ({params.vdd:g} V, {params.temp_c:g} C)")

    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential x slope (mV/ns)")
    axes.set_ylabel("detector delay (ns)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
