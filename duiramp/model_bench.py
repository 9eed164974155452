"""Block decks at the corner, then the model at -6 dBFS after its own calibration."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from duiramp.block_parameters import MeasureError, cost, measure
from duiramp.model import HALF_SCALE, BlockParameters, ModelError, simulate, tone
from duiramp.spectrum import RECORD, NoToneError, SpectrumError, sndr_db

TONE_BIN = 31        # prime, with its second to fourth harmonics inside the band
BAND_BINS = RECORD // 128
SEED = 1
NO_TONE_DB = -200    # printed for a stream that holds no tone at all, whose SNDR is minus infinity


def sndr(params, seed=SEED, codes=None, noise=True, fraction=HALF_SCALE):
    stimulus = tone(params, fraction, TONE_BIN, RECORD)
    result = simulate(params, stimulus, seed, codes=codes, noise=noise)
    try:
        return sndr_db(result.bits, TONE_BIN, BAND_BINS, stimulus), result
    except NoToneError as error:
        print(f"model_bench: {error}; the loop converts nothing, so its SNDR is printed as {NO_TONE_DB} dB",
              file=sys.stderr)
        return NO_TONE_DB, result


def without(params, term):
    """The parameters with one block term taken out, to find what costs SNDR."""
    flat = [float(np.mean(params.slope_p_v_per_s))] * len(params.output_levels_v)
    changes = {
        "detector_noise": {"detector_noise_v": 0.0},
        "delay": {"delay_s": [0.0] * len(params.delay_s), "turn_off_s": 0.0},
        # the measured level crossings would otherwise still set the ramp
        "output_resistance": {"slope_p_v_per_s": flat, "slope_n_v_per_s": flat, "ramp_times_p_s": [],
                              "ramp_times_n_s": []},
        "quantizer_offset": {"quantizer_offset_v": 0.0},
    }[term]
    return dataclasses.replace(params, **changes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--speed", choices=("fast", "slow"), required=True)
    parser.add_argument("--parameters", help="a parameters.json to use instead of measuring the blocks")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/model_{args.speed}"))
    folder.mkdir(parents=True, exist_ok=True)

    if args.parameters:
        params = BlockParameters.from_json(Path(args.parameters).read_text())
    else:
        params = measure(args.speed, folder / "blocks")
        for deck, iterations, devices in cost(folder / "blocks"):
            print(f"iterations_{deck} = {iterations}")
            print(f"devices_{deck} = {devices}")
    (folder / "parameters.json").write_text(params.to_json())

    figure, result = sndr(params)
    np.savetxt(folder / "bits.txt", (result.bits > 0).astype(int), fmt="%d")
    print(f"sndr_db = {figure:.2f}")
    print(f"code_first = {result.codes[0]}")
    print(f"code_second = {result.codes[1]}")
    for stage in (1, 2):
        found = result.calibration[stage]
        print(f"calibration_clocks_{stage} = {found['clocks'] if found['clocks'] else -1}")
        print(f"cal_error_{stage} = {int(found['error'])}")
    print(f"timeouts = {int(result.timeouts.sum())}")
    print(f"y1_peak_v = {np.abs(result.y1).max():.4f}")
    print(f"y2_peak_v = {np.abs(result.y2).max():.4f}")

    # one term at a time
    print(f"sndr_noiseless_db = {sndr(params, noise=False)[0]:.2f}")
    for term in ("detector_noise", "delay", "output_resistance", "quantizer_offset"):
        print(f"sndr_without_{term}_db = {sndr(without(params, term))[0]:.2f}")

    # parameters used
    for name, value in dataclasses.asdict(params).items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}")
        elif isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}_{index} = {item:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, SpectrumError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
