#!/usr/bin/env python3
# ============================================================================
# model_fit.py          Receiver model parameters from its block runs
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

AC_VECTORS = ("chain", "tia_zt", "tia_zin", "stage1", "stage2", "buffer", "buffer_zout")
DC_VECTORS = ("la_in", "la_out")

# Blocks are fitted up to this multiple of the transistor chain's bandwidth
FIT_SPAN = 1.5

# Largest rms misfit of a block's magnitude over its window, dB
FIT_TOLERANCE_DB = 0.25


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_table(path, names, complex_values, least_rows=10):
    """Scale and named vectors of a wrdata file written with one scale column and names."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    expected = [name for name in names for _ in range(2 if complex_values else 1)]
    if [name.lower() for name in lines[0][1:]] != [name.lower() for name in expected]:
        raise FitError(f"{path}: columns {' '.join(lines[0])}, expected the scale and {' '.join(expected)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected) + 1:
            raise FitError(f"{path}:{number}: {len(fields)} columns, expected {len(expected) + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
    if len(rows) < least_rows:
        raise FitError(f"{path} holds {len(rows)} rows, fewer than {least_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise FitError(f"the scale of {path} does not rise")
    vectors = {}
    for index, name in enumerate(names):
        if complex_values:
            vectors[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            vectors[name] = data[:, 1 + index]
    return scale, vectors


def read_ac(path, names=AC_VECTORS):
    return read_table(path, names, complex_values=True)


def read_dc(path):
    _, vectors = read_table(path, DC_VECTORS, complex_values=False)
    return vectors["la_in"], vectors["la_out"]


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def db(value):
    return 20 * np.log10(np.abs(value))


def low_frequency(response):
    """Value at the lowest frequency, with the sign of its real part."""
    first = response[0]
    if first.real == 0:
        raise FitError("the response has no sign at its lowest frequency")
    return math.copysign(abs(first), first.real)


def pair(frequency, natural, quality):
    """Unit-gain pole pair, 1 / (1 + s / (w0 q) + (s / w0)^2)."""
    ratio = 1j * np.asarray(frequency) / natural
    return 1 / (1 + ratio / quality + ratio * ratio)


def pole(frequency, corner):
    return 1 / (1 + 1j * np.asarray(frequency) / corner)


def bandwidth(frequency, response):
    """Low-frequency level in dB and the first -3 dB frequency, interpolated in log f."""
    level = db(response)
    target = level[0] - 3
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise FitError("the response never falls 3 dB")
    index = below[0]
    if np.any(level[index:] > target + 0.01):
        raise FitError("the response returns above its -3 dB level")
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    corner = math.exp(math.log(frequency[index - 1])
                      + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return level[0], corner


def gain_error(frequency, model, reference, low, high):
    """Largest magnitude difference in dB from low to high, both ends included."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high:
        raise FitError(f"the sweep {frequency[0]:.3e} to {frequency[-1]:.3e} Hz does not cover "
                       f"{low:.3e} to {high:.3e} Hz")
    difference = db(model) - db(reference)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high)
    at_high = np.interp(math.log(high), np.log(frequency), difference)
    return float(max(np.max(np.abs(difference[inside])), abs(at_high)))


def window(frequency, response, top):
    inside = frequency <= top
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fewer than 10 points below {top:.3e} Hz")
    return frequency[inside], response[inside]


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def _pair_misfit(frequency, level, naturals, quality):
    ratio = frequency[None, :] / naturals[:, None]
    shape = -10 * np.log10((1 - ratio * ratio) ** 2 + (ratio / quality) ** 2)
    return np.sqrt(np.mean((shape - level[None, :]) ** 2, axis=1))


def fit_pair(frequency, response, top):
    """Gain, natural frequency and Q of a pole pair, by the magnitude in dB up to top."""
    frequency, response = window(frequency, response, top)
    gain = low_frequency(response)
    level = db(response / gain)
    naturals = np.geomspace(top / 20, top * 50, 300)
    qualities = np.geomspace(0.05, 3, 200)
    best = (math.inf, None, None)
    for _ in range(3):
        for quality in qualities:
            misfit = _pair_misfit(frequency, level, naturals, quality)
            index = int(np.argmin(misfit))
            if misfit[index] < best[0]:
                best = (float(misfit[index]), float(naturals[index]), float(quality))
        natural_step = (naturals[1] / naturals[0]) ** 1.5
        quality_step = (qualities[1] / qualities[0]) ** 1.5
        naturals = np.geomspace(best[1] / natural_step, best[1] * natural_step, 61)
        qualities = np.geomspace(best[2] / quality_step, best[2] * quality_step, 61)
    misfit, natural, quality = best
    if misfit > FIT_TOLERANCE_DB:
        raise FitError(f"a pole pair misses the response by {misfit:.3f} dB rms")
    return gain, natural, quality


def fit_pole(frequency, response, top, fixed=()):
    """Gain and corner of one pole, with known poles divided out, by the magnitude up to top."""
    frequency, response = window(frequency, response, top)
    gain = low_frequency(response)
    power = np.abs(gain / response) ** 2
    for corner in fixed:
        power = power / (1 + (frequency / corner) ** 2)
    # |1 + j f / fp|^2 - 1 = (f / fp)^2, weighted to relative error
    square = (frequency / top) ** 2
    weight = 1 / power ** 2
    slope = np.sum(weight * square * (power - 1)) / np.sum(weight * square * square)
    if not slope > 0:
        raise FitError("the response does not fall like a pole")
    corner = top / math.sqrt(slope)
    shape = pole(frequency, corner)
    for other in fixed:
        shape = shape * pole(frequency, other)
    misfit = math.sqrt(np.mean((db(shape) - db(response / gain)) ** 2))
    if misfit > FIT_TOLERANCE_DB:
        raise FitError(f"one pole misses the response by {misfit:.3f} dB rms")
    return gain, corner


def input_admittance(frequency, rin, rin_hf, boost, cin):
    """RGC input: 1/rin_hf, the booster's share rolling off at boost, and C_in."""
    frequency = np.asarray(frequency)
    return (1 / rin_hf + (1 / rin - 1 / rin_hf) * pole(frequency, boost)
            + 2j * math.pi * frequency * cin)


def m1_share(frequency, rin, rin_hf, boost, cin):
    """Share of the input current that M1 carries, the rest charging C_in."""
    total = input_admittance(frequency, rin, rin_hf, boost, cin)
    return 1 - 2j * math.pi * np.asarray(frequency) * cin / total


def fit_input(frequency, impedance, top):
    """rin, rin_hf, booster pole and C_in from the input impedance up to top."""
    frequency, impedance = window(frequency, impedance, top)
    admittance = 1 / impedance
    scale = np.abs(admittance)
    target = np.concatenate([admittance.real, admittance.imag]) / np.concatenate([scale, scale])
    best = (math.inf, None)
    boosts = np.geomspace(top / 100, top * 30, 400)
    for _ in range(3):
        for boost in boosts:
            columns = np.stack([np.ones_like(frequency), pole(frequency, boost),
                                1j * frequency / top], axis=1)
            matrix = np.concatenate([columns.real, columns.imag]) / np.concatenate([scale, scale])[:, None]
            solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
            high, booster, capacitance = solution * [1, 1, 1 / (2 * math.pi * top)]
            if high <= 0 or booster < 0 or capacitance < 0:
                continue
            misfit = float(np.sum((matrix @ solution - target) ** 2))
            if misfit < best[0]:
                best = (misfit, (float(boost), float(high), float(booster), float(capacitance)))
        if best[1] is None:
            raise FitError("no booster pole gives a passive input admittance")
        step = (boosts[1] / boosts[0]) ** 1.5
        boosts = np.geomspace(best[1][0] / step, best[1][0] * step, 61)
    misfit, (boost, high, booster, capacitance) = best
    rms = math.sqrt(misfit / len(target))
    if rms > 0.05:
        raise FitError(f"the input admittance misses by {100 * rms:.1f}% rms")
    return 1 / (high + booster), 1 / high, boost, capacitance


def limited(level, gains, value):
    """Cascade of tanh limiters, each at the same level."""
    for gain in gains:
        value = level * np.tanh(gain * value / level)
    return value


def fit_limit(value_in, value_out, gains):
    """Limit level of identical stages from a DC transfer, by least squares."""
    value_in = np.asarray(value_in)
    value_out = np.asarray(value_out)
    reach = np.max(np.abs(value_out))
    if not reach > 0:
        raise FitError("the transfer has no output")
    if np.ptp(value_in) == 0:
        raise FitError("the transfer has no input sweep")
    levels = np.linspace(reach / 4, reach * 2, 400)
    best = (math.inf, None)
    for rounds in range(3):
        for level in levels:
            misfit = float(np.mean((limited(level, gains, value_in) - value_out) ** 2))
            if misfit < best[0]:
                best = (misfit, float(level))
        if rounds == 0 and best[1] in (levels[0], levels[-1]):
            raise FitError("the limit level lies at the end of its search range")
        step = levels[1] - levels[0]
        levels = np.linspace(best[1] - 1.5 * step, best[1] + 1.5 * step, 61)
    misfit, level = best
    if math.sqrt(misfit) > 0.1 * level:
        raise FitError(f"tanh limiting misses the transfer by {math.sqrt(misfit) * 1e3:.1f} mV rms")
    if np.min(np.abs(limited(level, gains, value_in[[0, -1]]))) < 0.9 * level:
        raise FitError("the sweep does not drive the stages into their limit")
    return level


# ----------------------------------------------------------------------------
# Whole model
# ----------------------------------------------------------------------------

def fit_blocks(ac_path, dc_path, load=100e-15):
    """Every model parameter, in model units (Ohm, Hz, F, V), and the transistor chain's figures."""
    frequency, vectors = read_ac(ac_path)
    la_in, la_out = read_dc(dc_path)
    chain_db, chain_bandwidth = bandwidth(frequency, vectors["chain"])
    top = FIT_SPAN * chain_bandwidth

    rin, rin_hf, boost, cin = fit_input(frequency, vectors["tia_zin"], top)
    core = vectors["tia_zt"] / m1_share(frequency, rin, rin_hf, boost, cin)
    zt, tia_pole = fit_pole(frequency, core, top)
    gain1, natural1, quality1 = fit_pair(frequency, vectors["stage1"], top)
    gain2, natural2, quality2 = fit_pair(frequency, vectors["stage2"], top)

    rout = vectors["buffer_zout"][0].real
    if not rout > 0:
        raise FitError("the buffer's output resistance is not positive")
    output_pole = 1 / (2 * math.pi * rout * load)
    buffer_gain, buffer_pole = fit_pole(frequency, vectors["buffer"], top, fixed=(output_pole,))

    limit = fit_limit(la_in, la_out, (gain1, gain2))

    return {
        "frequency": frequency,
        "chain": vectors["chain"],
        "chain_db": chain_db,
        "chain_bandwidth": chain_bandwidth,
        "tia": {"zt": zt, "fp": tia_pole, "rin": rin, "rin_hf": rin_hf,
                "fboost": boost, "cin": cin},
        "stage1": {"gain": gain1, "fn": natural1, "q": quality1, "limit": limit},
        "stage2": {"gain": gain2, "fn": natural2, "q": quality2, "limit": limit},
        "buffer": {"gain": buffer_gain, "fp": buffer_pole, "rout": rout},
    }


def figures(fit):
    """Fitted parameters under printed names, with their units in the names."""
    tia, stage1, stage2, buffer = fit["tia"], fit["stage1"], fit["stage2"], fit["buffer"]
    return {
        "tia_zt_ohm": tia["zt"],
        "tia_pole_mhz": tia["fp"] / 1e6,
        "tia_rin_ohm": tia["rin"],
        "tia_rin_hf_ohm": tia["rin_hf"],
        "tia_boost_mhz": tia["fboost"] / 1e6,
        "tia_cin_ff": tia["cin"] * 1e15,
        "stage1_gain": stage1["gain"],
        "stage1_pole_mhz": stage1["fn"] / 1e6,
        "stage1_pole_q": stage1["q"],
        "stage2_gain": stage2["gain"],
        "stage2_pole_mhz": stage2["fn"] / 1e6,
        "stage2_pole_q": stage2["q"],
        "stage_limit_mv": stage1["limit"] * 1e3,
        "buf_gain": buffer["gain"],
        "buf_pole_mhz": buffer["fp"] / 1e6,
        "buf_rout_ohm": buffer["rout"],
    }


def main():
    parser = argparse.ArgumentParser(description="Fit the receiver model to its block runs")
    parser.add_argument("--ac", default="blocks_ac.txt", help="wrdata of the block responses")
    parser.add_argument("--dc", default="la_dc.txt", help="wrdata of the LA transfer")
    args = parser.parse_args()
    try:
        fit = fit_blocks(args.ac, args.dc)
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures(fit).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
