"""Results table of one signoff run, written into the README and the datasheet."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

DRAWN = ["crossing_detector", "charge_source_p", "charge_source_n", "correction_array"]
CONFIGS = ["duiramp"] + DRAWN

# Where each bench's figure comes from. The first integrator's detector, sources and array are
# simulated from their extracted layout wherever they appear; every other cell is the schematic.
SOURCES = {
    "model_fast": "model, block parameters simulated at the corner",
    "model_slow": "model, block parameters simulated at the corner",
    "tracking": "extracted core against the model",
    "detector_noise": "extracted detector, .noise estimate",
    "logic_bench": "RTL, Verilator",
    "logic_reset": "RTL, Icarus",
    "logic_flow": "routed netlist",
    "cosim_logic": "RTL in Icarus behind kit gates",
}
SCHEMATIC_ONLY = {"bias_op", "quantizer_decide", "cmfb_unit", "bootstrap_track", "phase_timing", "ramp_timing",
                  "source_shared"}

# Words printed beside a row's status where its figure is not the whole story. The model's block
# parameters leave out the first integrator's residual in conversion, which the row
# sndr_fast_residual carries into the loop from the whole modulator on transistors.
SLOW_SNDR = ("model figure; at the slow corner the model leaves out the first integrator's residual in conversion, "
             "which sndr_fast_residual reads from the whole modulator on transistors")
CAVEATS = {"sndr_fast": SLOW_SNDR, "sndr_fast_stretch": SLOW_SNDR}

BEGIN = {"md": "<!-- results: written by python3 -m duiramp.results_table -->",
         "rst": ".. results: written by python3 -m duiramp.results_table"}
END = {"md": "<!-- end of results -->", "rst": ".. end of results"}


class ResultsError(ValueError):
    pass


def read_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    rows += data.get("spec", [])
    return rows


def read_values(run_dir):
    """Figures of one run by row: a list of (where, value, unit)."""
    path = Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: value {line['value']!r} of {line['row']} is not a number")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def read_status(run_dir):
    """signoff's own status and pending reason of each spec item."""
    path = Path(run_dir) / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ResultsError(f"{path} has no spec check")
    status = {item["name"]: item for item in items}

    # stretch rows are printed as notes
    for note in report["checks"]["spec"].get("notes", []):
        found = re.match(r"stretch row (\w+), ([^:]+):", note)
        if found:
            words = found.group(2)
            if words.startswith("met"):
                verdict = "met (stretch)"
            elif words.startswith("measured"):
                verdict = "reported"
            elif words.startswith("not measured"):
                verdict = "not measured (stretch)"
            else:
                verdict = "missed (stretch)"
            status[found.group(1)] = {"name": found.group(1), "status": "stretch", "verdict": verdict}
    return status


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) if parts else "reported"
    if unit and parts:
        text += f" {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def figure_text(entries):
    return ", ".join(f"{value:.3g} ({where})" for where, value, _ in entries)


def source_text(row, config):
    bench = row["figure"].split(".")[0]
    if config in DRAWN:
        return "extracted layout of the cell"
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in SCHEMATIC_ONLY:
        return "schematic"
    return "extracted core, schematic rest"


def status_text(item):
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    if item["status"] == "stretch":
        return item["verdict"]
    if item.get("pending"):
        return "pending"
    return item["status"]


def table(run_dirs, configs):
    """One line a row: name, limit, figures, source, bench, status."""
    lines = []
    for config, run_dir in zip(configs, run_dirs):
        values = read_values(run_dir)
        status = read_status(run_dir)
        for row in read_rows(config):
            item = status.get(row["name"])
            entries = values.get(row["name"], [])
            status_words = status_text(item)
            if row["name"] in CAVEATS:
                status_words += "; " + CAVEATS[row["name"]]
            lines.append((row["name"], limit_text(row), figure_text(entries) or "none",
                          source_text(row, Path(config).stem), row["figure"].split(".")[0], status_words))
    return lines


def markdown(lines, label):
    out = [BEGIN["md"], f"Figures from {label}.", "",
           "| row | limit | figure | source | bench | status |", "|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    out.append(END["md"])
    return "\n".join(out)


def restructured(lines, label):
    out = [BEGIN["rst"], "", f"Figures from {label}.", "", ".. list-table::", "   :header-rows: 1", "",
           "   * - row", "     - limit", "     - figure", "     - source", "     - bench", "     - status"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    out += ["", END["rst"]]
    return "\n".join(out)


def replace_block(path, block, kind):
    text = Path(path).read_text()
    pattern = re.compile(re.escape(BEGIN[kind]) + r".*?" + re.escape(END[kind]), re.S)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{path} must hold exactly one results block")
    Path(path).write_text(pattern.sub(lambda _: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_dir", help="build/signoff of the run")
    parser.add_argument("--label", required=True, help="the run, for example 'the CI-style run on abc1234'")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    configs = [f"signoff/{name}.toml" for name in CONFIGS]
    run_dirs = [Path(args.signoff_dir) / name for name in CONFIGS]
    try:
        lines = table(run_dirs, configs)
        replace_block(args.readme, markdown(lines, args.label), "md")
        replace_block(args.datasheet, restructured(lines, args.label), "rst")
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
