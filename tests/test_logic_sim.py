# ============================================================================
# test_logic_sim.py     Summaries of the offset_cal benches
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_sim"
sys.path.insert(0, str(ROOT / "tools"))
import logic_sim  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_bench_counts():
    assert logic_sim.parse_bench(case("bench_pass.log")) == 0
    assert logic_sim.parse_bench(case("bench_fail.log")) == 2


def test_reset_counts_in_their_places():
    assert logic_sim.parse_reset(case("reset_pass.log")) == (0, 0)
    assert logic_sim.parse_reset(case("reset_fail.log")) == (3, 1)


@pytest.mark.parametrize("name", ["bench_crash.log", "bench_garbled.log", "bench_twice.log",
                                  "bench_miscount.log", "bench_empty.log", "reset_pass.log"])
def test_bad_bench_output_fails(name):
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.parse_bench(case(name))


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_overcount.log", "bench_pass.log"])
def test_bad_reset_output_fails(name):
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.parse_reset(case(name))


def test_empty_output_fails():
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.parse_bench("")
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.parse_reset("")


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def test_bench_without_summary_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_sim, "BENCHES", CASES)
    assert logic_sim.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_sim.main([str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_rtl_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_sim, "RTL", tmp_path / "offset_cal.sv")
    assert logic_sim.main([str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_cell_models_print_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_sim, "CELL_MODELS", tmp_path)
    assert logic_sim.main([str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""
