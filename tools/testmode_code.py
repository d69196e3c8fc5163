#!/usr/bin/env python3
# Test-mode code and switch duty

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_phase import DataError, read_table  # noqa: E402

CODES = (0, 1, 2, 4, 8, 16, 31)
STEP_DEG = 180.0 / 256.0
WAVE_COLUMNS = ("time", "v(x1.agc_p)", "v(x1.agc_n)", "v(x1.vcm)")


def log(message):
    print(f"testmode_code: {message}", flush=True)


def read_records(path):
    if not os.path.exists(path):
        raise DataError(f"{path} does not exist")
    records = {"duty": {}}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise DataError(f"line {number} is not numeric: {line.strip()!r}")
            key = fields[0]
            if key == "lag" and len(values) == 1:
                records[key] = values[0]
            elif key == "duty" and len(values) == 7:
                code = int(values[0])
                if code != values[0] or code not in CODES:
                    raise DataError(f"line {number} names code {values[0]}, not one of {CODES}")
                if not values[5] < values[6]:
                    raise DataError(f"line {number}: the window ends before it starts")
                records["duty"][code] = values[1:]
            else:
                raise DataError(f"line {number} is not understood: {line.strip()!r}")
    if "lag" not in records:
        raise DataError(f"no lag line in {path}")
    missing = [code for code in CODES if code not in records["duty"]]
    if missing:
        raise DataError(f"no duty line for codes {missing}")
    return records


def read_controller(path):
    """TDONE, TPHASE and the time TDONE rose, as benches/testmode_ctl.sv records them.

    The wrapper writes a tdone_us line when TDONE rises and a tphase line one TCLK later; a
    file without them means that TDONE never rose, and one with only tdone_us is an error.
    """
    if not os.path.exists(path):
        raise DataError(f"{path} does not exist")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in ("tdone_us", "tphase"):
                raise DataError(f"{path} line {number} is not understood: {line.strip()!r}")
            if fields[0] in found:
                raise DataError(f"{path} line {number}: TDONE rose more than once")
            try:
                found[fields[0]] = float(fields[1])
            except ValueError:
                raise DataError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
    if not found:
        return 0, None, None
    if set(found) != {"tdone_us", "tphase"}:
        raise DataError(f"{path} holds only {' '.join(found)}")
    return 1, found["tphase"], found["tdone_us"]


def code_error(records):
    if records["tdone"] != 1:
        raise DataError("TDONE never rose, so TPHASE is not valid")
    code = records["tphase"]
    if code != int(code) or not 0 <= code <= 255:
        raise DataError(f"TPHASE {code} is not an 8-bit code")
    return code * STEP_DEG - records["lag"]


def read_wave(path):
    """Time, agc_p, agc_n and vcm as the bench writes them with wrdata."""
    table = read_table(path, WAVE_COLUMNS)
    return [table[name] for name in WAVE_COLUMNS]


def window_threshold(wave, start, stop, duty):
    """The threshold above vcm at which the recorded AGC outputs give this duty.

    The switch conducts while both AGC outputs are below V_TH, so the duty is the share of time in
    which the larger of the two stays below vcm + x. The share is taken on the recorded waveforms,
    not on a sine of their peak amplitude, because the VGA's distortion makes the two differ.
    """
    time, agc_p, agc_n, mid = wave
    if time[0] > start or time[-1] < stop:
        raise DataError(f"the waveform does not cover {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    inside = (time >= start) & (time <= stop)
    upper = np.maximum(agc_p, agc_n)[inside] - mid[inside]
    weight = np.diff(time[inside])
    level = 0.5 * (upper[1:] + upper[:-1])

    # Invert the share of time below each level
    order = np.argsort(level)
    share = np.cumsum(weight[order]) / np.sum(weight)
    return float(np.interp(duty, share, level[order]))


def duty_errors(records, wave):
    """Threshold error of every code in ladder steps, read back from the switch duty."""
    duty = records["duty"]
    step = (duty[31][1] - duty[0][1]) / 31
    if step <= 0:
        raise DataError(f"the ladder step is {step * 1e3:.3f} mV, so tap 31 is not above tap 0")
    errors = {}
    for code in CODES:
        fraction, tap, mid, amplitude, start, stop = duty[code]
        if amplitude <= 0:
            raise DataError(f"code {code}: AGC amplitude {amplitude} is not positive")
        if not 0 <= fraction <= 1:
            raise DataError(f"code {code}: duty {fraction} is outside 0 to 1")
        measured = window_threshold(wave, start, stop, fraction)
        sine = amplitude * math.sin(0.5 * math.pi * fraction)
        expected = tap - mid
        errors[code] = (measured - expected) / step
        log(f"code {code:2d}: duty {100 * fraction:6.2f} %, threshold {1e3 * measured:7.2f} mV "
            f"against tap {1e3 * expected:7.2f} mV (a sine of the {1e3 * amplitude:5.1f} mV peak "
            f"would give {1e3 * sine:7.2f} mV)")
    return errors


def main():
    parser = argparse.ArgumentParser(description="Test-mode phase code and switch duty")
    parser.add_argument("--file", default="testmode.dat")
    parser.add_argument("--controller", default="testmode_ctl.txt", help="the record of benches/testmode_ctl.sv")
    parser.add_argument("--wave", default="testmode_wave.dat", help="the AGC outputs written by the bench")
    args = parser.parse_args()

    paths = []
    for path in (args.file, args.controller, args.wave):
        if "SIGNOFF_DIR" in os.environ and not os.path.isabs(path) and not os.path.exists(path):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        paths.append(path)

    try:
        records = read_records(paths[0])
        records["tdone"], records["tphase"], tdone_us = read_controller(paths[1])
        if tdone_us is None:
            log(f"read {paths[0]} and {paths[1]}: TDONE never rose")
        else:
            log(f"read {paths[0]} and {paths[1]}: TPHASE {records['tphase']:.0f} for a lag of "
                f"{records['lag']:.2f} deg, TDONE rose at {tdone_us:.3f} us")
        error = code_error(records)
        steps = duty_errors(records, read_wave(paths[2]))
    except DataError as problem:
        print(f"testmode_code: error: {problem}", file=sys.stderr)
        return 1

    print(f"code_err_deg = {error:.4f}")
    for code in CODES:
        print(f"duty_err_lsb = {steps[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
