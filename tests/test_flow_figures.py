# ============================================================================
# test_flow_figures.py  Figures of the routed offset_cal from its reports
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_flow"


@pytest.fixture
def run(tmp_path):
    """A copy of the recorded reports, laid out as run.sh leaves them."""
    timing = tmp_path / "timing"
    timing.mkdir()
    for name in ("slow.setup.rpt", "slow.hold.rpt", "fast.setup.rpt", "fast.hold.rpt",
                 "slow.code.rpt", "slow.check_setup.rpt", "fast.check_setup.rpt",
                 "typical.power.rpt", "fast_hot.power.rpt"):
        shutil.copy(CASES / name, timing / name)
    shutil.copy(CASES / "route_drc.rpt", tmp_path / "route_drc.rpt")
    shutil.copy(CASES / "route.log", tmp_path / "route.log")
    return tmp_path


def figures(run):
    return flow_figures.figures(run / "timing", run / "route_drc.rpt", run / "route.log")


def write_slack(run, corner, kind, value):
    name = "setup" if kind == "max" else "hold"
    (run / "timing" / f"{corner}.{name}.rpt").write_text(f"worst slack {kind} {value:.4f}\n")


def power_report(supply, internal, switching, leakage, total=None):
    total = internal + switching + leakage if total is None else total
    return (f"supply_v {supply}\n"
            "Group                    Internal    Switching      Leakage        Total\n"
            "                            Power        Power        Power        Power (Watts)\n"
            "------------------------------------------------------------------------\n"
            f"Clock                {internal:e} {switching:e} {leakage:e} {total:e} 100.0%\n"
            "------------------------------------------------------------------------\n"
            f"Total                {internal:e} {switching:e} {leakage:e} {total:e} 100.0%\n")


def code_report(arrivals):
    rows = [f"code[{bit}] (output)                        1.5000    {arrival:.4f}    "
            f"{1.5 - arrival:.4f} (MET)" for bit, arrival in arrivals]
    return "max_delay/setup group clk\n\n" + "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_recorded_run(run):
    result = figures(run)
    assert result["setup_slack_ns"] == pytest.approx(0.0486)
    assert result["hold_slack_ns"] == pytest.approx(0.2106)
    assert result["code_clock_to_output_ns"] == pytest.approx(1.4514)
    assert result["violations"] == 0
    assert result["setup_slack_slow_ns"] == pytest.approx(0.0486)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.0107)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.7032)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.2106)


def test_printed_lines(run, capsys):
    status = flow_figures.main(["--timing", str(run / "timing"),
                                "--drc-report", str(run / "route_drc.rpt"),
                                "--route-log", str(run / "route.log")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 0.0486" in printed
    assert "code_clock_to_output_ns = 1.4514" in printed
    assert "violations = 0" in printed
    assert "pd_current_ua = 1.4696" in printed
    assert "pd_current_hot_ua = 2.3772" in printed


def test_recorded_power(run):
    result = figures(run)
    assert result["pd_current_ua"] == pytest.approx(2.645275e-06 / 1.80 * 1e6, rel=1e-6)
    assert result["pd_current_hot_ua"] == pytest.approx(4.635605e-06 / 1.95 * 1e6, rel=1e-6)


def test_power_known_answer(run):
    (run / "timing" / "typical.power.rpt").write_text(power_report(1.8, 1.0e-6, 0.5e-6, 0.3e-6))
    (run / "timing" / "fast_hot.power.rpt").write_text(power_report(1.95, 3.0e-6, 0.0, 0.9e-6))
    result = figures(run)
    assert result["pd_current_ua"] == pytest.approx(1.0)
    assert result["pd_current_hot_ua"] == pytest.approx(2.0)


def test_first_pass_violations():
    report = (CASES / "route_drc_first_pass.rpt").read_text()
    log = (CASES / "route_first_pass.log").read_text()
    assert flow_figures.count_route_violations(report, log) == 78


# ----------------------------------------------------------------------------
# Worst of both corners, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, worst", [(0.3, 1.2, 0.3), (1.2, 0.3, 0.3), (-0.2, 0.4, -0.2)])
def test_worst_setup(run, slow, fast, worst):
    write_slack(run, "slow", "max", slow)
    write_slack(run, "fast", "max", fast)
    assert figures(run)["setup_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("slow, fast, worst", [(0.15, 0.6, 0.15), (0.6, 0.15, 0.15), (0.4, -0.05, -0.05)])
def test_worst_hold(run, slow, fast, worst):
    write_slack(run, "slow", "min", slow)
    write_slack(run, "fast", "min", fast)
    assert figures(run)["hold_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("late_bit", [0, 5])
def test_latest_code_bit(run, late_bit):
    arrivals = [(bit, 2.1 if bit == late_bit else 0.9 + 0.05 * bit) for bit in range(6)]
    (run / "timing" / "slow.code.rpt").write_text(code_report(arrivals))
    assert figures(run)["code_clock_to_output_ns"] == pytest.approx(2.1)


# ----------------------------------------------------------------------------
# Missing or garbled reports fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["slow.setup.rpt", "fast.hold.rpt", "slow.code.rpt",
                                  "fast.check_setup.rpt"])
def test_missing_timing_report(run, name):
    (run / "timing" / name).unlink()
    with pytest.raises(flow_figures.FlowReportError):
        figures(run)


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max\n",
                                  "worst slack min 0.2000\n",
                                  "worst slack max 0.1000\nworst slack max 0.2000\n"])
def test_garbled_setup_slack(run, text):
    (run / "timing" / "slow.setup.rpt").write_text(text)
    with pytest.raises(flow_figures.FlowReportError):
        figures(run)


def test_missing_code_bit(run):
    arrivals = [(bit, 1.0) for bit in range(5)]
    (run / "timing" / "slow.code.rpt").write_text(code_report(arrivals))
    with pytest.raises(flow_figures.FlowReportError, match="missing \\[5\\]"):
        figures(run)


def test_repeated_code_bit(run):
    arrivals = [(bit, 1.0) for bit in range(6)] + [(2, 1.2)]
    (run / "timing" / "slow.code.rpt").write_text(code_report(arrivals))
    with pytest.raises(flow_figures.FlowReportError, match="twice"):
        figures(run)


def test_garbled_code_row(run):
    text = (CASES / "slow.code.rpt").read_text().replace("1.4514", "1.45x4")
    (run / "timing" / "slow.code.rpt").write_text(text)
    with pytest.raises(flow_figures.FlowReportError, match="unreadable"):
        figures(run)


def test_unconstrained_design_fails(run):
    (run / "timing" / "slow.check_setup.rpt").write_text(
        "Warning: There is 1 input port missing set_input_delay.\n  comp\n")
    with pytest.raises(flow_figures.FlowReportError, match="check_setup"):
        figures(run)


def test_missing_drc_report(run):
    (run / "route_drc.rpt").unlink()
    with pytest.raises(flow_figures.FlowReportError, match="missing"):
        figures(run)


def test_drc_report_against_log():
    report = (CASES / "route_drc_first_pass.rpt").read_text()
    with pytest.raises(flow_figures.FlowReportError, match="78"):
        flow_figures.count_route_violations(report, (CASES / "route.log").read_text())
    with pytest.raises(flow_figures.FlowReportError, match="no violation count"):
        flow_figures.count_route_violations(report, "")


@pytest.mark.parametrize("text", ["garbage\n",
                                  "\tsrcs: net:_001_\n",
                                  "violation type: Short\n\tsrcs: net:_001_ net:_002_\n"])
def test_garbled_drc_report(text):
    with pytest.raises(flow_figures.FlowReportError):
        flow_figures.count_route_violations(text, "[INFO DRT-0199]   Number of violations = 1.\n")


@pytest.mark.parametrize("name", ["typical.power.rpt", "fast_hot.power.rpt"])
def test_missing_power_report(run, name):
    (run / "timing" / name).unlink()
    with pytest.raises(flow_figures.FlowReportError, match="missing"):
        figures(run)


@pytest.mark.parametrize("text", [
    "",
    power_report(1.8, 1e-6, 0.0, 1e-9).replace("supply_v 1.8\n", ""),
    "supply_v 1.8\n" + power_report(1.8, 1e-6, 0.0, 1e-9),
    power_report(1.8, 1e-6, 0.0, 1e-9).replace("Group ", "Groups "),
    power_report(1.8, 1e-6, 0.0, 1e-9, total=2e-6),
    power_report(1.8, 1e-6, 0.0, 1e-9).replace("Total                1.000000e-06 ", "Total                "),
    power_report(0.0, 1e-6, 0.0, 1e-9),
    power_report(1.8, 0.0, 0.0, 0.0),
    power_report(1.8, 1e-6, 0.0, 1e-9).replace("Total                1.000000e-06", "Total                nan"),
])
def test_garbled_power_report(run, text):
    (run / "timing" / "typical.power.rpt").write_text(text)
    with pytest.raises(flow_figures.FlowReportError):
        figures(run)
