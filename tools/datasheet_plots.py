#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py    Datasheet curves from the sign-off run
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eye import EyeError, eye, read_waveform  # noqa: E402
from prbs import prbs  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EYE_START = 362e-9
RATE = 500e6


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """Numeric columns of an ngspice wrdata file with one scale."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise PlotError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != columns:
            raise PlotError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path} holds no record")
    return np.array(rows).T


def read_values(path):
    """Rows of the sign-off run's values.csv as (row, where, value)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no table {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} lacks the columns row, where and value")
        records = []
        for record in reader:
            try:
                records.append((record["row"], record["where"], float(record["value"])))
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unparsed value in {record}") from None
    return records


def corner_of(where):
    """Corner named at the head of a values.csv location such as ff_hot or ff_hot/3."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or where.startswith(corner + "/") or where.startswith(corner + " "):
            return corner
    raise PlotError(f"no corner in {where!r}")


def by_corner(records, row):
    values = {}
    for name, where, value in records:
        if name == row:
            values.setdefault(corner_of(where), []).append(value)
    if not values:
        raise PlotError(f"no values of row {row}")
    return values


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_transimpedance(run, out, plt):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        frequency, zt = read_columns(run / "ac" / corner / "zt.txt", 2)
        axis.semilogx(frequency / 1e6, zt, label=corner)
    axis.axhline(88, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(1, 20e3)
    axis.set_ylim(40, 110)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Transimpedance (dBOhm)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png", dpi=100)
    plt.close(figure)


def plot_eye(run, records, out, plt):
    eyes = by_corner(records, "eye")
    worst = min(eyes, key=lambda corner: min(eyes[corner]))
    bits = np.array(prbs(7, 127), dtype=bool)
    unit = 1 / RATE
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, corner in zip(axes, ["tt", worst]):
        time, value = read_waveform(run / "eye" / corner / "eye.txt")
        height, offset = eye(time, value, bits, EYE_START, unit)
        for index in range(1, len(bits) - 1):
            centre = EYE_START + (index + offset) * unit
            window = (time > centre - unit) & (time < centre + unit)
            axis.plot((time[window] - centre) * 1e12, value[window] * 1e3, color="tab:blue",
                      linewidth=0.4, alpha=0.5)
        axis.set_title(f"{corner}, {height * 1e3:.0f} mV", fontsize=9)
        axis.set_xlabel("Time from sampling point (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("V(OUTP) - V(OUTN) (mV)")
    figure.tight_layout()
    figure.savefig(out / "eye_prbs7.png", dpi=100)
    plt.close(figure)


def plot_noise(run, out, plt):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        frequency, density = read_columns(run / "noise" / corner / "noise_density.txt", 2)
        axis.semilogx(frequency / 1e6, density * 1e12, label=corner)
    axis.set_xlim(1, 500)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Input noise (pA/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "input_noise.png", dpi=100)
    plt.close(figure)


def read_printed(path, names):
    """Figures printed as name = number in a post script's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no log {path}")
    printed = {}
    for line in path.read_text().splitlines():
        name, sign, value = line.partition("=")
        if sign:
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: unparsed line {line.strip()!r}") from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return [printed[name] for name in names]


def offset_samples(run, corner):
    """Untrimmed and searched offsets, signed, of each sample at a corner."""
    folders = sorted((run / "offset").glob(f"{corner}_sample_*"))
    if not folders:
        raise PlotError(f"no offset samples at {corner}")
    samples = [read_printed(folder / "post.log", ["untrimmed_ua", "offset_signed_ua"])
               for folder in folders]
    return [sample[0] for sample in samples], [sample[1] for sample in samples]


def plot_offset(run, out, plt):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for position, corner in enumerate(CORNERS):
        before, after = offset_samples(run, corner)
        axis.plot([position - 0.12] * len(before), before, "o", color="tab:orange",
                  markersize=4, label="before search" if position == 0 else None)
        axis.plot([position + 0.12] * len(after), after, "s", color="tab:blue",
                  markersize=4, label="after search" if position == 0 else None)
    for limit in (0.75, -0.75):
        axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("Input-referred offset (uA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "offset.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("--run", default="build/signoff/receiver/spec", help="spec folder of the run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        records = read_values(run / "values.csv")
        plot_transimpedance(run, out, plt)
        plot_eye(run, records, out, plt)
        plot_noise(run, out, plt)
        plot_offset(run, out, plt)
    except (PlotError, EyeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
