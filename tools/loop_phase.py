#!/usr/bin/env python3
# Loop phase measurement

import argparse
import os
import re
import sys

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d

CARRIER_HZ = 1.25e6
BAND_DEG = 3.0
SETTLE_LIMIT_S = 25e-6
TAIL_S = 5e-6
WINDOW_TAIL_S = 20e-6
SAMPLES_PER_CYCLE = 256
MIN_CYCLES = 20
MIN_SWING = 0.2
COLUMNS = ("time", "v(hb)", "v(cfix)", "v(pwm)", "swv", "i_vdd")


class DataError(Exception):
    pass


def log(message):
    print(f"loop_phase: {message}", flush=True)


def read_table(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise DataError(f"{path} does not exist")

    with open(path) as handle:
        header = handle.readline().split()
        lines = handle.readlines()
    if not header:
        raise DataError(f"{path} is empty")

    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path} lacks the columns {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise DataError(f"{path} line {number} has {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path} line {number} holds a field that is not a number") from None

    data = np.array(rows, dtype=float)
    if data.size == 0:
        raise DataError(f"{path} holds no data rows")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path} holds values that are not finite")

    table = {name: data[:, header.index(name)] for name in columns}
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path} has time running backwards")

    # Drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: values[keep] for name, values in table.items()}


def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def fundamental_phase(time, signal, starts, periods):
    fraction = np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    grid = starts[:, None] + periods[:, None] * fraction[None, :]
    samples = np.interp(grid.ravel(), time, signal).reshape(grid.shape)
    kernel = np.exp(-2j * np.pi * fraction)
    return np.angle(samples @ kernel)


def running_level(time, signal):
    # Follow the drive's envelope over one and a half nominal periods, so that a drive whose amplitude
    # steps keeps its edges; where the drive has stopped the level sits above the flat signal
    spacing = 1e-9
    grid = np.arange(time[0], time[-1] + spacing, spacing)
    uniform = np.interp(grid, time, signal)
    width = int(round(1.5 / CARRIER_HZ / spacing)) | 1
    high = maximum_filter1d(uniform, width, mode="nearest")
    low = minimum_filter1d(uniform, width, mode="nearest")
    swing = high - low
    level = np.where(swing > MIN_SWING * np.max(swing), 0.5 * (high + low), high + 1.0)
    return np.interp(time, grid, level)


def cycle_errors(time, hb, cfix):
    level = running_level(time, hb)
    edges = crossings(time, hb - level, 0.0, rising=True)
    if len(edges) < MIN_CYCLES + 1:
        raise DataError(f"only {max(len(edges) - 1, 0)} half-bridge cycles, at least {MIN_CYCLES} needed")

    starts = edges[:-1]
    periods = np.diff(edges)
    period = float(np.median(periods))
    if abs(period * CARRIER_HZ - 1.0) > 0.02:
        raise DataError(f"half-bridge period {period * 1e9:.1f} ns, {1e9 / CARRIER_HZ:.1f} ns expected")

    # Drop a cycle whose edge was lost where the drive amplitude stepped
    whole = np.abs(periods / period - 1.0) <= 0.02
    starts, periods = starts[whole], periods[whole]

    lag = fundamental_phase(time, hb, starts, periods) - fundamental_phase(time, cfix, starts, periods)
    error = np.degrees(np.angle(np.exp(1j * (lag - np.pi / 2))))
    return starts, starts + periods, error, period


def within(starts, ends, first, last):
    return (starts >= first - 1e-12) & (ends <= last + 1e-12)


def settling_time(centres, error, step, end):
    select = (centres > step) & (centres <= end)
    times = centres[select]
    magnitude = np.abs(error[select])
    outside = np.nonzero(magnitude > BAND_DEG)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return end - step

    # Interpolate the last crossing into the band between cycle centres
    m0, m1 = magnitude[last], magnitude[last + 1]
    t0, t1 = times[last], times[last + 1]
    return t0 + (m0 - BAND_DEG) * (t1 - t0) / (m0 - m1) - step


def moving_mean(time, signal, width):
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    low = np.clip(time - width / 2, time[0], time[-1])
    high = np.clip(time + width / 2, time[0], time[-1])
    span = high - low
    mean = (np.interp(high, time, area) - np.interp(low, time, area)) / np.where(span > 0, span, 1.0)
    return np.where(span > 0, mean, signal)


def window_figures(table, vdd, period, first, last):
    time = table["time"]
    pwm = table["v(pwm)"]
    rises = crossings(time, pwm, vdd / 2, rising=True)
    falls = crossings(time, pwm, vdd / 2, rising=False)
    rises = rises[(rises >= first) & (rises <= last)]

    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and later[0] <= last:
            centres.append(0.5 * (rise + later[0]))
    if not centres:
        return None

    ac = table["v(cfix)"] - moving_mean(time, table["v(cfix)"], period)
    zeros = np.sort(np.concatenate((crossings(time, ac, 0.0, True), crossings(time, ac, 0.0, False))))
    if len(zeros) == 0:
        return None

    centres = np.array(centres)
    nearest = zeros[np.argmin(np.abs(centres[:, None] - zeros[None, :]), axis=1)]
    skew = float(np.mean(centres - nearest) * 360.0 / period)
    step = float(np.max(np.abs(np.interp(rises, time, table["swv"]))))
    return skew, step, len(centres)


def measure(table, vdd, start, half, stop):
    time = table["time"]
    if time[-1] < stop - 1e-9:
        raise DataError(f"data ends at {time[-1] * 1e6:.2f} us, before the stop time {stop * 1e6:.2f} us")
    if start - TAIL_S < time[0] or not start < stop:
        raise DataError("the C_Error start lies outside the data")

    starts, ends, error, period = cycle_errors(time, table["v(hb)"], table["v(cfix)"])
    centres = 0.5 * (starts + ends)
    log(f"{len(error)} carrier cycles, period {period * 1e9:.2f} ns")

    # Check the lock before the first step
    before = within(starts, ends, start - TAIL_S, start)
    if not np.any(before):
        raise DataError("no complete cycle in the 5 us before the first C_Error step")
    locked = bool(np.max(np.abs(error[before])) <= BAND_DEG)
    log(f"before the first step: largest error {np.max(np.abs(error[before])):.3f} deg")

    # Find when the lock from power-up came
    early = ends <= start + 1e-12
    outside = np.nonzero(early & (np.abs(error) > BAND_DEG))[0]
    lock_time = float(ends[outside[-1]]) if len(outside) else float(starts[0])
    log(f"within {BAND_DEG:g} deg from {lock_time * 1e6:.2f} us until the first step")

    # Judge every C_Error half-period
    residual = 0.0
    settling = 0.0
    step = start
    while step < stop - 1e-12:
        end = min(step + half, stop)
        tail = within(starts, ends, end - TAIL_S, end)
        if not np.any(tail):
            raise DataError(f"no complete cycle in the last 5 us before {end * 1e6:.2f} us")
        tail_error = float(np.max(np.abs(error[tail])))
        settle = settling_time(centres, error, step, end)
        log(f"step at {step * 1e6:.2f} us: settles in {settle * 1e6:.2f} us, "
            f"largest error over the last 5 us {tail_error:.3f} deg")
        if settle > SETTLE_LIMIT_S or tail_error > BAND_DEG:
            locked = False
        residual = max(residual, tail_error)
        settling = max(settling, settle)
        step += half

    final = float(np.mean(error[within(starts, ends, stop - TAIL_S, stop)]))

    # Average the supply power while C_Error toggles
    span = (time >= start) & (time <= stop)
    power = vdd * np.trapezoid(table["i_vdd"][span], time[span]) / (time[span][-1] - time[span][0])

    windows = window_figures(table, vdd, period, stop - WINDOW_TAIL_S, stop)
    return {
        "locked": int(locked),
        "lock_time": lock_time,
        "residual": residual,
        "settling": settling,
        "final": final,
        "power": power,
        "windows": windows,
    }


def cpu_seconds(path):
    if not os.path.isfile(path):
        raise DataError(f"{path} does not exist, so the CPU time is unknown")
    with open(path, errors="replace") as handle:
        found = re.findall(r"Total analysis time \(seconds\) = *([0-9.eE+-]+)", handle.read())
    if not found:
        raise DataError(f"{path} holds no CPU time from rusage")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser(description="Phase error of the tuning loop from loop.dat")
    parser.add_argument("--file", default="loop.dat")
    parser.add_argument("--cerror-start", type=float, default=60e-6)
    parser.add_argument("--cerror-period", type=float, default=60e-6)
    parser.add_argument("--stop", type=float, default=150e-6)
    parser.add_argument("--log", default=None, help="ngspice log holding the rusage CPU time")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args()

    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("loop_phase: error: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2

    path = args.file
    if not os.path.isabs(path) and not os.path.exists(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    log_path = args.log
    if log_path is None and "SIGNOFF_DIR" in os.environ:
        log_path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")

    try:
        cpu = None if log_path is None else cpu_seconds(log_path)
        table = read_table(path)
        log(f"read {len(table['time'])} points from {path}, VDD {vdd:g} V")
        result = measure(table, vdd, args.cerror_start, args.cerror_period / 2, args.stop)
    except DataError as error:
        print(f"loop_phase: error: {error}", file=sys.stderr)
        return 1

    print(f"locked = {result['locked']}")
    print(f"lock_us = {result['lock_time'] * 1e6:.3f}")
    print(f"residual_phase_err_deg = {result['residual']:.4f}")
    print(f"settling_us = {result['settling'] * 1e6:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    print(f"final_phase_err_deg = {result['final']:.4f}")
    if cpu is None:
        log("no ngspice log given, so no CPU time is printed")
    else:
        print(f"cpu_min = {cpu / 60:.3f}")
    if result["windows"] is None:
        print("loop_phase: no complete PWM window in the last 20 us, so no window figures", file=sys.stderr)
    else:
        skew, step, count = result["windows"]
        log(f"{count} PWM windows in the last 20 us")
        print(f"window_skew_deg = {skew:.4f}")
        print(f"switch_step_v = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
