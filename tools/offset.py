#!/usr/bin/env python3
# ============================================================================
# offset.py             Input-referred offset from a triangular input ramp
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eye import EyeError, crossings, read_waveform  # noqa: E402


class OffsetError(RuntimeError):
    pass


def crossing(time, value, start, stop, rising):
    """Time of the single sign change of value between start and stop."""
    try:
        when, sense = crossings(time, value, start, stop)
    except EyeError as error:
        raise OffsetError(str(error)) from None
    if len(when) == 0:
        raise OffsetError(f"the output does not cross zero between {start:.3e} and {stop:.3e} s")
    if len(when) > 1:
        raise OffsetError(f"the output crosses zero {len(when)} times between {start:.3e} and {stop:.3e} s")
    if bool(sense[0]) != rising:
        raise OffsetError("the output crosses zero in the wrong sense")
    return when[0]


def ramp_offset(time, value, start, middle, stop, low, high, average):
    """Signed offset: the input at the two crossings, averaged, less the average level."""
    up = crossing(time, value, start, middle, rising=True)
    down = crossing(time, value, middle, stop, rising=False)
    current_up = low + (high - low) * (up - start) / (middle - start)
    current_down = high - (high - low) * (down - middle) / (stop - middle)
    return (current_up + current_down) / 2 - average


def logged(log_text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log_text, flags=re.MULTILINE)
    if len(found) != 1:
        raise OffsetError(f"the run printed no single {name}")
    return float(found[0])


def final_code(log_text):
    code = logged(log_text, "final_code")
    if code != int(code) or not 0 <= code <= 63:
        raise OffsetError(f"final_code {code:g} is not a 6-bit code")
    return int(code)


def dac_step(log_text):
    """DAC step in A from the monitor's dac_lsb_ua, within half and twice the nominal 0.25 uA."""
    step = logged(log_text, "dac_lsb_ua") * 1e-6
    if not 0.125e-6 <= step <= 0.5e-6:
        raise OffsetError(f"dac_lsb_ua {step * 1e6:g} is not a plausible DAC step")
    return step


def main():
    parser = argparse.ArgumentParser(description="Offset of the receiver after the start-up search")
    parser.add_argument("--file", default="offset.txt")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--ramp", type=float, nargs=3, required=True, metavar=("START", "TOP", "STOP"))
    parser.add_argument("--low", type=float, default=5.5e-6)
    parser.add_argument("--high", type=float, default=8.5e-6)
    parser.add_argument("--average", type=float, default=7e-6)
    parser.add_argument("--reset-code", type=int, default=28)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, value = read_waveform(folder / args.file)
        log = folder / args.log
        if not log.is_file():
            raise OffsetError(f"no run log {log}")
        text = log.read_text()
        code = final_code(text)
        step = dac_step(text)
        signed = ramp_offset(time, value, *args.ramp, args.low, args.high, args.average)
    except (EyeError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    # Offset at the reset code with the half-LSB off, from the measured step
    untrimmed = signed + step * (args.reset_code - code) - step / 2
    print(f"offset_ua = {abs(signed) * 1e6:.4f}")
    print(f"offset_signed_ua = {signed * 1e6:.4f}")
    print(f"untrimmed_ua = {untrimmed * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
