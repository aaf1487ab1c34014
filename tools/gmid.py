#!/usr/bin/env python3
# ============================================================================
# gmid.py               gm/ID and delay tables from ngspice
# ============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import SimulationError, corners, header, run_ngspice  # noqa: E402

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS_UM = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 2.0
VGS_STEP = 0.025
COLUMNS = ["l_um", "vgs_v", "id_per_w_ua_um", "gm_id", "ft_ghz", "gm_gds", "vth_v"]
PARAMETERS = ["id", "gm", "gds", "cgg", "vth"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def device_deck(corner, device):
    """One device per length on shared gate and drain, swept in V_GS at V_DS = vdd/2."""
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    diffusion = WIDTH_UM * 0.29
    lines = [f"* gm/ID sweep {device}", header(corner)]
    if device == "nfet":
        lines += ["vg g 0 0", "vd d 0 {vdd/2}"]
        bulk = "0"
    else:
        lines += ["vdd top 0 {vdd}", "vg g top 0", "vd d top {-vdd/2}"]
        bulk = "top"
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        source = "0" if device == "nfet" else "top"
        lines.append(
            f"xm{index} d g {source} {bulk} {model} w={WIDTH_UM} l={length} nf=1 "
            f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * WIDTH_UM + 0.58:.2f} ps={2 * WIDTH_UM + 0.58:.2f}"
        )
        saves += [f"@m.xm{index}.m{model}[{name}]" for name in PARAMETERS]
    stop = 1.8 * sign
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {VGS_STEP * sign}",
        "wrdata table.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_deck(corner):
    """Fan-out-of-four inverter chain, rising and falling delay of the third stage."""
    half = corner["vdd"] / 2
    lines = ["* FO4 inverter delay", header(corner), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 20p 20p 1n 2n)"]
    width = 1.0
    nodes = ["in", "a", "b", "c", "d", "e"]
    for stage in range(5):
        count = 4 ** stage
        wn, wp = width * count, 2 * width * count
        lines.append(
            f"xn{stage} {nodes[stage + 1]} {nodes[stage]} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 "
            f"ad={wn * 0.29:.3f} as={wn * 0.29:.3f} pd={2 * wn + 0.58:.2f} ps={2 * wn + 0.58:.2f}"
        )
        lines.append(
            f"xp{stage} {nodes[stage + 1]} {nodes[stage]} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 "
            f"ad={wp * 0.29:.3f} as={wp * 0.29:.3f} pd={2 * wp + 0.58:.2f} ps={2 * wp + 0.58:.2f}"
        )
    lines += [
        ".control",
        "set num_threads=1",
        "tran 1p 3n",
        f"meas tran fall_s trig v(b) val={half} rise=1 targ v(c) val={half} fall=1",
        f"meas tran rise_s trig v(b) val={half} fall=1 targ v(c) val={half} rise=1",
        'echo "fo4_fall_ps = $&fall_s"',
        'echo "fo4_rise_ps = $&rise_s"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_table(path, device):
    """Rows of the gm/ID table from ngspice's wrdata file; anything garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no table: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"table {path} is empty")
    names = lines[0].split()
    expected = 1 + len(PARAMETERS) * len(LENGTHS_UM)
    if len(names) != expected:
        raise SimulationError(f"table {path} has {len(names)} columns, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != expected:
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {expected}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from None
        vgs = abs(values[0])
        for index, length in enumerate(LENGTHS_UM):
            base = 1 + index * len(PARAMETERS)
            current, gm, gds, cgg, vth = values[base:base + len(PARAMETERS)]
            current = abs(current)
            if current <= 0 or gm <= 0 or cgg <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs, 4),
                "id_per_w_ua_um": current / WIDTH_UM * 1e6,
                "gm_id": gm / current,
                "ft_ghz": gm / (2 * math.pi * cgg) * 1e-9,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "vth_v": abs(vth),
            })
    if not rows:
        raise SimulationError(f"table {path} holds no conducting point")
    return rows


def parse_delay(log):
    figures = {}
    for line in log.splitlines():
        for name in ("fo4_fall_ps", "fo4_rise_ps"):
            if line.startswith(name + " = "):
                text = line.split("=", 1)[1].strip()
                try:
                    figures[name] = float(text) * 1e12
                except ValueError:
                    raise SimulationError(f"unparsed delay line: {line}") from None
    if set(figures) != {"fo4_fall_ps", "fo4_rise_ps"}:
        raise SimulationError("the FO4 run printed no delay")
    return figures


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def build(corner_names, out):
    out = Path(out)
    table = corners()
    delays = []
    for name in corner_names:
        if name not in table:
            raise SimulationError(f"unknown corner {name}")
        corner = table[name]
        folder = out / "runs" / name
        for device in DEVICES:
            run_ngspice(device_deck(corner, device), folder, device)
            rows = parse_table(folder / "table.txt", device)
            with open(out / f"{name}_{device}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                writer.writeheader()
                for row in rows:
                    writer.writerow({key: f"{row[key]:.5g}" for key in COLUMNS})
        figures = parse_delay(run_ngspice(delay_deck(corner), folder, "fo4"))
        delays.append({"corner": name, **{key: f"{value:.1f}" for key, value in figures.items()}})
    with open(out / "delay.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "fo4_fall_ps", "fo4_rise_ps"])
        writer.writeheader()
        writer.writerows(delays)


def lookup(path, length, gm_id):
    """The table row at one length nearest to a gm/ID, for quoting sizes."""
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == length]
    if not rows:
        raise SimulationError(f"no rows at L = {length} um in {path}")
    return min(rows, key=lambda row: abs(float(row["gm_id"]) - gm_id))


def main():
    parser = argparse.ArgumentParser(description="Build gm/ID and delay tables")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    args = parser.parse_args()
    names = args.corner or list(corners())
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        build(names, args.out)
    except SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: tables for {', '.join(names)} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
