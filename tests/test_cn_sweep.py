# ============================================================================
# test_cn_sweep.py      C_N sweep figures and extrapolation
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cn_sweep  # noqa: E402


def test_device_share_of_a_straight_line():
    # 120 fF of device capacitance, 40 fF cancelled per unit of cn_scale
    device, share = cn_sweep.device_share(120 - 40 * 0.8, 120 - 40 * 1.25, 0.8, 1.25)
    assert device == pytest.approx(120)
    assert share == pytest.approx(70 / 120)


def test_swapped_or_negative_sweep_fails():
    with pytest.raises(ValueError):
        cn_sweep.device_share(70, 88, 1.25, 0.8)
    with pytest.raises(ValueError):
        cn_sweep.device_share(10, 100, 0.8, 1.25)


def test_figures_keep_each_printed_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 61.5\nx_net_ff = 80\npm_deg = 58.25\nrow text = words\n")
    found = cn_sweep.figures(log)
    assert found["pm_deg"] == [61.5, 58.25]
    assert found["x_net_ff"] == [80.0]
    assert "row" not in found


def test_scale_sets_the_stage_default():
    text = ".subckt ch_stage VDD VSS NB INP INN OUTP OUTN XP XN GP GN cn_scale=1\nxcnp XP OUTP cap w={1.5*cn_scale} l=1.5\n"
    scaled = cn_sweep.scale_stage(text, 0.8)
    assert ".subckt ch_stage VDD VSS NB INP INN OUTP OUTN XP XN GP GN cn_scale=0.8\n" in scaled
    assert "w={1.5*cn_scale}" in scaled
    assert cn_sweep.scale_stage(text, 1.25).splitlines()[0].endswith("cn_scale=1.25")


def test_scale_without_the_default_fails():
    with pytest.raises(ValueError):
        cn_sweep.scale_stage(".subckt ch_stage VDD VSS NB INP INN OUTP OUTN\n", 0.8)
    with pytest.raises(ValueError):
        cn_sweep.scale_stage(".subckt ch_stage A cn_scale=2\n", 0.8)
