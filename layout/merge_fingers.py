"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/layout/CELL.pcells build/merged/CELL.spice

Magic writes every gate finger of a drawn transistor as a device of its own, so the drawn core
simulated as 368 MOS devices in each integrator against 113 in its schematic, and the PSP103
evaluations (90% of a whole-modulator run's CPU) grew with them. Split so, each finger also gets
the outer-fringe capacitance that the kit's model card gives a whole PCell (cfrw is divided by
ng): the detector's input pair showed 11% more gate capacitance than the kit's own model of the
drawn PCells (doc/design_notes.rst). Fingers that share drain, gate, source (in either order),
bulk, model, length and finger width are one device. Where draw_cells.py placed them as PCells
(its CELL.pcells list), they become one instance of that PCell's w and ng with m = the number of
PCells; fingers of a kit standard cell, which has no record, become one instance with all its
fingers, as in the kit's cell netlist. The drawn diffusion areas and perimeters are added up (as
and ad given, so the card makes no ng correction) and divided by m. Dummies with all four
terminals on one net carry no charge and are dropped. Wire capacitance, MIM capacitors and
unmatched devices are written unchanged. The output is generated into build/ and never committed.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def value(text):
    """A SPICE number with its SI suffix, in base units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def pcell_list(path):
    """(kind, w, l, ng, drain, gate, source) of each PCell that draw_cells.py placed."""
    records = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            kind, w, l, ng, drain, gate, source = line.split()
            records.append((kind, float(w), float(l), int(ng), drain, gate, source))
    return records


def pcells_of(key, records):
    """The PCells whose fingers make up the group of parallel fingers with this key."""
    model, gate, _bulk, nets, length, finger, _pre = key
    found = []
    for kind, w, l, ng, drain, g, source in records:
        if (model.endswith(kind) and g == gate and abs(l - value(length) * 1e6) < 1e-6
                and round(w / ng * 1e3) == finger
                and drain in nets | {"-"} and source in nets | {"-"}
                and (drain in nets or source in nets)):
            found.append((w, ng))
    return found


def merge(lines, records):
    devices = {}   # key -> [name, drain, source, model, params, totals] of its first finger
    order = []     # output lines, with device keys where a merged device goes
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
            order.append(line)
            continue
        name, d, g, s, b, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        ng = int(params.get("ng", "1"))
        finger = round(value(params["w"]) / ng * 1e9)          # finger width in nm
        key = (model, g, b, frozenset((d, s)), params["l"], finger, params.get("pre_layout"))
        if d == g == s == b:                                    # a dummy with every terminal on one net
            continue                                            # carries no charge and is dropped
        if d == s:                                              # a dummy with its gate free stays as drawn
            order.append(line)
            continue
        if key not in devices:
            devices[key] = [name, d, s, model, params, {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0,
                                                        "pd": 0.0, "ps": 0.0}]
            order.append(key)
        first_d = devices[key][1]
        total = devices[key][5]
        drain, source = ("d", "s") if d == first_d else ("s", "d")   # align to the first finger
        total["w"] += value(params["w"])
        total["ng"] += ng
        total["ad"] += value(params.get("a" + drain, "0"))
        total["as"] += value(params.get("a" + source, "0"))
        total["pd"] += value(params.get("p" + drain, "0"))
        total["ps"] += value(params.get("p" + source, "0"))
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        name, d, s, model, params, total = devices[item]
        g, b = item[1], item[2]
        drawn = pcells_of(item, records)
        count, w, ng = 1, total["w"], total["ng"]
        if drawn:
            if len(set(drawn)) != 1 or sum(n for _, n in drawn) != total["ng"]:
                raise SystemExit(f"{name} ({d} {g} {s}): {total['ng']} fingers do not make up the PCells {drawn}")
            count, (w, ng) = len(drawn), (drawn[0][0] * 1e-6, drawn[0][1])
        out.append(f"{name} {d} {g} {s} {b} {model} w={w:.6g} l={params['l']} ng={ng} m={count} "
                   + " ".join(f"{area}={total[area] / count:.6g}" for area in ("ad", "as", "pd", "ps"))
                   + (f" pre_layout={params['pre_layout']}" if "pre_layout" in params else ""))
    return out


def main(source, pcells, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not read by this script")
    merged = merge(lines, pcell_list(pcells))
    before = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS)
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS)
    header = f"* generated by layout/merge_fingers.py from {source}: {before} MOS devices merged into {after}"
    with open(target, "w") as handle:
        handle.write("\n".join([header] + merged) + "\n")
    print(f"{target}: {before} MOS devices merged into {after}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
