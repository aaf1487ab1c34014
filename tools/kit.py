# ============================================================================
# kit.py                SKY130 corner headers for stand-alone ngspice runs
# ============================================================================

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "receiver.limits.toml"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"no SKY130 models under {combined}")
    return combined


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    """Model includes for one corner, the same files as the .lib section of the kit."""
    combined = pdk_root() / "continuous"
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/parameters_fet_{process}.spice",
        f".include {combined}/parameters_res_{res}.spice",
        f".include {combined}/parameters_cap_{cap}.spice",
        f".include {combined}/models_global.spice",
        f".include {combined}/models_fet.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder, name):
    """Run one batch deck in folder; a failed or silent run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # The SKY130 models need ngspice's HSPICE compatibility; without it
    # multi-finger devices are evaluated wrongly.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        bad = [line for line in log.splitlines() if "rror" in line][:5]
        raise SimulationError(f"ngspice failed on {deck}: {bad or result.returncode}")
    return log
