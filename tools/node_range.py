#!/usr/bin/env python3
# ============================================================================
# node_range.py         Lowest and highest node voltages of a record
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class RangeError(RuntimeError):
    pass


def read_nodes(path, supply="vdd", instance=None, pins=()):
    """Time, node names and node voltages from ngspice `wrdata FILE all`.

    Branch currents (NAME#branch, i(...)), device-internal nodes (with #) and
    repeated time columns are left out. With an instance, only its inner
    nodes, the named pins and the supply are kept, so that the bench's own
    sources and copies do not count. The supply's own column must be there,
    because the upper bound follows it point by point.
    """
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"no record file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RangeError(f"record file {path} holds no record")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise RangeError(f"{path}:1: no header of vector names starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RangeError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RangeError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RangeError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RangeError(f"time runs backwards in {path}")

    keep = [index for index, name in enumerate(names)
            if index > 0 and name != "time" and "#" not in name and not name.lower().startswith("i(")]
    if instance is not None:
        wanted = set(pins) | {supply}
        keep = [index for index in keep
                if names[index].startswith(instance + ".") or names[index] in wanted]
        missing = sorted(set(pins) - {names[index] for index in keep})
        if missing:
            raise RangeError(f"{path} has no column for the pins {' '.join(missing)}")
    nodes = [names[index] for index in keep]
    if supply not in nodes:
        raise RangeError(f"{path} has no column for the supply node {supply}")
    if len(nodes) < 2:
        raise RangeError(f"{path} holds no node beside the supply")
    return time, nodes, data[:, keep]


def node_range(time, nodes, voltages, supply="vdd"):
    """Lowest node voltage and highest excess over the supply, with where each lies."""
    voltages = np.asarray(voltages, dtype=float)
    rail = voltages[:, nodes.index(supply)]

    low_point, low_node = np.unravel_index(np.argmin(voltages), voltages.shape)
    excess = voltages - rail[:, None]
    high_point, high_node = np.unravel_index(np.argmax(excess), excess.shape)
    return {
        "low_v": float(voltages[low_point, low_node]),
        "low_node": nodes[low_node],
        "low_time": float(time[low_point]),
        "over_v": float(excess[high_point, high_node]),
        "over_node": nodes[high_node],
        "over_time": float(time[high_point]),
    }


def main():
    parser = argparse.ArgumentParser(description="Lowest node voltage and highest excess over VDD")
    parser.add_argument("--file", default="nodes.txt", help="wrdata FILE all, in SIGNOFF_DIR or here")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--instance", help="keep only this instance's inner nodes, its pins and the supply")
    parser.add_argument("--pins", nargs="*", default=[], help="the instance's pin nets, with --instance")
    args = parser.parse_args()

    path = Path(args.file)
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        time, nodes, voltages = read_nodes(path, args.supply, args.instance, args.pins)
        found = node_range(time, nodes, voltages, args.supply)
    except RangeError as error:
        print(f"node_range: {error}", file=sys.stderr)
        return 1

    print(f"node_low_mv = {found['low_v'] * 1e3:.3f}")
    print(f"node_over_vdd_mv = {found['over_v'] * 1e3:.3f}")
    print(f"node_range: lowest {found['low_node']} at {found['low_time'] * 1e9:.2f} ns, "
          f"highest over {args.supply} {found['over_node']} at {found['over_time'] * 1e9:.2f} ns, "
          f"{len(nodes)} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
