# ============================================================================
# test_eye.py           Eye measurement on records with known openings
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import eye  # noqa: E402
from prbs import prbs  # noqa: E402

UNIT = 2e-9
START = 10e-9


def record(main, post=0.0, delay=0.7, polarity=1, edge=0.15, step=10e-12):
    """NRZ of PRBS7 with one post-cursor tap, both taps flat across the middle of each bit."""
    bits = np.array(prbs(7, 127))
    symbols = np.where(bits == 1, 1.0, -1.0) * polarity
    padded = np.concatenate([[symbols[0]] * 4, symbols, [symbols[-1]] * 8])
    levels = main * padded[4:] + post * padded[3:-1]
    time = np.arange(0, START + (len(levels) + 2) * UNIT, step)
    position = (time - START) / UNIT - delay
    index = np.clip(np.floor(position).astype(int), 0, len(levels) - 1)
    previous = np.clip(index - 1, 0, len(levels) - 1)
    fraction = np.clip((position - np.floor(position)) / edge, 0, 1)
    value = levels[previous] + (levels[index] - levels[previous]) * fraction
    value[position < 0] = levels[0]
    return time, value


def write(path, time, value, common=1.0):
    lines = [f"{t:.6e} {common + v / 2:.6e} {common - v / 2:.6e}" for t, v in zip(time, value)]
    path.write_text("time v(outp) v(outn)\n" + "\n".join(lines) + "\n")


def measure(time, value):
    return eye.eye(time, value, prbs(7, 127), START, UNIT)


def test_clean_record_gives_twice_the_amplitude():
    height, _ = measure(*record(0.1))
    assert height == pytest.approx(0.2, rel=0.01)


def test_post_cursor_closes_the_eye_by_twice_its_tap():
    height, _ = measure(*record(0.1, post=0.02))
    assert height == pytest.approx(0.16, rel=0.01)


def test_inverted_record_reads_closed():
    height, _ = measure(*record(0.1, polarity=-1))
    assert height < -0.1


def test_latency_is_found():
    _, early = measure(*record(0.1, delay=0.3))
    _, late = measure(*record(0.1, delay=2.3))
    assert 0.3 < early < 1.3
    assert late - early == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("ones,zeros,expected", [
    ([0.30, 0.10], [-0.20, -0.05], 0.15),
    ([0.10, 0.30], [-0.05, -0.20], 0.15),
])
def test_opening_takes_the_worst_of_each_level(ones, zeros, expected):
    samples = ones + zeros
    bits = [1] * len(ones) + [0] * len(zeros)
    assert eye.opening(samples, bits) == pytest.approx(expected)


@pytest.mark.parametrize("first,second", [(0.09, 0.07), (0.07, 0.09)])
def test_best_offset_wins_in_either_order(first, second):
    # Two stretches sampled at different offsets: the larger opening must win wherever it lies.
    bits = np.array(prbs(7, 127))
    symbols = np.where(bits == 1, 1.0, -1.0)
    time = np.arange(0, START + 135 * UNIT, 10e-12)
    position = (time - START) / UNIT
    index = np.clip(np.floor(position).astype(int), 0, 126)
    within = position - np.floor(position)
    amplitude = np.where(within < 0.5, first, second)
    value = symbols[index] * amplitude
    value[position < 0] = symbols[0] * first
    height, offset = eye.eye(time, value, bits, START, UNIT, latency_units=1.0)
    assert height == pytest.approx(2 * max(first, second), rel=0.01)
    assert (offset < 0.5) == (first > second)


def test_missing_file_fails(tmp_path):
    with pytest.raises(eye.EyeError, match="no waveform"):
        eye.read_waveform(tmp_path / "eye.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("time v(outp) v(outn)\n0 1.0 1.0\n1e-9 1.1 nonsense\n")
    with pytest.raises(eye.EyeError, match="unparsed"):
        eye.read_waveform(path)
    path.write_text("0 1.0 1.0\n1e-9 1.1\n")
    with pytest.raises(eye.EyeError, match="columns"):
        eye.read_waveform(path)


def test_short_record_fails(tmp_path):
    time, value = record(0.1)
    keep = time < START + 60 * UNIT
    with pytest.raises(eye.EyeError, match="does not cover"):
        measure(time[keep], value[keep])


def test_command_prints_the_figure(tmp_path):
    write(tmp_path / "eye.txt", *record(0.1))
    result = subprocess.run([sys.executable, str(TOOLS / "eye.py"), "--start", str(START)],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "eye_mv = 200.00" in result.stdout


def test_command_fails_without_a_record(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "eye.py"), "--start", str(START)],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "eye_mv" not in result.stdout


def timing(time, value):
    _, offset = measure(time, value)
    return eye.edge_timing(time, value, prbs(7, 127), START, UNIT, offset)


def test_clean_record_has_no_distortion_or_spread():
    distortion, spread = timing(*record(0.1))
    assert distortion == pytest.approx(0, abs=1e-12)
    assert spread == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_offset_splits_rising_and_falling_crossings(shift):
    # Edges of 0.3 ns over 0.2 V: an offset of 0.02 V moves each crossing by 30 ps, rising and falling apart
    time, value = record(0.1)
    distortion, spread = timing(time, value + shift)
    assert distortion == pytest.approx(60e-12, rel=0.02)
    assert spread == pytest.approx(60e-12, rel=0.02)


def test_post_cursor_spreads_crossings_without_distortion():
    # Crossings at 0.5 and 0.6 of the 0.3 ns edge, by the level the edge starts from
    distortion, spread = timing(*record(0.1, post=0.02))
    assert distortion == pytest.approx(0, abs=1e-12)
    assert spread == pytest.approx(30e-12, rel=0.02)


def test_extra_crossing_fails():
    time, value = record(0.1)
    middle = (time > START + 20.45 * UNIT) & (time < START + 20.55 * UNIT)
    value[middle] = -value[middle]
    with pytest.raises(eye.EyeError, match="zero crossings"):
        eye.edge_timing(time, value, prbs(7, 127), START, UNIT, 0.7 + 0.5)


def test_command_prints_the_edge_figures(tmp_path):
    time, value = record(0.1)
    write(tmp_path / "eye.txt", time, value + 0.02)
    result = subprocess.run([sys.executable, str(TOOLS / "eye.py"), "--start", str(START)],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "dcd_ps = 60.0" in result.stdout


def test_prefix_names_a_second_record(tmp_path):
    write(tmp_path / "ripple.txt", *record(0.1))
    result = subprocess.run([sys.executable, str(TOOLS / "eye.py"), "--start", str(START), "--file", "ripple.txt",
                             "--prefix", "ripple_"],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "ripple_eye_mv = 200.00" in result.stdout
    assert "\neye_mv" not in "\n" + result.stdout
