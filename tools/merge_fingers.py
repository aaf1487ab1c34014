#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py      Mirror fingers of an extraction merged into copies
# ============================================================================
"""Merge the parallel unit fingers on a bias line into one device with m.

Magic extracts each 1 um tail finger of the drawn LA as a device of its own,
576 of them, which made the whole-receiver transients about four times
slower. Fingers with the same model, size, gate, bulk and pair of
source-drain nets are written as one device with m = their count, and their
junction areas and perimeters are averaged so that the copies sum to the
drawn total. A device is dropped only when all four of its terminals are one
net, because then its junctions too sit between one net and itself. A dummy
whose drain, gate and source sit on a tail node keeps the junction area that
Magic gives it there, and stays in the netlist.

Only fingers whose gate is one of the named bias lines are merged. ngspice
draws one mismatch sample for all m copies, so each merged device also gets
the kit's mult = m, by which the kit scales that draw as 1/sqrt(l w mult),
the spread of the sum of m independent fingers. Every signal device keeps a
draw of its own.

Magic writes poly resistors as the kit's fixed-width models
(sky130_fd_pr__res_high_po_1p41 and the others). They are rewritten to the
generic model with the same w and l, because a fixed-width body that
ngspice treats as noiseless would silence them in .noise. Every other line,
parasitic capacitors among them, is kept as it is.
"""

import argparse
import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
JUNCTION = ("ad", "as", "pd", "ps")
FIXED_WIDTH = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+)sky130_fd_pr__res_(high|xhigh)_po_(\d+)p(\d+)(\s.*)?$")


class MergeError(RuntimeError):
    pass


def parse_device(line):
    found = DEVICE.match(line)
    if not found:
        return None
    name, drain, gate, source, bulk, model, rest = found.groups()
    parameters = dict(PARAMETER.findall(rest))
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"device {name} has no {key}: {line}")
    if "m" in parameters or "nf" in parameters:
        raise MergeError(f"device {name} already has m or nf: {line}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters}


def generic_resistor(line):
    """The line with a fixed-width poly resistor written as the generic model, or None."""
    found = FIXED_WIDTH.match(line)
    if not found:
        return None
    head, family, units, decimals, rest = found.groups()
    parameters = dict(PARAMETER.findall(rest or ""))
    if "w" in parameters or "l" not in parameters:
        raise MergeError(f"fixed-width resistor without its length alone: {line}")
    return f"{head}sky130_fd_pr__res_{family}_po w={int(units)}.{decimals}{rest}"


def merge(text, gates):
    """Return the netlist text with the fingers on the named gates merged."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extraction")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's flat extraction")

    groups = {}
    order = []
    kept = []
    for line in lines:
        resistor = generic_resistor(line)
        if resistor is not None:
            kept.append(resistor)
            continue
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        if device["drain"] == device["gate"] == device["source"] == device["bulk"]:
            continue
        if device["gate"] not in gates:
            kept.append(line)
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["parameters"]["w"], device["parameters"]["l"],
               device["gate"], device["bulk"], ends)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for key in order:
        members = groups[key]
        first = members[0]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for device in members:
            values = {name: float(device["parameters"].get(name, 0)) for name in JUNCTION}
            if device["drain"] != first["drain"]:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            for name in JUNCTION:
                totals[name] += values[name]
        count = len(members)
        junction = " ".join(f"{name}={totals[name] / count:.6g}" for name in JUNCTION)
        merged.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
                      f"{first['model']} {junction} w={first['parameters']['w']} l={first['parameters']['l']} "
                      f"m={count} mult={count}")

    # Merged devices go just before the first .ends
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return "\n".join(kept[:end] + merged + kept[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merge mirror fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--gate", action="append", required=True, help="bias line whose fingers merge")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text = handle.read()
        result = merge(text, set(args.gate))
    except (OSError, MergeError, StopIteration) as error:
        print(f"merge_fingers: {error or 'no .ends in the extraction'}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
