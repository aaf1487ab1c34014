# ============================================================================
# test_prbs.py          PRBS generator and stimulus edges
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import prbs  # noqa: E402


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits[:127])).split("0")) == 7


def test_prbs15_period():
    bits = prbs.prbs(15, 32767 + 20)
    assert bits[:20] == bits[32767:]
    assert sum(bits[:32767]) == 16384


def test_edges_are_centred_on_boundaries():
    points = prbs.pwl_points([0, 1, 1, 0], start=1e-9, unit=2e-9, edge=150e-12, low=2e-6, high=12e-6)
    assert points[1] == pytest.approx((3e-9 - 75e-12, 2e-6))
    assert points[2] == pytest.approx((3e-9 + 75e-12, 12e-6))
    assert points[3] == pytest.approx((7e-9 - 75e-12, 12e-6))
    assert points[4] == pytest.approx((7e-9 + 75e-12, 2e-6))


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs(9, 10)


def test_steady_level_leads_into_the_data():
    points = prbs.pwl_points([1, 0], start=100e-9, unit=2e-9, edge=150e-12, low=2e-6, high=12e-6,
                             steady=7e-6)
    assert points[:2] == [(0.0, 0.0), (20e-9, 7e-6)]
    assert points[2] == pytest.approx((100e-9 - 75e-12, 7e-6))
    assert points[3] == pytest.approx((100e-9 + 75e-12, 12e-6))


def test_zero_ramp_holds_the_steady_level_from_the_start():
    points = prbs.pwl_points([1, 0], 100e-9, 2e-9, 150e-12, 2e-6, 12e-6, steady=7e-6, ramp=0)
    assert points[0] == (0.0, 7e-6)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_parameter_levels_are_written_as_expressions():
    points = prbs.pwl_points([1, 0], 100e-9, 2e-9, 150e-12, "avg-swing/2", "avg+swing/2", steady="avg")
    line = prbs.source_line("Ipd", "vdd", "pd", points)
    assert line.startswith("Ipd vdd pd pwl(0.000000e+00 0.000000e+00 2.000000e-08 {avg} ")
    assert "{avg+swing/2}" in line and "{avg-swing/2}" in line
    assert line.index("{avg+swing/2}") < line.index("{avg-swing/2}")
