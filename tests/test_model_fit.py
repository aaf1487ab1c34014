# ============================================================================
# test_model_fit.py     Model fit on responses with known poles and limits
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import model_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# As ac dec 40 1e6 20e9
FREQUENCY = 1e6 * 10 ** (np.arange(173) / 40)


def write_ac(path, vectors):
    names = model_fit.AC_VECTORS
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for index, frequency in enumerate(FREQUENCY):
        fields = [f"{frequency:.10e}"]
        for name in names:
            value = vectors[name][index]
            fields += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        rows.append(" ".join(fields))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_dc(path, value_in, value_out):
    rows = [f"{a:.10e} {a:.10e} {b:.10e}" for a, b in zip(value_in, value_out)]
    path.write_text(" v-sweep la_in la_out\n" + "\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Single fits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain,natural,quality", [
    (5.5, 4e9, 0.45),
    (-3.0, 2.5e9, 0.8),
    (7.0, 3e9, 0.3),
])
def test_pole_pair_comes_back(gain, natural, quality):
    response = gain * model_fit.pair(FREQUENCY, natural, quality)
    fitted_gain, fitted_natural, fitted_quality = model_fit.fit_pair(FREQUENCY, response, 6e9)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert fitted_natural == pytest.approx(natural, rel=0.01)
    assert fitted_quality == pytest.approx(quality, rel=0.02)


@pytest.mark.parametrize("corner,fixed", [(5.5e9, 12e9), (12e9, 5.5e9)])
def test_pole_comes_back_beside_a_known_one(corner, fixed):
    response = 0.87 * model_fit.pole(FREQUENCY, corner) * model_fit.pole(FREQUENCY, fixed)
    gain, fitted = model_fit.fit_pole(FREQUENCY, response, 8e9, fixed=(fixed,))
    assert gain == pytest.approx(0.87, rel=1e-6)
    assert fitted == pytest.approx(corner, rel=0.01)


def test_negative_transimpedance_keeps_its_sign():
    response = -3000 * model_fit.pole(FREQUENCY, 1.5e9)
    gain, corner = model_fit.fit_pole(FREQUENCY, response, 2e9)
    assert gain == pytest.approx(-3000, rel=1e-6)
    assert corner == pytest.approx(1.5e9, rel=0.01)


def test_input_impedance_comes_back():
    impedance = 1 / model_fit.input_admittance(FREQUENCY, 82, 390, 630e6, 120e-15)
    rin, rin_hf, boost, cin = model_fit.fit_input(FREQUENCY, impedance, 2e9)
    assert rin == pytest.approx(82, rel=0.01)
    assert rin_hf == pytest.approx(390, rel=0.02)
    assert boost == pytest.approx(630e6, rel=0.02)
    assert cin == pytest.approx(120e-15, rel=0.02)


def test_m1_share_loses_the_capacitor_current():
    share = model_fit.m1_share(FREQUENCY, 100, 100, 1e9, 1e-12)
    corner = 1 / (2 * math.pi * 100 * 1e-12)
    assert abs(share[0]) == pytest.approx(1, abs=1e-3)
    assert abs(np.interp(corner, FREQUENCY, share.real)) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("level,gains", [(0.53, (5.5, 5.4)), (0.30, (4.0, 6.0))])
def test_limit_comes_back(level, gains):
    value_in = np.linspace(-0.15, 0.15, 151)
    value_out = model_fit.limited(level, gains, value_in)
    assert model_fit.fit_limit(value_in, value_out, gains) == pytest.approx(level, rel=0.005)


def test_limit_needs_a_sweep_that_reaches_it():
    value_in = np.linspace(-1e-3, 1e-3, 41)
    value_out = model_fit.limited(0.5, (5.5, 5.4), value_in)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_limit(value_in, value_out, (5.5, 5.4))


# ----------------------------------------------------------------------------
# Bandwidth and agreement
# ----------------------------------------------------------------------------

def test_bandwidth_of_one_and_of_two_poles():
    level, corner = model_fit.bandwidth(FREQUENCY, 1000 * model_fit.pole(FREQUENCY, 1e9))
    assert level == pytest.approx(60, abs=1e-3)
    assert corner == pytest.approx(1e9, rel=0.005)
    double = model_fit.pole(FREQUENCY, 1e9) ** 2
    _, corner = model_fit.bandwidth(FREQUENCY, double)
    assert corner == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=0.005)


def test_bandwidth_fails_on_a_response_that_climbs_back():
    response = model_fit.pair(FREQUENCY, 1e9, 0.3) + 0.9 * model_fit.pair(FREQUENCY, 8e9, 5) * (FREQUENCY > 5e9)
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(FREQUENCY, response)


@pytest.mark.parametrize("first,second", [(0.5, -0.8), (-0.8, 0.5)])
def test_gain_error_takes_the_larger_difference_of_either_sign(first, second):
    reference = np.full(len(FREQUENCY), 1000.0 + 0j)
    model = reference.copy()
    model[20] *= 10 ** (first / 20)
    model[60] *= 10 ** (second / 20)
    assert model_fit.gain_error(FREQUENCY, model, reference, 1e6, 1e9) == pytest.approx(0.8, rel=1e-6)


def test_gain_error_ends_at_the_bandwidth():
    reference = np.full(len(FREQUENCY), 1000.0 + 0j)
    model = reference * np.where(FREQUENCY > 2e9, 10 ** (3 / 20), 10 ** (0.2 / 20))
    assert model_fit.gain_error(FREQUENCY, model, reference, 1e6, 1.5e9) == pytest.approx(0.2, rel=1e-6)


# ----------------------------------------------------------------------------
# Whole fit from run files
# ----------------------------------------------------------------------------

def synthetic_runs(folder):
    tia = dict(zt=3000.0, fp=1.5e9, rin=82.0, rin_hf=390.0, fboost=630e6, cin=120e-15)
    stage1 = dict(gain=5.5, fn=4.5e9, q=0.43)
    stage2 = dict(gain=5.4, fn=3.9e9, q=0.5)
    buffer = dict(gain=0.87, fp=5.5e9, rout=130.0)
    limit = 0.53
    output_pole = 1 / (2 * math.pi * buffer["rout"] * 100e-15)
    admittance = model_fit.input_admittance(FREQUENCY, tia["rin"], tia["rin_hf"], tia["fboost"], tia["cin"])
    share = model_fit.m1_share(FREQUENCY, tia["rin"], tia["rin_hf"], tia["fboost"], tia["cin"])
    vectors = {
        "tia_zt": tia["zt"] * share * model_fit.pole(FREQUENCY, tia["fp"]),
        "tia_zin": 1 / admittance,
        "stage1": stage1["gain"] * model_fit.pair(FREQUENCY, stage1["fn"], stage1["q"]),
        "stage2": stage2["gain"] * model_fit.pair(FREQUENCY, stage2["fn"], stage2["q"]),
        "buffer": buffer["gain"] * model_fit.pole(FREQUENCY, buffer["fp"]) * model_fit.pole(FREQUENCY, output_pole),
        "buffer_zout": buffer["rout"] * model_fit.pole(FREQUENCY, output_pole),
    }
    photodiode = 1 / (1 + 2j * math.pi * FREQUENCY * 300e-15 * (50 + vectors["tia_zin"]))
    vectors["chain"] = (photodiode * vectors["tia_zt"] * vectors["stage1"] * vectors["stage2"]
                        * vectors["buffer"])
    write_ac(folder / "blocks_ac.txt", vectors)
    value_in = np.linspace(-0.15, 0.15, 151)
    write_dc(folder / "la_dc.txt", value_in,
             model_fit.limited(limit, (stage1["gain"], stage2["gain"]), value_in))
    return tia, stage1, stage2, buffer, limit


def test_whole_fit_returns_every_parameter(tmp_path):
    tia, stage1, stage2, buffer, limit = synthetic_runs(tmp_path)
    fit = model_fit.fit_blocks(tmp_path / "blocks_ac.txt", tmp_path / "la_dc.txt")
    for name, value in tia.items():
        assert fit["tia"][name] == pytest.approx(value, rel=0.02), name
    for name, value in stage1.items():
        assert fit["stage1"][name] == pytest.approx(value, rel=0.02), name
    for name, value in stage2.items():
        assert fit["stage2"][name] == pytest.approx(value, rel=0.02), name
    for name, value in buffer.items():
        assert fit["buffer"][name] == pytest.approx(value, rel=0.02), name
    assert fit["stage1"]["limit"] == pytest.approx(limit, rel=0.005)
    figures = model_fit.figures(fit)
    assert figures["tia_pole_mhz"] == pytest.approx(1500, rel=0.02)
    assert figures["stage_limit_mv"] == pytest.approx(530, rel=0.005)


def test_missing_file_fails(tmp_path):
    synthetic_runs(tmp_path)
    (tmp_path / "la_dc.txt").unlink()
    with pytest.raises(model_fit.FitError, match="no data file"):
        model_fit.fit_blocks(tmp_path / "blocks_ac.txt", tmp_path / "la_dc.txt")


@pytest.mark.parametrize("case,message", [
    ("model_blocks_garbled.txt", "unparsed"),
    ("model_blocks_short_row.txt", "columns"),
    ("model_blocks_renamed.txt", "expected the scale"),
])
def test_garbled_block_file_fails(case, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_ac(CASES / case)


def test_garbled_transfer_file_fails():
    with pytest.raises(model_fit.FitError, match="not finite"):
        model_fit.read_dc(CASES / "model_la_dc_nan.txt")
