# ============================================================================
# test_offset.py        Offset from a ramp with a known residual
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import offset  # noqa: E402

RAMP = (300e-9, 400e-9, 500e-9)


def response(residual, delay=1e-9, gain=2e4, limit=0.4):
    """Limited output of an input ramp 5.5 to 8.5 uA and back, zero at 7 uA plus residual."""
    time = np.arange(290e-9, 500e-9, 20e-12)
    shifted = time - delay
    current = np.interp(shifted, [300e-9, 400e-9, 500e-9], [5.5e-6, 8.5e-6, 5.5e-6])
    return time, np.clip(gain * (current - 7e-6 - residual), -limit, limit)


@pytest.mark.parametrize("residual", [0.3e-6, -0.3e-6, 0.05e-6, -0.6e-6])
def test_known_residual_and_its_sign(residual):
    signed = offset.ramp_offset(*response(residual), *RAMP, 5.5e-6, 8.5e-6, 7e-6)
    assert signed == pytest.approx(residual, abs=2e-9)


def test_chain_delay_cancels():
    early = offset.ramp_offset(*response(0.2e-6, delay=0.2e-9), *RAMP, 5.5e-6, 8.5e-6, 7e-6)
    late = offset.ramp_offset(*response(0.2e-6, delay=3e-9), *RAMP, 5.5e-6, 8.5e-6, 7e-6)
    assert early == pytest.approx(late, abs=2e-9)


def test_inverted_output_fails():
    time, value = response(0.1e-6)
    with pytest.raises(offset.OffsetError, match="wrong sense"):
        offset.ramp_offset(time, -value, *RAMP, 5.5e-6, 8.5e-6, 7e-6)


def test_no_crossing_fails():
    time, value = response(2e-6)
    with pytest.raises(offset.OffsetError, match="does not cross"):
        offset.ramp_offset(time, value, *RAMP, 5.5e-6, 8.5e-6, 7e-6)


def test_final_code_is_read_once():
    assert offset.final_code("a = 1\nfinal_code = 29\n") == 29
    with pytest.raises(offset.OffsetError):
        offset.final_code("a = 1\n")
    with pytest.raises(offset.OffsetError):
        offset.final_code("final_code = 64\n")


def test_dac_step_is_read_and_checked():
    assert offset.dac_step("dac_lsb_ua = 0.2625\n") == pytest.approx(0.2625e-6)
    with pytest.raises(offset.OffsetError):
        offset.dac_step("final_code = 28\n")
    with pytest.raises(offset.OffsetError):
        offset.dac_step("dac_lsb_ua = 0.0\n")
    with pytest.raises(offset.OffsetError):
        offset.dac_step("dac_lsb_ua = 2.5e-07\n")


def write_run(folder, residual, code, lsb_ua=0.25):
    time, value = response(residual)
    lines = [f"{t:.6e} {1 + v / 2:.6e} {1 - v / 2:.6e}" for t, v in zip(time, value)]
    (folder / "offset.txt").write_text("time v(outp) v(outn)\n" + "\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"final_code = {code}\ndac_lsb_ua = {lsb_ua}\n")


def run_command(folder):
    result = subprocess.run([sys.executable, str(TOOLS / "offset.py"), "--ramp", *map(str, RAMP)],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, figures


@pytest.mark.parametrize("residual", [0.3e-6, -0.3e-6])
def test_command_prints_a_magnitude(tmp_path, residual):
    write_run(tmp_path, residual, 30)
    result, figures = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["offset_ua"]) == pytest.approx(0.3, abs=0.005)
    assert float(figures["offset_signed_ua"]) == pytest.approx(residual * 1e6, abs=0.005)
    # Code 30 against 28 adds two steps of -0.25 uA and the half-LSB -0.125 uA
    assert float(figures["untrimmed_ua"]) == pytest.approx(residual * 1e6 - 0.625, abs=0.005)


@pytest.mark.parametrize("code, lsb_ua, expected_ua", [(30, 0.3, -0.75), (26, 0.2, 0.3)])
def test_untrimmed_uses_the_measured_step(tmp_path, code, lsb_ua, expected_ua):
    # Code 30 at 0.3 uA: two steps of -0.3 and the half-LSB -0.15; code 26 at 0.2 uA:
    # two steps of +0.2 and the half-LSB -0.1, on a residual of +0.1 uA
    write_run(tmp_path, 0.1e-6, code, lsb_ua)
    result, figures = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["untrimmed_ua"]) == pytest.approx(0.1 + expected_ua, abs=0.005)


def test_command_fails_without_step(tmp_path):
    write_run(tmp_path, 0.1e-6, 30)
    (tmp_path / "run.log").write_text("final_code = 30\n")
    result, _ = run_command(tmp_path)
    assert result.returncode != 0
    assert "offset_ua" not in result.stdout


def test_command_fails_without_log(tmp_path):
    write_run(tmp_path, 0.1e-6, 30)
    (tmp_path / "run.log").unlink()
    result = subprocess.run([sys.executable, str(TOOLS / "offset.py"), "--ramp", *map(str, RAMP)],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "offset_ua" not in result.stdout
