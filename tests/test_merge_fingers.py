# ============================================================================
# test_merge_fingers.py  Mirror fingers merged from a small extraction
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import merge_fingers  # noqa: E402

FET = "sky130_fd_pr__nfet_01v8"
NETLIST = f"""* cell, extracted by Magic
.subckt cell VDD VSS NB IN OUT
X0 TAIL NB VSS VSS {FET} ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.5
X1 VSS NB TAIL VSS {FET} ad=0.5 pd=5 as=0.1 ps=1 w=1 l=0.5
X2 TAIL NB VSS VSS {FET} ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.5
X3 OUT NB VSS VSS {FET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X4 TAIL NB VSS VSS {FET} ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5
X5 OUT IN TAIL VSS {FET} ad=0.2 pd=2 as=0.2 ps=2 w=3 l=0.15
X6 OUT IN TAIL VSS {FET} ad=0.2 pd=2 as=0.2 ps=2 w=3 l=0.15
X7 VSS VSS VSS VSS {FET} ad=0.1 pd=1 as=9 ps=90 w=1 l=0.5
X8 TAIL TAIL TAIL VSS {FET} ad=0.5 pd=5 as=20 ps=170 w=3 l=0.15
X9 VDD OUT VSS sky130_fd_pr__res_high_po_1p41 l=24
X10 VDD TAIL VSS sky130_fd_pr__res_high_po_2p85 l=1.5
X11 IN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=3
X12 VDD IN VSS sky130_fd_pr__res_high_po w=0.69 l=5.9
C0 OUT VSS 1.5f
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_copies():
    merged = merge_fingers.merge(NETLIST, {"NB"})
    lines = devices(merged)
    tail = [line for line in lines if "m=3" in line]
    assert len(tail) == 1
    # X1 is turned round, so its 0.5 um2 on VSS adds to the source side: 1.0 over 3
    assert tail[0].startswith(f"X0 TAIL NB VSS VSS {FET} ad=0.1 as=0.333333 pd=1 ps=3.33333 ")
    assert tail[0].endswith("w=1 l=0.5 m=3 mult=3")


def test_copies_scale_their_one_mismatch_draw():
    # ngspice draws once for all m copies, so mult must equal m on every merged line
    for line in devices(merge_fingers.merge(NETLIST, {"NB"})):
        if " m=" in line:
            copies = line.split(" m=")[1].split()[0]
            assert f" mult={copies}" in line


def test_other_nets_sizes_and_gates_stay_apart():
    lines = devices(merge_fingers.merge(NETLIST, {"NB"}))
    assert any(line.startswith("X3 OUT NB VSS") and line.endswith("m=1 mult=1") for line in lines)
    assert any(line.startswith("X4 TAIL NB VSS") and "w=2" in line and line.endswith("m=1 mult=1") for line in lines)
    # Signal devices keep a mismatch draw each
    assert [line.split()[0] for line in lines if " IN " in line and "fet" in line] == ["X5", "X6"]
    assert not any("m=" in line for line in lines if " IN " in line)


def test_shorted_dummies_drop_and_capacitors_stay():
    merged = merge_fingers.merge(NETLIST, {"NB"})
    assert "X7" not in merged
    assert "C0 OUT VSS 1.5f" in merged
    assert merged.index("m=3") < merged.index(".ends cell")


def test_dummy_on_a_tail_keeps_its_junctions():
    lines = devices(merge_fingers.merge(NETLIST, {"NB"}))
    assert f"X8 TAIL TAIL TAIL VSS {FET} ad=0.5 pd=5 as=20 ps=170 w=3 l=0.15" in lines


def test_fixed_width_resistors_become_the_generic_model():
    lines = devices(merge_fingers.merge(NETLIST, {"NB"}))
    assert "X9 VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=24" in lines
    assert "X10 VDD TAIL VSS sky130_fd_pr__res_high_po w=2.85 l=1.5" in lines
    assert "X11 IN OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3" in lines
    assert "X12 VDD IN VSS sky130_fd_pr__res_high_po w=0.69 l=5.9" in lines
    assert not any("_po_" in line for line in lines)


@pytest.mark.parametrize("line", ["X9 A B VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=24",
                                  "X9 A B VSS sky130_fd_pr__res_high_po_1p41"])
def test_fixed_width_resistor_with_other_parameters_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(f".subckt x A B\n{line}\n.ends x\n", {"NB"})


def test_no_named_gate_merges_nothing():
    lines = devices(merge_fingers.merge(NETLIST, {"PB"}))
    assert len(lines) == 12
    assert not any("m=" in line for line in lines)


@pytest.mark.parametrize("text", [
    "X0 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends x\n",
    f".subckt x A\nX0 A NB C D {FET} w=1\n.ends x\n",
    f".subckt x A\nX0 A NB C D {FET} w=1 l=0.5 m=2\n.ends x\n",
    f".subckt x A\nX0 A NB C D {FET} w=1\n+ l=0.5\n.ends x\n",
])
def test_garbled_extraction_fails(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text, {"NB"})


def test_command_fails_without_its_input(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice"), "--gate", "NB"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
