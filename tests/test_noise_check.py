# ============================================================================
# test_noise_check.py   Silent poly resistors of a noise run
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import noise_check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise_check"


def run(noise, netlist="run.sp"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "noise_check.py"),
                           "--netlist", str(CASES / netlist), "--noise", str(CASES / noise)],
                          capture_output=True, text=True)


def test_every_poly_resistor_found_through_the_hierarchy():
    paths = noise_check.poly_paths(noise_check.read_netlist(CASES / "run.sp"))
    assert sorted(paths) == ["xdut.xload", "xdut.xstage.x37", "xdut.xstage.xrr"]


def test_noisy_netlist_has_no_silent_resistor():
    result = run("noisy.txt")
    assert result.returncode == 0
    assert "poly_resistors = 3" in result.stdout
    assert "silent_resistors = 0" in result.stdout


@pytest.mark.parametrize("case, name", [("silent_fixed_width.txt", "xdut.xstage.x37"),
                                        ("missing_generic.txt", "xdut.xstage.xrr")])
def test_zero_or_missing_noise_is_silent(case, name):
    result = run(case)
    assert result.returncode == 0
    assert "silent_resistors = 1" in result.stdout
    assert f"{name} makes no noise" in result.stderr


def test_prefix_of_another_name_does_not_count():
    totals = {"xdut.xstage.x370.rbody_thermal": 1e-5}
    assert noise_check.silent(["xdut.xstage.x37"], totals) == ["xdut.xstage.x37"]


@pytest.mark.parametrize("noise, netlist", [("garbled.txt", "run.sp"), ("no_resistors.txt", "run.sp"),
                                            ("absent.txt", "run.sp"), ("noisy.txt", "absent.sp")])
def test_garbled_or_missing_input_fails(noise, netlist):
    result = run(noise, netlist)
    assert result.returncode != 0
    assert "silent_resistors" not in result.stdout


def test_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.subckt a x y\nX1 x y 0 sky130_fd_pr__res_high_po w=1 l=2\n")
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.poly_paths(noise_check.read_netlist(deck))
