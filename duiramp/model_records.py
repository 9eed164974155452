"""Long model records from the parameters that a model_fast or model_slow run wrote: SNDR against level, spectrum, calibration walk."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from duiramp.model import BlockParameters, ModelError, calibrate, simulate, tone  # noqa: E402
from duiramp.model_bench import BAND_BINS, SEED, TONE_BIN, sndr  # noqa: E402
from duiramp.spectrum import RECORD, SpectrumError, spectrum_dbfs  # noqa: E402

LEVELS_DBFS = np.arange(-60, 1, 5)


def level_sweep(params):
    readings = []
    for level in LEVELS_DBFS:
        try:
            readings.append(sndr(params, fraction=10 ** (level / 20))[0])
        except SpectrumError:
            readings.append(np.nan)  # a stream with no tone left reads as no figure, not as zero
    return np.array(readings)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fast", required=True, help="parameters.json of a model_fast run")
    parser.add_argument("--slow", required=True, help="parameters.json of a model_slow run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    speeds = {name: BlockParameters.from_json(Path(path).read_text()) for name, path in
              (("fast", args.fast), ("slow", args.slow))}

    # SNDR AGAINST LEVEL
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, params in speeds.items():
        readings = level_sweep(params)
        axes.plot(LEVELS_DBFS, readings, "o-", markersize=3, label=f"{name} speed")
        for level, reading in zip(LEVELS_DBFS, readings):
            print(f"sndr_{name}_{abs(level)}dbfs_db = {reading:.2f}")
    axes.axhline(60, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "model_sndr_level.png")
    plt.close(figure)

    # SPECTRA
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, params in speeds.items():
        result = simulate(params, tone(params, 0.5, TONE_BIN, RECORD), SEED)
        power = spectrum_dbfs(result.bits)
        frequency = np.arange(power.size) * params.fs_hz / RECORD
        axes.semilogx(frequency[1:], power[1:], linewidth=0.6, label=f"{name} speed")
        axes.axvline(BAND_BINS * params.fs_hz / RECORD, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_ylim(-160, 5)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    plt.close(figure)

    # CALIBRATION WALK
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, params in speeds.items():
        rng = np.random.default_rng(SEED)
        for stage in (1, 2):
            found = calibrate(params, stage, rng)
            clocks = [entry[0] for entry in found["walk"]]
            codes = [entry[1] for entry in found["walk"]]
            axes.step(clocks, codes, where="post", label=f"{name}, integrator {stage}")
            print(f"calibration_{name}_{stage}_code = {found['code']}")
            print(f"calibration_{name}_{stage}_clocks = {found['clocks'] or -1}")
    axes.set_xlabel("calibration clock")
    axes.set_ylabel("array code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_calibration.png")
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SpectrumError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
