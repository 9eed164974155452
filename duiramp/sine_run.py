"""Whole modulator with a -6 dBFS sine at the fast speed: the first integrator's x difference at the
end of each transfer in conversion, and what that residual costs the SNDR (duiramp.residual_loop).

The tracking bench reads the same residual in a first-order loop, where the first integrator's
transfers are smaller than in the modulator; here the second-order loop sets them. The deck has the
tracking bench's timing: release, calibration clocks, skipped transfers and 100 judged ones."""

import argparse
import sys
from pathlib import Path

from duiramp import residual_loop
from duiramp.run_cost import CostError
from duiramp.tracking_run import TrackingError, measured_run, print_figures, residual_figures, stop_time
from duiramp.waveforms import WaveformError

TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "modulator_sine.sp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    params, record, cost = measured_run(TEMPLATE, stop_time(), "modulator_sine.dat")
    found = residual_figures(record) | residual_loop.figures(params, record)
    print_figures(found | {"code": record["code"]} | cost)


if __name__ == "__main__":
    try:
        main()
    except (TrackingError, WaveformError, CostError, residual_loop.FitError, KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"sine_run: {error}", file=sys.stderr)
        sys.exit(1)
