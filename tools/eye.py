#!/usr/bin/env python3
# ============================================================================
# eye.py                Vertical eye of a differential NRZ record
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prbs import prbs  # noqa: E402


class EyeError(RuntimeError):
    pass


def read_waveform(path):
    """Time and V(OUTP) - V(OUTN) from ngspice wrdata (time, outp, outn)."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not _numeric(fields[0]):
            continue
        if len(fields) != 3:
            raise EyeError(f"{path}:{number}: {len(fields)} columns, expected time, outp, outn")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise EyeError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 2:
        raise EyeError(f"waveform file {path} holds no record")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise EyeError(f"time runs backwards in {path}")
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path} holds a value that is not finite")
    return time, data[:, 1] - data[:, 2]


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def opening(samples, bits):
    """Lowest one less highest zero; negative when the eye is closed or inverted."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if samples.shape != bits.shape or bits.all() or not bits.any():
        raise EyeError("an eye needs samples of both ones and zeros")
    return samples[bits].min() - samples[~bits].max()


def eye(time, value, bits, start, unit, latency_units=4.0, phases=40):
    """Best opening over sampling offsets from start to start + latency_units bit periods.

    Each bit k is sampled at start + (k + offset) * unit, so latency and phase are
    searched together, and bits read with the wrong sense close the eye.
    """
    bits = np.asarray(bits, dtype=bool)
    steps = int(round(latency_units * phases))
    last = start + (len(bits) + latency_units) * unit
    if time[0] > start or time[-1] < last:
        raise EyeError(f"the record ({time[0]:.3e} to {time[-1]:.3e} s) does not cover "
                       f"{start:.3e} to {last:.3e} s")
    best, best_offset = -np.inf, None
    index = np.arange(len(bits))
    for step in range(steps):
        offset = step / phases
        samples = np.interp(start + (index + offset) * unit, time, value)
        height = opening(samples, bits)
        if height > best:
            best, best_offset = height, offset
    return best, best_offset


def crossings(time, value, first, last):
    """Interpolated zero crossings between first and last, with their sense (True rising)."""
    inside = (time >= first) & (time <= last)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise EyeError(f"no record between {first:.3e} and {last:.3e} s")
    negative = v < 0
    index = np.nonzero(negative[:-1] != negative[1:])[0]
    when = t[index] + (t[index + 1] - t[index]) * (-v[index]) / (v[index + 1] - v[index])
    return when, v[index + 1] > v[index]


def edge_timing(time, value, bits, start, unit, offset):
    """Duty-cycle distortion and zero-crossing spread of the pattern, in seconds.

    The crossings are taken between the first and last sampling instants of
    the eye, where the record must cross zero once for each change of bit.
    The distortion is the distance between the mean rising and the mean
    falling crossing, the spread the range of every crossing, both about the
    bit grid.
    """
    bits = np.asarray(bits, dtype=bool)
    changes = int(np.count_nonzero(bits[1:] != bits[:-1]))
    first = start + offset * unit
    last = start + (len(bits) - 1 + offset) * unit
    when, rising = crossings(time, value, first, last)
    if len(when) != changes:
        raise EyeError(f"{len(when)} zero crossings where the pattern changes {changes} times")
    if rising.all() or not rising.any():
        raise EyeError("the record needs rising and falling crossings")
    reference = when[0]
    phase = when - reference - np.round((when - reference) / unit) * unit
    distortion = abs(phase[rising].mean() - phase[~rising].mean())
    return distortion, phase.max() - phase.min()


def main():
    parser = argparse.ArgumentParser(description="Vertical eye of a PRBS record")
    parser.add_argument("--file", default="eye.txt", help="wrdata file, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--start", type=float, required=True, help="first pattern bit boundary at the input, s")
    parser.add_argument("--rate", type=float, default=500e6)
    parser.add_argument("--latency", type=float, default=4.0, help="latency searched, bit periods")
    parser.add_argument("--prefix", default="", help="put before each printed name, for a second record")
    args = parser.parse_args()
    path = Path(args.file)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    try:
        time, value = read_waveform(path)
        bits = prbs(args.order, args.bits)
        height, offset = eye(time, value, bits, args.start, 1 / args.rate, args.latency)
        distortion, spread = edge_timing(time, value, bits, args.start, 1 / args.rate, offset)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}eye_mv = {height * 1e3:.2f}")
    print(f"{args.prefix}eye_sample_ps = {offset / args.rate * 1e12:.0f}")
    print(f"{args.prefix}dcd_ps = {distortion * 1e12:.2f}")
    print(f"{args.prefix}crossing_spread_ps = {spread * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
