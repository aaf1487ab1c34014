# ============================================================================
# test_node_range.py    Node voltage range of a record
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import node_range  # noqa: E402


def record(columns, time=(0.0, 1e-9, 2e-9, 3e-9)):
    """wrdata text with a header, as ngspice writes it for `all`."""
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for index, moment in enumerate(time):
        lines.append(" ".join([f"{moment:.8e}"] + [f"{columns[name][index]:.8e}" for name in columns]))
    return "\n".join(lines) + "\n"


# VDD dips to 1.70 V at 2 ns, where node b stands at 1.95 V: 250 mV over it.
# Node a reaches 1.90 V while VDD is 1.80 V: only 100 mV over.
COLUMNS = {
    "vdd": [1.80, 1.80, 1.70, 1.80],
    "a": [0.50, 1.90, 0.40, 0.50],
    "b": [1.00, 1.00, 1.95, 1.00],
    "xdut.d0": [0.30, -0.40, 0.30, 0.30],
    "c": [0.20, 0.20, 0.20, -0.15],
    "time": [0.0, 1e-9, 2e-9, 3e-9],
    "vdd#branch": [-5.0, -5.0, -5.0, 9.0],
}


def found_for(tmp_path, columns):
    path = tmp_path / "nodes.txt"
    path.write_text(record(columns))
    time, nodes, voltages = node_range.read_nodes(path)
    return node_range.node_range(time, nodes, voltages)


def test_lowest_node_and_excess_follow_the_supply_point_by_point(tmp_path):
    found = found_for(tmp_path, COLUMNS)
    assert found["low_v"] == pytest.approx(-0.40)
    assert found["low_node"] == "xdut.d0"
    assert found["low_time"] == pytest.approx(1e-9)
    # b over the dipped supply wins against a's higher absolute voltage
    assert found["over_v"] == pytest.approx(0.25)
    assert found["over_node"] == "b"
    assert found["over_time"] == pytest.approx(2e-9)


def test_column_order_does_not_pick_the_worst(tmp_path):
    reordered = dict(reversed(list(COLUMNS.items())))
    found = found_for(tmp_path, reordered)
    assert (found["low_node"], found["over_node"]) == ("xdut.d0", "b")
    assert found["low_v"] == pytest.approx(-0.40)
    assert found["over_v"] == pytest.approx(0.25)


def test_branch_currents_and_repeated_time_are_left_out(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(record(COLUMNS))
    _, nodes, voltages = node_range.read_nodes(path)
    assert "vdd#branch" not in nodes and "time" not in nodes
    assert voltages.shape == (4, 5)


def test_instance_keeps_its_nodes_and_pins_alone(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(record(COLUMNS))
    _, nodes, _ = node_range.read_nodes(path, instance="xdut", pins=["a"])
    assert nodes == ["vdd", "a", "xdut.d0"]
    with pytest.raises(node_range.RangeError):
        node_range.read_nodes(path, instance="xdut", pins=["a", "outp"])


def test_all_nodes_below_the_supply_give_zero_excess(tmp_path):
    columns = {"vdd": [1.8] * 4, "a": [0.3, 0.2, 0.1, 0.05]}
    found = found_for(tmp_path, columns)
    assert found["over_v"] == pytest.approx(0.0)
    assert found["low_v"] == pytest.approx(0.05)


def test_command_prints_millivolts(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(record(COLUMNS))
    result = subprocess.run([sys.executable, str(TOOLS / "node_range.py"), "--file", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "node_low_mv = -400.000" in result.stdout
    assert "node_over_vdd_mv = 250.000" in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "time vdd a\n",
    "vdd a\n1 2\n3 4\n5 6\n",
    "time vdd a\n0 1.8 0.1\n1e-9 1.8\n2e-9 1.8 0.2\n",
    "time vdd a\n0 1.8 0.1\n1e-9 1.8 x\n2e-9 1.8 0.2\n",
    "time vdd a\n0 1.8 0.1\n1e-9 1.8 nan\n2e-9 1.8 0.2\n",
    "time vdd a\n2e-9 1.8 0.1\n1e-9 1.8 0.1\n3e-9 1.8 0.2\n",
    "time a b\n0 1.8 0.1\n1e-9 1.8 0.1\n2e-9 1.8 0.2\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(node_range.RangeError):
        node_range.read_nodes(path)


def test_command_fails_without_its_record(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "node_range.py"), "--file", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no record file" in result.stderr
