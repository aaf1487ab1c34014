#!/usr/bin/env python3
# ============================================================================
# noise_check.py        Poly resistors of a noise run that make no noise
# ============================================================================
"""Count the poly resistors of the simulated netlist whose noise is zero.

A model whose body ngspice treats as noiseless would leave the noise row
reading low without any other sign. The netlist of the run (run.sp and the
files it includes from the run folder) is expanded from the deck's top level,
and every instance of a kit poly resistor is looked up in the integrated
per-device noise that the deck printed (print all > FILE in the noise2 plot).
"""

import argparse
import os
import re
import sys
from pathlib import Path

POLY = re.compile(r"^sky130_fd_pr__res_(high|xhigh|generic)_po\w*$", re.IGNORECASE)
ENTRY = re.compile(r"^onoise_total_r\.(\S+?)\s*=\s*(\S+)\s*$")


class NoiseCheckError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseCheckError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, seen=None):
    """Logical lines of a file and of the relative files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise NoiseCheckError(f"no netlist file {path}")
    lines = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                lines.extend(read_netlist(path.parent / target, seen))
                continue
        lines.append(line)
    return lines


def instance_model(words):
    """Subcircuit name of an X line: the last word before the parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NoiseCheckError(f"instance line without nodes and a subcircuit: {' '.join(words)}")
    return names[-1]


def poly_paths(lines):
    """Hierarchical names of every poly resistor instance under the top level."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NoiseCheckError(f"nested .subckt {words[1]}")
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NoiseCheckError(".ends without .subckt")
            current = None
        elif keyword.startswith("x"):
            entry = (words[0].lower(), instance_model(words).lower())
            (top if current is None else subcircuits[current]).append(entry)
    if current is not None:
        raise NoiseCheckError(f".subckt {current} has no .ends")

    found = []

    def walk(instances, prefix, depth):
        if depth > 20:
            raise NoiseCheckError("the hierarchy is deeper than 20 levels")
        for name, model in instances:
            path = f"{prefix}{name}"
            if POLY.match(model):
                found.append(path)
            elif model in subcircuits:
                walk(subcircuits[model], path + ".", depth + 1)

    walk(top, "", 0)
    return found


def read_noise(path):
    """Summed integrated noise of each resistor path, from 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise NoiseCheckError(f"no noise file {path}")
    totals = {}
    for line in path.read_text().splitlines():
        found = ENTRY.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        if not name.endswith("_thermal"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise NoiseCheckError(f"unparsed noise value in {line.strip()!r}") from None
        totals[name] = value
    if not totals:
        raise NoiseCheckError(f"{path} holds no resistor noise")
    return totals


def silent(paths, totals):
    """Paths whose thermal noise entries are missing or sum to zero."""
    result = []
    for path in paths:
        parts = [value for name, value in totals.items() if name.startswith(path + ".")]
        if not parts or sum(parts) <= 0:
            result.append(path)
    return result


def main():
    parser = argparse.ArgumentParser(description="Poly resistors that make no noise in a .noise run")
    parser.add_argument("--netlist", default="run.sp", help="deck of the run, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--noise", default="noise_devices.txt", help="print all of the noise2 plot")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(args.netlist) if Path(args.netlist).is_absolute() else folder / args.netlist
    noise = Path(args.noise) if Path(args.noise).is_absolute() else folder / args.noise
    try:
        paths = poly_paths(read_netlist(netlist))
        if not paths:
            raise NoiseCheckError(f"no poly resistor in {netlist}")
        quiet = silent(paths, read_noise(noise))
    except NoiseCheckError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    for path in quiet:
        print(f"noise_check: {path} makes no noise", file=sys.stderr)
    print(f"poly_resistors = {len(paths)}")
    print(f"silent_resistors = {len(quiet)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
