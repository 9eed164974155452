"""Simulation cost of a signoff run in device-iterations: Newton iterations times MOS devices, run by run."""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class CostError(ValueError):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text(errors="replace").split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def netlist_lines(deck):
    """The deck's lines with every relative .include spliced in, as ngspice reads them."""
    deck = Path(deck)
    lines = []
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                lines += netlist_lines(deck.parent / target)
            continue
        lines.append(line)
    return lines


def instance_model(words):
    """The subcircuit an X line calls: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def mos_devices(deck):
    """MOS devices under the deck's top level, counting every subcircuit call; the first definition of a name holds."""
    subcircuits, top, body = {}, [], None
    for line in netlist_lines(deck):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = []
            subcircuits.setdefault(words[1].lower(), body)
        elif keyword == ".ends":
            body = None
        elif keyword.startswith("x"):
            (top if body is None else body).append(instance_model(words))

    counted = {}

    def count(name, path):
        if name in MOS_MODELS:
            return 1
        if name not in subcircuits:
            return 0  # kit devices other than MOS (resistors, capacitors)
        if name in path:
            raise CostError(f"{deck}: subcircuit {name} calls itself")
        if name not in counted:
            counted[name] = sum(count(child, path | {name}) for child in subcircuits[name])
        return counted[name]

    return sum(count(name, frozenset()) for name in top)


def log_figures(log):
    """Total iterations and, where the log has it, CPU seconds of one ngspice run."""
    text = Path(log).read_text(errors="replace")
    iterations = re.findall(r"^\s*Total iterations\s*=\s*(\d+)", text, re.MULTILINE)
    if not iterations:
        raise CostError(f"{log}: no 'Total iterations' line (rusage missing)")
    seconds = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    return int(iterations[-1]), float(seconds[-1]) if seconds else None


def runs(folder):
    """Every ngspice run below folder: (name, iterations, devices, cpu seconds or None)."""
    found = []
    for log in sorted(Path(folder).rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.is_file():
            continue
        iterations, seconds = log_figures(log)
        found.append((str(log.parent.relative_to(folder)), iterations, mos_devices(deck), seconds))
    if not found:
        raise CostError(f"{folder}: no ngspice run (run.log beside run.sp)")
    return found


def table(found):
    rows = ["| run | iterations | MOS devices | device-iterations (millions) | CPU s | us per device-iteration |",
            "|---|---|---|---|---|---|"]
    total = total_seconds = timed = 0
    for name, iterations, devices, seconds in found:
        product = iterations * devices
        total += product
        rate = ""
        if seconds is not None and product:
            total_seconds += seconds
            timed += product
            rate = f"{seconds / product * 1e6:.2f}"
        cpu = f"{seconds:.0f}" if seconds is not None else ""
        rows.append(f"| {name} | {iterations} | {devices} | {product / 1e6:.1f} | {cpu} | {rate} |")
    rate = f"{total_seconds / timed * 1e6:.2f}" if timed else ""
    rows.append(f"| all {len(found)} runs | | | {total / 1e6:.1f} | {total_seconds:.0f} | {rate} |")
    return "\n".join(rows)


if __name__ == "__main__":
    try:
        found = [run for folder in sys.argv[1:] or ["build/signoff"] for run in runs(folder)]
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)
    print(table(found))
