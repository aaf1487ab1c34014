# ============================================================================
# test_crossed_table.py  Least and greatest figures over the crossings
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossed_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossed_table"


def test_least_and_greatest_with_their_crossings():
    table = crossed_table.extremes(crossed_table.read_values(CASES / "values.csv"))
    assert list(table) == ["eye", "power"]
    assert table["eye"] == ["mV", (303.5, "ss_lowrc_hot"), (1082, "ff_highrc_cold")]
    assert table["power"][1] == (10.9, "sf_cold")


@pytest.mark.parametrize("order", [[1.0, 2.0], [2.0, 1.0]])
def test_either_order_gives_the_same_extremes(order):
    entries = [("row", f"c{index}", value, "ns") for index, value in enumerate(order)]
    table = crossed_table.extremes(entries)
    assert table["row"][1][0] == 1.0 and table["row"][2][0] == 2.0
    assert table["row"][1][1] == f"c{order.index(1.0)}"


def test_markdown_line():
    lines = crossed_table.markdown("eye", {"eye": ["mV", (303.5, "ss_lowrc_hot"), (1082.0, "ff_highrc_cold")]})
    assert lines == ["| eye | eye | 303.5 (ss_lowrc_hot) | 1082 (ff_highrc_cold) | mV |"]


@pytest.mark.parametrize("name", ["garbled.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(crossed_table.TableError):
        crossed_table.read_values(CASES / name)
