"""Whole modulator with a -6 dBFS sine at the fast speed: the first integrator's x difference at the
end of each transfer in conversion, and what that residual costs the SNDR (duiramp.residual_loop).

The tracking bench reads the same residual in a first-order loop, where the first integrator's
transfers are smaller than in the modulator; here the second-order loop sets them."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from duiramp.residual_loop import FitError
from duiramp.run_cost import CostError, log_figures, mos_devices
from duiramp.tracking_run import TrackingError, residual_figures, run_ngspice, transfers, write_deck
from duiramp.waveforms import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "modulator_sine.sp"
FCLK = 40e6
RELEASE = 0.3e-6      # trst of the deck
CALIBRATION = 40      # clocks from the release that both searches may take before conversion
SKIP = 4              # conversion transfers that are not judged
CLOCKS = 100


def stop_time():
    """Just past the end of the last transfer that is read."""
    return RELEASE + (CALIBRATION + SKIP + CLOCKS + 0.7) / FCLK


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    from duiramp import block_parameters, residual_loop

    params = block_parameters.measure("fast", folder / "blocks")
    deck = write_deck(folder / "modulator", header, netlist, TEMPLATE, stop_time())
    log = run_ngspice(deck)
    record = transfers(read_wrdata(deck.with_name("modulator_sine.dat")), vdd, SKIP, CLOCKS)
    found = residual_figures(record)
    found |= residual_loop.figures(params, record)

    iterations, seconds = log_figures(log)
    devices = mos_devices(deck)
    found |= {
        "code": record["code"],
        "clocks": CLOCKS,
        "timeouts": int(np.count_nonzero(record["timeout"][1:])),
        "iterations": iterations,
        "mos_devices": devices,
        "device_iterations_m": iterations * devices / 1e6,
        "cpu_s_per_clock": seconds / (stop_time() * FCLK) if seconds is not None else float("nan"),
    }
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (TrackingError, WaveformError, CostError, FitError, KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"sine_run: {error}", file=sys.stderr)
        sys.exit(1)
