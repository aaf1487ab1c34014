# ============================================================================
# test_model_bench.py   Deck assembly, printed levels and the PRBS15 record
# ============================================================================

import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import model_bench  # noqa: E402


def test_lines_go_in_after_the_title(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\n* banner\nV1 a 0 1\n.end\n")
    text = model_bench.compose(template, [".include kit.spice", ".param x = 1"])
    assert text.splitlines() == ["title line", ".include kit.spice", ".param x = 1", "* banner",
                                 "V1 a 0 1", ".end"]


def test_printed_level_is_read():
    log = "Note: something\ntia_cm_v = 1.35917\nla_cm_v = 1.50807\n"
    assert model_bench.echoed(log, "tia_cm_v") == pytest.approx(1.35917)
    assert model_bench.echoed(log, "la_cm_v") == pytest.approx(1.50807)


@pytest.mark.parametrize("log", ["la_cm_v = 1.5\n", "tia_cm_v = \n", "tia_cm_v = 1.3x\n"])
def test_missing_or_garbled_level_fails(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log, "tia_cm_v")


def test_record_covers_the_eye_search():
    last_sample = model_bench.PATTERN_START + (model_bench.BITS + model_bench.LATENCY) * model_bench.UNIT
    assert model_bench.DATA_STOP > last_sample
    assert model_bench.PATTERN_START == pytest.approx(model_bench.START + 16 * 2e-9)


@pytest.mark.parametrize("line", [
    "Error: RHS \"v(x)\" invalid",
    "Fatal error: detected during BSIM4v5.5.0 parameter checking",
    "ac simulation(s) aborted",
    "Warning from checkvalid: vector tiap_t is not available or has zero length.",
])
def test_error_lines_are_caught(line):
    assert model_bench.ERROR_LINE.search(line)


def test_quiet_lines_pass():
    for line in ["Note: Starting dynamic gmin stepping", "No. of Data Rows : 173",
                 "Warning: xtia_t.xdum.xdw:ndiode: IKR too small - model effect disabled!"]:
        assert not model_bench.ERROR_LINE.search(line)
