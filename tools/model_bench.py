#!/usr/bin/env python3
# ============================================================================
# model_bench.py        Block runs, model fit, model chain and PRBS15 eye
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from eye import EyeError, eye, read_waveform  # noqa: E402
from prbs import lead_in, prbs, pwl_points  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "build" / "model" / f"{name}.osdi" for name in ("tia", "ch_stage", "output_buffer")]

# PRBS15 record
RATE     = 500e6
ORDER    = 15
BITS     = 32767
LEAD     = 16
START    = 30e-9
LATENCY  = 4
EDGE     = 150e-12
SWING    = 5e-6
STEP_MAX = 100e-12

UNIT          = 1 / RATE
PATTERN_START = START + LEAD * UNIT
DATA_STOP     = PATTERN_START + (BITS + LATENCY + 1) * UNIT

ERROR_LINE = re.compile(r"^\s*(error|fatal)|aborted|not available|no such", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"no file {values[name]} ({name})")
    for path in MODELS:
        if not path.is_file():
            raise BenchError(f"no compiled model {path}; run make model")
    return values


def compose(template, lines):
    """The template with lines put in after its title line."""
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    return title + "\n" + "".join(line + "\n" for line in lines) + body


def simulate(folder, name, text, outputs):
    """Run one deck in the bench folder; every output must be written afresh."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck.name} ended with code {result.returncode}")
    if not log.is_file():
        raise BenchError(f"ngspice {deck.name} wrote no log")
    for line in log.read_text().splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"{log.name}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BenchError(f"ngspice {deck.name} wrote no {output}")
    return log.read_text()


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError(f"the block run printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"the block run printed {name} = {match.group(1)}") from None


def parameters(fit, levels):
    tia, stage1, stage2, buffer = fit["tia"], fit["stage1"], fit["stage2"], fit["buffer"]
    values = {
        "tia_zt": tia["zt"], "tia_fp": tia["fp"], "tia_rin": tia["rin"],
        "tia_rin_hf": tia["rin_hf"], "tia_fboost": tia["fboost"], "tia_cin": tia["cin"],
        "stage1_gain": stage1["gain"], "stage1_fn": stage1["fn"], "stage1_q": stage1["q"],
        "stage2_gain": stage2["gain"], "stage2_fn": stage2["fn"], "stage2_q": stage2["q"],
        "stage_limit": stage1["limit"],
        "buf_gain": buffer["gain"], "buf_fp": buffer["fp"], "buf_rout": buffer["rout"],
    }
    values.update(levels)
    return [f".param {name} = {value:.8g}" for name, value in values.items()]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    kit = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
           f".include {ROOT / 'cells' / 'receiver.spice'}"]

    # Transistor blocks and chain
    log = simulate(folder, "blocks", compose(ROOT / "model" / "blocks.sp", kit), ["blocks_ac.txt"])
    levels = {name: echoed(log, name) for name in ("tia_cm_v", "la_cm_v", "buf_cm_v")}
    simulate(folder, "limit",
             compose(ROOT / "model" / "limit.sp", kit + [f".param tia_cm_v = {levels['tia_cm_v']:.6g}"]),
             ["la_dc.txt"])

    # Fit
    fit = model_fit.fit_blocks(folder / "blocks_ac.txt", folder / "la_dc.txt")

    # Model chain
    bits = lead_in(LEAD) + prbs(ORDER, BITS)
    points = pwl_points(bits, START, UNIT, EDGE, -SWING, SWING, steady=0.0)
    points.append((DATA_STOP, points[-1][1]))
    (folder / "prbs15.txt").write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in points))
    lines = [".control"] + [f"pre_osdi {path}" for path in MODELS] + [".endc",
             f".param vdd = {float(env['SIGNOFF_VDD']):.6g}"]
    lines += parameters(fit, levels)
    lines += [f".csparam data_stop = {DATA_STOP:.9g}", f".csparam data_step = {STEP_MAX:.6g}"]
    simulate(folder, "chain", compose(ROOT / "model" / "chain.sp", lines),
             ["model_ac.txt", "model_eye.txt"])

    # Agreement with the transistors
    frequency, vectors = model_fit.read_table(folder / "model_ac.txt", ["chain"], complex_values=True)
    if len(frequency) != len(fit["frequency"]) or not np.allclose(frequency, fit["frequency"], rtol=1e-6):
        raise BenchError("the model and transistor sweeps differ")
    model = vectors["chain"]
    zt_dbohm, bw = model_fit.bandwidth(frequency, model)
    error = model_fit.gain_error(frequency, model, fit["chain"], 1e6, fit["chain_bandwidth"])

    # Eye
    time, value = read_waveform(folder / "model_eye.txt")
    height, _ = eye(time, value, prbs(ORDER, BITS), PATTERN_START, UNIT, LATENCY)

    results = {
        "gain_error_db": error,
        "zt_dbohm": zt_dbohm,
        "bw_mhz": bw / 1e6,
        "rx_zt_dbohm": fit["chain_db"],
        "rx_bw_mhz": fit["chain_bandwidth"] / 1e6,
        "eye_prbs15_mv": height * 1e3,
    }
    results.update(model_fit.figures(fit))
    return results


def main():
    try:
        results = run()
    except (BenchError, model_fit.FitError, EyeError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
