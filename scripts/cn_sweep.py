#!/usr/bin/env python3
# ============================================================================
# cn_sweep.py             Negative Miller capacitor sweep, ss_cold and ff_cold
# ============================================================================
"""Scale both C_N of every ch_stage and print loop and peaking figures.

The drawn stage has no parameters, so each scale runs in a copy of the
project whose ch_stage schematic defaults cn_scale to that scale, with
la_loop and la_ac on the schematic. Run it from the project's root.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/receiver.toml"
CORNERS = ["ss_cold", "ff_cold"]
SCALES = [0.8, 0.9, 1.0, 1.1, 1.25]
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
STAGE = "cells/ch_stage.spice"
DEFAULT = re.compile(r"^(\.subckt ch_stage .*\bcn_scale=)1(\s*)$", re.M)


def figures(log):
    """Every 'name = number' in a run log, in order, as lists by name."""
    found = {}
    for name, text in VALUE.findall(log.read_text()):
        try:
            found.setdefault(name, []).append(float(text))
        except ValueError:
            pass
    return found


def device_share(net_low, net_high, low, high):
    """Device capacitance at X (net capacitance extrapolated to no C_N) and the net share at high."""
    if high <= low:
        raise ValueError("the sweep must rise in cn_scale")
    slope = (net_high - net_low) / (high - low)
    device = net_low - slope * low
    if device <= 0:
        raise ValueError(f"extrapolated device capacitance {device:.1f} fF is not positive")
    return device, net_high / device


def scale_stage(text, scale):
    """ch_stage schematic text with its cn_scale default set to scale."""
    scaled, count = DEFAULT.subn(rf"\g<1>{scale:g}\g<2>", text)
    if count != 1:
        raise ValueError("the ch_stage schematic has no single '.subckt ch_stage ... cn_scale=1' line")
    return scaled


def scaled_copy(root, folder, scale):
    """Copy the tracked files of root into folder with C_N scaled."""
    listed = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True)
    if folder.exists():
        shutil.rmtree(folder)
    for name in listed.stdout.split():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)
    stage = folder / STAGE
    stage.write_text(scale_stage(stage.read_text(), scale))


def run_scale(root, scale):
    folder = root / "build" / "cn_sweep" / f"scale_{scale:g}"
    scaled_copy(root, folder, scale)
    command = ["signoff", "sim", "-j", "2", CONFIG, "la_loop", "la_ac",
               "--corner", ",".join(CORNERS), "--schematic"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    place = re.search(r"runs in (\S+)", result.stdout)
    if not place:
        sys.exit("signoff sim printed no run folder:\n" + result.stdout + result.stderr)
    return folder / place.group(1)


def main():
    root = Path.cwd()
    runs = {scale: run_scale(root, scale) for scale in SCALES}

    # Collect each run's figures
    table = {}
    for corner in CORNERS:
        for scale in SCALES:
            loop = runs[scale] / "la_loop" / corner / "run.log"
            ac = runs[scale] / "la_ac" / corner / "run.log"
            if not loop.exists() or not ac.exists():
                sys.exit(f"missing run log for {corner} at cn_scale {scale}")
            one = figures(loop) | figures(ac)
            needed = {"pm_deg": 2, "loop_max_db": 2, "return_min": 2, "x_net_ff": 2, "la_peaking_db": 1, "la_bw_mhz": 1}
            short = [name for name, count in needed.items() if len(one.get(name, [])) < count]
            if short:
                sys.exit(f"{corner} at cn_scale {scale} printed no {', '.join(short)}")
            table[corner, scale] = one

    # Device capacitance at X, extrapolated to no C_N along the sweep
    share = {}
    for corner in CORNERS:
        for stage in (0, 1):
            low, high = SCALES[0], SCALES[-1]
            share[corner, stage] = device_share(table[corner, low]["x_net_ff"][stage],
                                                table[corner, high]["x_net_ff"][stage], low, high)

    print("| Corner | cn_scale | pm_deg 1 | pm_deg 2 | loop_max_db 1 | loop_max_db 2 | return_min 1 | return_min 2 | x_net_ff 1 | x_net_ff 2 | la_bw_mhz | la_peaking_db |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for (corner, scale), one in table.items():
        print(f"| {corner} | {scale:g} | {one['pm_deg'][0]:.1f} | {one['pm_deg'][1]:.1f} | "
              f"{one['loop_max_db'][0]:.2f} | {one['loop_max_db'][1]:.2f} | "
              f"{one['return_min'][0]:.3f} | {one['return_min'][1]:.3f} | "
              f"{one['x_net_ff'][0]:.1f} | {one['x_net_ff'][1]:.1f} | "
              f"{one['la_bw_mhz'][0]:.0f} | {one['la_peaking_db'][0]:.2f} |")
    print()
    for (corner, stage), (device, fraction) in share.items():
        print(f"x_device_ff = {device:.1f} ({corner}, stage {stage + 1}); "
              f"net share at cn_scale {SCALES[-1]:g} = {fraction:.2f}")
    print(f"runs: {root / 'build' / 'cn_sweep'}")


if __name__ == "__main__":
    main()
