"""Tracking bench: the model's one-clock prediction of the first integrator's output against the transistors."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from duiramp.calibration_run import code_per_clock
from duiramp.run_cost import CostError, log_figures, mos_devices
from duiramp.waveforms import WaveformError, crossings, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "tracking.sp"
LOGIC_CELL = ROOT / "cells" / "calibration_logic.spice"
LOGIC_RTL = ROOT / "build" / "rtl" / "overshoot_calibration.vvp"
FCLK = 40e6
RELEASE = 0.3e-6      # trst of the deck
CALIBRATION = 40      # clocks from the release that the search may take before conversion
SKIP = 4              # conversion transfers that are not judged, past the CMFB's settling
CLOCKS = 100
READ_BEFORE = 0.02    # y and x are read this fraction of a period before p2e falls


class TrackingError(ValueError):
    pass


# DECK

def stop_time():
    """Just past the end of the last transfer that is read; transfers end half a period after a clock edge."""
    return RELEASE + (CALIBRATION + SKIP + CLOCKS + 0.7) / FCLK


def write_logic(folder):
    """The calibration logic's cell with the RTL linked into folder, as d_cosim takes a short path."""
    if not LOGIC_RTL.is_file():
        raise TrackingError(f"{LOGIC_RTL} is missing; make rtl builds it")
    link = folder / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC_RTL)
    text = LOGIC_CELL.read_text()
    path = "$ROOT/build/rtl/overshoot_calibration.vvp"
    if text.count(path) != 1:
        raise TrackingError(f"{LOGIC_CELL}: no single {path} to replace")
    cell = folder / "calibration_logic.spice"
    cell.write_text(text.replace(path, "./logic.vvp"))
    return cell


def write_deck(folder, header, netlist, template=TEMPLATE, stop=None):
    """The deck in folder/run.sp, with its includes relative to it so that run_cost can count its devices."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = stop_time() if stop is None else stop
    text = template.read_text()
    for key, value in {
        "@HEADER@": os.path.relpath(header, folder),
        "@NETLIST@": os.path.relpath(netlist, folder),
        "@ROOT@": os.path.relpath(ROOT, folder),
        "@LOGIC@": write_logic(folder).name,
        "@TSTOP@": f"{stop * 1e6:.4f}u",
    }.items():
        if key not in text:
            raise TrackingError(f"{template}: no {key} to fill in")
        text = text.replace(key, value)
    deck = folder / "run.sp"
    deck.write_text(text)
    return deck


def run_ngspice(deck):
    log = deck.with_name("run.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "simulation interrupted" in text.lower() or "timestep too small" in text.lower():
        raise TrackingError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    return log


# TRANSISTOR RECORD

def transfers(wave, vdd, skip=SKIP, clocks=CLOCKS):
    """Per conversion transfer: u sampled at the fall of p1, the bit, the code, and y and x at the end.

    Element 0 is the transfer before the first judged one, so that each judged clock has the
    transistors' previous y and x. Every transfer must have exactly one fall of p1 before it.
    """
    time = wave["time"]
    release = crossings(time, wave["rst_n"], vdd / 2, rising=True)
    if release.size == 0:
        raise WaveformError("rst_n never rose")
    converting = crossings(time, wave["cal"], vdd / 2, rising=False)
    converting = converting[converting > release[0]]
    if converting.size == 0:
        raise WaveformError("the sequence never left calibration")
    rising = crossings(time, wave["clk"], vdd / 2, rising=True)
    if rising.size < 3:
        raise WaveformError("too few clock edges in the record")
    period = float(np.median(np.diff(rising)))
    if np.any(np.abs(np.diff(rising) - period) > 0.05 * period):
        raise WaveformError("a clock period is missing or out of place in the record")

    ends = crossings(time, wave["tre"], vdd / 2, rising=False)
    ends = ends[ends > converting[0]]
    wanted = skip + clocks + 1
    if ends.size < wanted:
        raise WaveformError(f"only {ends.size} transfers after calibration, {wanted} needed")
    ends = ends[skip:wanted]
    if np.any(np.abs(np.diff(ends) - period) > 0.05 * period):
        raise WaveformError("a transfer is missing or out of place in the record")

    samples = crossings(time, wave["p1"], vdd / 2, rising=False)
    u = []
    for start, end in zip(ends[:-1], ends[1:]):
        inside = samples[(samples > start) & (samples < end)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falls of p1 before the transfer that ends at {end * 1e9:.2f} ns")
        u.append(float(sample(time, wave["up"] - wave["un"], inside)[0]))

    read = ends - READ_BEFORE * period
    bits = sample(time, wave["bit"], read)
    if np.any(np.abs(bits - vdd / 2) < 0.25 * vdd):
        raise WaveformError("the quantizer's bit is between the rails at the end of a transfer")
    if np.any(sample(time, wave["cal"], read) > vdd / 2):
        raise WaveformError("the sequence went back to calibration during the record")
    codes = code_per_clock(wave, vdd, read)
    if np.any(codes != codes[0]):
        raise WaveformError(f"the code moves in conversion, from {codes.min()} to {codes.max()}")
    return {
        "period": period,
        "code": float(codes[0]),
        "u": np.array([np.nan] + u),
        "v": np.where(bits > vdd / 2, 1, -1),
        "y": sample(time, wave["yp"] - wave["yn"], read),
        "x": sample(time, wave["xp"] - wave["xn"], read),
        "timeout": sample(time, wave["timeout"], ends + 0.1 * period) > vdd / 2,
    }


# MODEL AGAINST TRANSISTORS

def predictions(params, record, code, step):
    """y of each judged transfer, stepped once from the transistors' previous y and x.

    The model runs without its noise, because the transistors are silent in a transient run.
    """
    predicted = []
    for k in range(1, record["y"].size):
        result = step(params, record["y"][k - 1], record["x"][k - 1], record["u"][k], int(record["v"][k]), code)
        predicted.append(result.y)
    return np.array(predicted)


def error_figures(predicted, measured):
    error = np.asarray(predicted) - np.asarray(measured)
    if error.size != CLOCKS or not np.all(np.isfinite(error)):
        raise TrackingError(f"{error.size} finite errors, {CLOCKS} needed")
    return {
        "rms_mv": float(np.sqrt(np.mean(error**2)) * 1e3),
        "mean_error_mv": float(np.mean(error) * 1e3),
        "worst_error_mv": float(error[np.argmax(np.abs(error))] * 1e3),
    }


def residual_figures(record):
    """The x difference left at the end of each judged transfer, against zero, where the trimmed
    correction should leave it whatever the output level."""
    x = record["x"][1:]
    if x.size != CLOCKS or not np.all(np.isfinite(x)):
        raise TrackingError(f"{x.size} finite x readings, {CLOCKS} needed")
    worst = int(np.argmax(np.abs(x)))
    return {
        "x_end_max_mv": float(np.abs(x[worst]) * 1e3),
        "x_end_worst_mv": float(x[worst] * 1e3),
        "x_end_mean_mv": float(np.mean(x) * 1e3),
        "x_end_rms_mv": float(np.sqrt(np.mean(x**2)) * 1e3),
    }


def calibrated_code(params, model):
    """The code of the model's own noise-free search at this corner, printed beside the logic's."""
    search = model.calibrate(params, 1)
    if search["error"]:
        raise TrackingError(f"the model's calibration ended in error at code {search['code']}")
    return search["code"]


def measured_run(template, stop, data, skip=SKIP, clocks=CLOCKS):
    """For a command bench at signoff's corner: the block parameters at the fast speed, then the
    deck's transfers and the deck's cost figures."""
    from duiramp import block_parameters

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = block_parameters.measure("fast", folder / "blocks")
    deck = write_deck(folder / template.stem, header, netlist, template, stop)
    log = run_ngspice(deck)
    record = transfers(read_wrdata(deck.with_name(data)), vdd, skip, clocks)

    iterations, seconds = log_figures(log)
    devices = mos_devices(deck)
    cost = {
        "clocks": clocks,
        "timeouts": int(np.count_nonzero(record["timeout"][1:])),
        "iterations": iterations,
        "mos_devices": devices,
        "device_iterations_m": iterations * devices / 1e6,
        "cpu_s_per_clock": seconds / (stop * FCLK) if seconds is not None else float("nan"),
    }
    return params, record, cost


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    from duiramp import model

    params, record, cost = measured_run(TEMPLATE, stop_time(), "tracking.dat")
    code = record["code"]
    found = error_figures(predictions(params, record, code, model.integrator_step), record["y"][1:])
    found |= residual_figures(record)
    found |= {"code": code, "model_code": calibrated_code(params, model)} | cost
    print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (TrackingError, WaveformError, CostError, KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"tracking_run: {error}", file=sys.stderr)
        sys.exit(1)
