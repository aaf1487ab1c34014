# ============================================================================
# test_gmid.py          gm/ID tables against direct operating points
# ============================================================================

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gmid  # noqa: E402
from kit import SimulationError, corners, header, run_ngspice  # noqa: E402


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    gmid.build(["tt"], out)
    return out


def table_row(path, length, vgs):
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if float(row["l_um"]) == length and abs(float(row["vgs_v"]) - vgs) < 1e-6:
                return {key: float(value) for key, value in row.items()}
    raise AssertionError(f"no row at L {length} V_GS {vgs}")


def direct_point(tmp_path, device, length, vgs):
    model = gmid.DEVICES[device]
    corner = corners()["tt"]
    if device == "nfet":
        bias = [f"vg g 0 {vgs}", "vd d 0 0.9", f"xm d g 0 0 {model} w=2 l={length} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    else:
        bias = ["vtop top 0 1.8", f"vg g top {-vgs}", "vd d top -0.9",
                f"xm d g top top {model} w=2 l={length} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    deck = "\n".join(["* direct point", header(corner), *bias, ".control", "op",
                      f"print @m.xm.m{model}[id] @m.xm.m{model}[gm]", ".endc", ".end"]) + "\n"
    log = run_ngspice(deck, tmp_path, "point")
    values = {}
    for line in log.splitlines():
        if line.startswith("@m.xm."):
            name, value = line.split("=")
            values[name.split("[")[1].rstrip("] ")] = float(value)
    return abs(values["id"]), values["gm"]


@pytest.mark.parametrize("device,length,vgs", [("nfet", 0.15, 0.8), ("nfet", 1.0, 0.6), ("pfet", 0.5, 1.2)])
def test_table_matches_operating_point(tables, tmp_path, device, length, vgs):
    row = table_row(tables / f"tt_{device}.csv", length, vgs)
    current, gm = direct_point(tmp_path, device, length, vgs)
    assert row["id_per_w_ua_um"] == pytest.approx(current / 2 * 1e6, rel=0.01)
    assert row["gm_id"] == pytest.approx(gm / current, rel=0.01)


def test_gm_id_falls_with_gate_voltage(tables):
    low = table_row(tables / "tt_nfet.csv", 0.5, 0.5)
    high = table_row(tables / "tt_nfet.csv", 0.5, 1.0)
    assert low["gm_id"] > 2 * high["gm_id"]
    assert high["id_per_w_ua_um"] > 10 * low["id_per_w_ua_um"]


def test_delay_table(tables):
    # 56.5 ps falling and 68.9 ps rising at tt (make gmid); half or twice either fails
    with open(tables / "delay.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["corner"] for row in rows] == ["tt"]
    fall, rise = float(rows[0]["fo4_fall_ps"]), float(rows[0]["fo4_rise_ps"])
    assert 40 < fall < 80
    assert 45 < rise < 100
    # The PMOS at twice the NMOS width is still the weaker side
    assert rise > fall


def test_delay_parse_converts_seconds():
    figures = gmid.parse_delay("fo4_fall_ps = 5.65e-11\nfo4_rise_ps = 6.89e-11\n")
    assert figures["fo4_fall_ps"] == pytest.approx(56.5)
    assert figures["fo4_rise_ps"] == pytest.approx(68.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no table"):
        gmid.parse_table(tmp_path / "table.txt", "nfet")


def test_garbled_table_fails(tmp_path, tables):
    good = (tables / "runs" / "tt" / "table.txt").read_text().splitlines()
    path = tmp_path / "table.txt"
    path.write_text("\n".join(good[:5] + [good[5].replace("e", "x", 3)]) + "\n")
    with pytest.raises(SimulationError):
        gmid.parse_table(path, "nfet")
    path.write_text("\n".join(good[:5] + [" ".join(good[5].split()[:-1])]) + "\n")
    with pytest.raises(SimulationError, match="fields"):
        gmid.parse_table(path, "nfet")


def test_delay_without_figures_fails():
    with pytest.raises(SimulationError):
        gmid.parse_delay("fo4_fall_ps = 5e-11\n")
    with pytest.raises(SimulationError):
        gmid.parse_delay("fo4_fall_ps = 5e-11\nfo4_rise_ps = nan-ish\n")
