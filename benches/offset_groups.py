#!/usr/bin/env python3
# ============================================================================
# offset_groups.py      Untrimmed offset with one device group mismatched
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT_MODELS = (
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__res_high_po_0p35",
    "sky130_fd_pr__res_high_po_0p69",
    "sky130_fd_pr__res_high_po_1p41",
    "sky130_fd_pr__res_high_po_2p85",
    "sky130_fd_pr__res_high_po_5p73",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__res_generic_po",
    "sky130_fd_pr__cap_mim_m3_1",
)

GROUPS = (
    "tia_sinks", "rd_pair", "tia_rest",
    "la_pair1", "la_pair2", "la_xload1", "la_xload2", "la_tz_pairs", "la_rest",
    "dac", "bias", "comp_buffer",
)

# Each wrapper shadows the kit's global mismatch_factor, so its device keeps
# the nominal model while every other device draws as usual.
QUIET = {
    "fet": (".subckt quiet_{model} d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1 mismatch_factor=0\n"
            "x1 d g s b {model} w={{w}} l={{l}} nf={{nf}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}} mult={{mult}}\n"
            ".ends\n"),
    "res3": (".subckt quiet_{model} r0 r1 b w=1 l=1 mult=1 mismatch_factor=0\n"
             "x1 r0 r1 b {model} w={{w}} l={{l}} mult={{mult}}\n"
             ".ends\n"),
    "fixed": (".subckt quiet_{model} r0 r1 b l=1 mult=1 mismatch_factor=0\n"
              "x1 r0 r1 b {model} l={{l}} mult={{mult}}\n"
              ".ends\n"),
    "res2": (".subckt quiet_{model} r0 r1 w=1 l=1 mult=1 mismatch_factor=0\n"
             "x1 r0 r1 {model} w={{w}} l={{l}} mult={{mult}}\n"
             ".ends\n"),
    "cap": (".subckt quiet_{model} c0 c1 w=1 l=1 mult=1 mismatch_factor=0\n"
            "x1 c0 c1 {model} w={{w}} l={{l}} mult={{mult}}\n"
            ".ends\n"),
}


# The start-up lines that signoff gives its own runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class GroupError(RuntimeError):
    pass


def wrapper_kind(model):
    if "fet" in model:
        return "fet"
    if model.startswith("sky130_fd_pr__res_high_po_"):
        return "fixed"
    if model == "sky130_fd_pr__res_high_po":
        return "res3"
    if model == "sky130_fd_pr__res_generic_po":
        return "res2"
    return "cap"


def device_model(tokens):
    for token in tokens[1:]:
        if token.lower() in KIT_MODELS:
            return token.lower()
    return None


def classify(subckt, tokens):
    """Group of one kit device, from its subcircuit, name and nets."""
    name = tokens[0].lower()
    model = device_model(tokens)
    nets = [token.lower() for token in tokens[1:tokens.index(next(t for t in tokens if t.lower() == model))]]
    subckt = subckt.lower()
    if subckt == "rgc_half":
        return {"xms": "tia_sinks", "xrd": "rd_pair"}.get(name, "tia_rest")
    if subckt.startswith("tia"):
        return "tia_rest"
    if subckt == "trim_dac":
        return "dac"
    if subckt.startswith("bias"):
        return "bias"
    if subckt in ("comparator", "output_buffer", "buffer_sink_row"):
        return "comp_buffer"
    if subckt == "limiting_amp":
        if "fet" in model:
            gate = nets[1]
            if gate in ("inp", "inn"):
                return "la_pair1"
            if gate in ("midp", "midn"):
                return "la_pair2"
            if gate in ("x1p", "x1n", "x2p", "x2n"):
                return "la_tz_pairs"
            return "la_rest"
        if "res" in model and "vdd" in nets[:2]:
            if {"x1p", "x1n"} & set(nets[:2]):
                return "la_xload1"
            if {"x2p", "x2n"} & set(nets[:2]):
                return "la_xload2"
        return "la_rest"
    raise GroupError(f"device {tokens[0]} in subcircuit {subckt} belongs to no group")


def quieten(netlist, keep):
    """Netlist with every kit device outside the groups in keep drawn without mismatch."""
    unknown = set(keep) - set(GROUPS)
    if unknown:
        raise GroupError(f"unknown groups {sorted(unknown)}")
    lines = netlist.split("\n")
    subckt = None
    used = set()
    counts = dict.fromkeys(GROUPS, 0)
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            subckt = tokens[1]
            continue
        if head == ".ends":
            subckt = None
            continue
        if not head.startswith("x") or subckt is None:
            continue
        model = device_model(tokens)
        if model is None:
            continue
        # Nets may run onto continuation lines, which carry only parameters here
        group = classify(subckt, tokens)
        counts[group] += 1
        if group in keep:
            continue
        lines[index] = re.sub(rf"(?<=\s){model}(?=\s|$)", f"quiet_{model}", line, count=1, flags=re.IGNORECASE)
        used.add(model)
    if sum(counts.values()) == 0:
        raise GroupError("the netlist holds no kit device")
    wrappers = "".join(QUIET[wrapper_kind(model)].format(model=model) for model in sorted(used))
    return "\n".join(lines) + "\n" + wrappers, counts


def sigma(values):
    if len(values) < 2:
        raise GroupError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def shares(sigmas):
    """Each group's share of the summed variance."""
    total = sum(value ** 2 for value in sigmas.values())
    if total <= 0:
        raise GroupError("no group gives any offset")
    return {group: value ** 2 / total for group, value in sigmas.items()}


def read_figure(log, name="untrimmed_ua"):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise GroupError(f"the run printed no single {name}")
    return float(found[0])


def run_one(folder, deck, seed):
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", deck, count=1, flags=re.MULTILINE)
    path = folder / f"run_{seed}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"run_{seed}.log").write_text(result.stdout + result.stderr)
    return read_figure(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="Untrimmed offset sigma with one device group mismatched at a time")
    parser.add_argument("--run", required=True, help="folder of one offset_chain sample from signoff sim")
    parser.add_argument("--out", required=True)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--groups", nargs="*", default=list(GROUPS))
    args = parser.parse_args()
    source = Path(args.run)
    try:
        deck = (source / "run.sp").read_text()
        cells = (source / "cells.spice").read_text()
        if not re.search(r"^\.option seed=\d+", deck, flags=re.MULTILINE):
            raise GroupError("the deck draws no mismatch (run signoff sim with --samples)")
        results = {}
        for group in ["all"] + args.groups:
            folder = Path(args.out) / group
            folder.mkdir(parents=True, exist_ok=True)
            keep = GROUPS if group == "all" else [group]
            text, counts = quieten(cells, keep)
            if group != "all" and counts[group] == 0:
                raise GroupError(f"group {group} holds no device")
            (folder / "cells.spice").write_text(text)
            (folder / ".spiceinit").write_text(SPICEINIT)
            with ThreadPoolExecutor(args.jobs) as pool:
                values = list(pool.map(lambda seed: run_one(folder, deck, seed), range(1, args.samples + 1)))
            results[group] = values
            mean = sum(values) / len(values)
            print(f"{group:12s} devices {counts.get(group, sum(counts.values())):4d}  sigma {sigma(values):.3f} uA"
                  f"  mean {mean:.3f} uA", flush=True)
    except (OSError, GroupError) as error:
        print(f"offset_groups: {error}", file=sys.stderr)
        return 1
    sigmas = {group: sigma(values) for group, values in results.items() if group != "all"}
    if not sigmas:
        return 0
    fraction = shares(sigmas)
    print(f"\n| Group | Sigma (uA) | Share of variance |\n|---|---|---|")
    for group in sorted(sigmas, key=sigmas.get, reverse=True):
        print(f"| {group} | {sigmas[group]:.3f} | {fraction[group] * 100:.1f}% |")
    print(f"| root sum of squares | {math.sqrt(sum(value ** 2 for value in sigmas.values())):.3f} | |")
    print(f"| all groups together | {sigma(results['all']):.3f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
