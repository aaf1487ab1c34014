# ============================================================================
# test_offset_groups.py Group switching of mismatch and the offset breakdown
# ============================================================================

import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import offset_groups  # noqa: E402

NETLIST = """\
.subckt rgc_half VDD VSS NB IN OUT LB LG ST PDH
XRD VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=12
XMS IN NB VSS VSS sky130_fd_pr__nfet_01v8 w=23.1 l=2 nf=6
+ ad=3.35 as=4.47 pd=24.8 ps=33.1
.ends rgc_half
.subckt limiting_amp VDD VSS NB INP INN OUTP OUTN
X0 xstage1_tail1 INN x1p VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X71 VDD x1n VSS sky130_fd_pr__res_high_po_1p41 l=3
X2 xstage2_tail2 NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 as=0.145 pd=1.29 ps=1.29 w=1 l=0.5 m=192
.ends limiting_amp
"""


def lines_of(text, name):
    return [line for line in text.split("\n") if line.startswith(name + " ")]


def test_groups_by_name_and_net():
    assert offset_groups.classify("rgc_half", "XMS IN NB VSS VSS sky130_fd_pr__nfet_01v8".split()) == "tia_sinks"
    assert offset_groups.classify("rgc_half", "XRD VDD OUT VSS sky130_fd_pr__res_high_po".split()) == "rd_pair"
    assert offset_groups.classify("limiting_amp", "X0 t INN x1p VSS sky130_fd_pr__nfet_01v8".split()) == "la_pair1"
    assert offset_groups.classify("limiting_amp", "X9 t midp x2n VSS sky130_fd_pr__nfet_01v8".split()) == "la_pair2"
    assert offset_groups.classify("limiting_amp", "X71 VDD x1n VSS sky130_fd_pr__res_high_po_1p41".split()) == "la_xload1"
    assert offset_groups.classify("limiting_amp", "X37 OUTP x2n VSS sky130_fd_pr__res_high_po_1p41".split()) == "la_rest"


def test_only_the_kept_group_draws():
    text, counts = offset_groups.quieten(NETLIST, ["tia_sinks"])
    assert "quiet_" not in lines_of(text, "XMS")[0]
    assert "quiet_sky130_fd_pr__res_high_po " in lines_of(text, "XRD")[0]
    assert "quiet_sky130_fd_pr__nfet_01v8 " in lines_of(text, "X0")[0]
    assert "quiet_sky130_fd_pr__nfet_01v8 " in lines_of(text, "X2")[0]
    assert text.count(".subckt quiet_sky130_fd_pr__nfet_01v8 ") == 1
    assert "mismatch_factor=0" in text
    assert counts["tia_sinks"] == 1 and counts["la_pair1"] == 1 and counts["la_rest"] == 1


def test_keeping_every_group_changes_nothing():
    text, _ = offset_groups.quieten(NETLIST, offset_groups.GROUPS)
    assert text.rstrip("\n") == NETLIST.rstrip("\n")


def test_sigma_of_known_samples():
    assert offset_groups.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.1547, abs=1e-4)
    assert offset_groups.sigma([5.0, 7.0]) == pytest.approx(1.4142, abs=1e-4)


@pytest.mark.parametrize("order", [("la", "tia"), ("tia", "la")])
def test_shares_in_either_order(order):
    sigmas = {name: {"la": 2.0, "tia": 1.0}[name] for name in order}
    share = offset_groups.shares(sigmas)
    assert share["la"] == pytest.approx(0.8)
    assert share["tia"] == pytest.approx(0.2)


def test_unknown_group_and_device_fail():
    with pytest.raises(offset_groups.GroupError):
        offset_groups.quieten(NETLIST, ["sinks"])
    with pytest.raises(offset_groups.GroupError):
        offset_groups.classify("mystery", "X1 a b c d sky130_fd_pr__nfet_01v8".split())
    with pytest.raises(offset_groups.GroupError):
        offset_groups.quieten("* nothing here\n", ["tia_sinks"])


@pytest.mark.parametrize("log", ["", "untrimmed_ua = \n", "untrimmed_ua = 1.0\nuntrimmed_ua = 2.0\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(offset_groups.GroupError):
        offset_groups.read_figure(log)
