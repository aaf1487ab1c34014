#!/usr/bin/env python3
# ============================================================================
# crossed_table.py      Least and greatest figure of each row at the crossings
# ============================================================================
"""Table of every row over the crossed corners, from `make crossed`.

Each bench's run folder (build/signoff/crossed.sim.BENCH) leaves
spec/values.csv with one line per row and corner. The table gives, for each
row in the order of the runs, the least and the greatest value with the
crossing that gave it. Run it from the project's root after `make crossed`.
"""

import argparse
import csv
import sys
from pathlib import Path


class TableError(RuntimeError):
    pass


def read_values(path):
    """Rows of one values.csv as (row, where, value, unit), in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            entries.append((line["row"], line["where"], value, line["unit"]))
    if not entries:
        raise TableError(f"{path} holds no value")
    return entries


def extremes(entries):
    """For each row in order: its unit, least (value, where) and greatest (value, where)."""
    table = {}
    for row, where, value, unit in entries:
        if row not in table:
            table[row] = [unit, (value, where), (value, where)]
            continue
        least, greatest = table[row][1], table[row][2]
        if value < least[0]:
            table[row][1] = (value, where)
        if value > greatest[0]:
            table[row][2] = (value, where)
    return table


def markdown(bench, table):
    lines = []
    for row, (unit, least, greatest) in table.items():
        lines.append(f"| {bench} | {row} | {least[0]:.4g} ({least[1]}) | {greatest[0]:.4g} ({greatest[1]}) | {unit} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Rows over the crossed corners")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--runs", default="build/signoff", help="folder of the crossed.sim.BENCH runs")
    args = parser.parse_args()
    lines = ["| Bench | Row | Least | Greatest | Unit |", "|---|---|---|---|---|"]
    try:
        for bench in args.benches:
            values = Path(args.runs) / f"crossed.sim.{bench}" / "spec" / "values.csv"
            lines += markdown(bench, extremes(read_values(values)))
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
