#!/usr/bin/env python3
# ============================================================================
# logic_sim.py          Run the offset_cal benches in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "offset_cal.sv"
BENCHES = ROOT / "benches" / "logic"
SHOWN_LINES = 20

# The clock gate is simulated from the kit's own functional model
CELL_MODELS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog")
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

BENCH_SUMMARY = re.compile(r"offset_cal_tb summary: failures (\d+) of (\d+) checks")
RESET_SUMMARY = re.compile(
    r"offset_cal_reset_tb summary: unknown_outputs (\d+) of (\d+) samples, "
    r"failures (\d+) of (\d+) checks"
)


class LogicSimError(RuntimeError):
    pass


def summary_line(text, prefix):
    """The single line of text that starts with prefix."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise LogicSimError(f"no line starting '{prefix}' in the simulator output")
    if len(lines) > 1:
        raise LogicSimError(f"{len(lines)} lines starting '{prefix}' in the simulator output")
    return lines[0]


def count_lines(text, prefix):
    return sum(1 for line in text.splitlines() if line.startswith(prefix))


def check_counts(name, counted, total, listed):
    """A count must lie within its total and match the lines listed."""
    if total == 0:
        raise LogicSimError(f"{name}: the bench checked nothing")
    if counted > total:
        raise LogicSimError(f"{name}: {counted} counted of only {total}")
    if listed != counted:
        raise LogicSimError(f"{name}: the summary gives {counted} and the output lists {listed}")


def parse_bench(text):
    """Failed checks of offset_cal_tb."""
    line = summary_line(text, "offset_cal_tb summary:")
    match = BENCH_SUMMARY.fullmatch(line)
    if not match:
        raise LogicSimError(f"unreadable summary: {line}")
    failures, checks = (int(group) for group in match.groups())
    check_counts("offset_cal_tb failures", failures, checks, count_lines(text, "FAIL "))
    return failures


def parse_reset(text):
    """Unknown outputs and failed checks of offset_cal_reset_tb."""
    line = summary_line(text, "offset_cal_reset_tb summary:")
    match = RESET_SUMMARY.fullmatch(line)
    if not match:
        raise LogicSimError(f"unreadable summary: {line}")
    unknown, samples, failures, checks = (int(group) for group in match.groups())
    check_counts("offset_cal_reset_tb unknown outputs", unknown, samples,
                 count_lines(text, "UNKNOWN "))
    check_counts("offset_cal_reset_tb failures", failures, checks, count_lines(text, "FAIL "))
    return unknown, failures


def run(command, log, cwd):
    """Run a tool with its output in log, and return that output."""
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicSimError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicSimError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, out):
    """Compile and run one bench, and return what vvp printed."""
    image = out / f"{top}.vvp"
    source = BENCHES / f"{top}.sv"
    cells = [CELL_MODELS / name for name in CELL_FILES]
    for path in (RTL, source, *cells):
        if not path.is_file():
            raise LogicSimError(f"missing {path}")
    libraries = [argument for path in cells for argument in ("-l", str(path))]
    run(["iverilog", "-g2012", "-Wall", *CELL_DEFINES, *libraries, "-o", str(image), "-s", top,
         str(RTL), str(source)],
        out / f"{top}.compile.log", out)
    return run(["vvp", "-n", str(image)], out / f"{top}.log", out)


def show_failures(text, top):
    listed = [line for line in text.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    for line in listed[:SHOWN_LINES]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(listed) > SHOWN_LINES:
        print(f"{top}: {len(listed) - SHOWN_LINES} more in {top}.log", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run the offset_cal benches in Icarus")
    parser.add_argument("out", nargs="?", help="run folder (default $SIGNOFF_DIR, else build/logic_sim)")
    args = parser.parse_args(argv)

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_sim")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = "/tmp"

    try:
        bench_text = simulate("offset_cal_tb", out)
        bench_failures = parse_bench(bench_text)
        reset_text = simulate("offset_cal_reset_tb", out)
        unknown, reset_failures = parse_reset(reset_text)
    except LogicSimError as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1

    show_failures(bench_text, "offset_cal_tb")
    show_failures(reset_text, "offset_cal_reset_tb")
    print(f"failures = {bench_failures + reset_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
