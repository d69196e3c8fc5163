#!/usr/bin/env python3
# Restart phase measurement

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_phase import (BAND_DEG, CARRIER_HZ, TAIL_S, DataError, cpu_seconds, crossings,  # noqa: E402
                        fundamental_phase, read_table, settling_time, within)

COLUMNS = ("time", "v(hb)", "v(cfix)")


def log(message):
    print(f"restart_phase: {message}", flush=True)


def driven_cycles(time, hb, cfix):
    level = 0.5 * (np.min(hb) + np.max(hb))
    edges = crossings(time, hb, level, rising=True)
    if len(edges) < 21:
        raise DataError(f"only {max(len(edges) - 1, 0)} half-bridge cycles, at least 20 needed")

    # Keep whole carrier cycles, so the gap itself is never judged
    starts = edges[:-1]
    periods = np.diff(edges)
    regular = np.abs(periods * CARRIER_HZ - 1.0) <= 0.02
    if np.count_nonzero(regular) < 0.5 * len(periods):
        raise DataError("fewer than half of the half-bridge cycles run at the carrier frequency")
    starts, periods = starts[regular], periods[regular]

    lag = fundamental_phase(time, hb, starts, periods) - fundamental_phase(time, cfix, starts, periods)
    error = np.degrees(np.angle(np.exp(1j * (lag - np.pi / 2))))
    return starts, starts + periods, error


def settle_after(starts, ends, error, event, end, name):
    if not np.any(within(starts, ends, end - TAIL_S, end)):
        raise DataError(f"no driven cycle in the last 5 us before {end * 1e6:.2f} us ({name})")
    centres = 0.5 * (starts + ends)
    settle = settling_time(centres, error, event, end)
    tail = float(np.max(np.abs(error[within(starts, ends, end - TAIL_S, end)])))
    log(f"{name}: settles {settle * 1e6:.2f} us after {event * 1e6:.2f} us, "
        f"largest error over the last 5 us {tail:.3f} deg")
    return settle, tail


def locked_before(starts, ends, error, event, name):
    before = within(starts, ends, event - TAIL_S, event)
    if not np.any(before):
        raise DataError(f"no driven cycle in the 5 us before the {name}")
    largest = float(np.max(np.abs(error[before])))
    log(f"before the {name}: largest error {largest:.3f} deg")
    return largest


def measure(table, case, start, end, stop):
    """Error before the event that starts at start, and settling after it ends at end.

    The event is the strobe (case "strobe") or the drive gap (case "gap").
    """
    name = {"strobe": "strobe", "gap": "drive gap"}[case]
    time = table["time"]
    if time[-1] < stop - 1e-9:
        raise DataError(f"data ends at {time[-1] * 1e6:.2f} us, before the stop time {stop * 1e6:.2f} us")
    if not TAIL_S < start < end < stop:
        raise DataError(f"the {name} and stop times are out of order")

    starts, ends, error = driven_cycles(time, table["v(hb)"], table["v(cfix)"])
    log(f"{len(error)} driven carrier cycles")
    before = locked_before(starts, ends, error, start, name)

    # Gap cycles must show no drive at all
    if case == "gap" and np.any((starts > start) & (ends < end)):
        raise DataError("the half-bridge ran during the drive gap")

    after = {"strobe": "strobe release", "gap": "drive resumed"}[case]
    settle, tail = settle_after(starts, ends, error, end, stop, after)
    return before, settle if tail <= BAND_DEG else stop - end


def main():
    parser = argparse.ArgumentParser(description="Phase error of the tuning loop after a strobe or a drive gap")
    parser.add_argument("case", choices=("strobe", "gap"))
    parser.add_argument("--file", default="restart.dat")
    parser.add_argument("--start", type=float, required=True, help="strobe rise or gap start, in seconds")
    parser.add_argument("--end", type=float, required=True, help="strobe fall or drive resumed, in seconds")
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--log", default=None, help="ngspice log holding the rusage CPU time")
    args = parser.parse_args()

    path = args.file
    log_path = args.log
    if "SIGNOFF_DIR" in os.environ:
        if not os.path.isabs(path) and not os.path.exists(path):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        if log_path is None:
            log_path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")

    try:
        cpu = None if log_path is None else cpu_seconds(log_path)
        table = read_table(path, COLUMNS)
        log(f"read {len(table['time'])} points from {path}")
        before, settle = measure(table, args.case, args.start, args.end, args.stop)
    except DataError as error:
        print(f"restart_phase: error: {error}", file=sys.stderr)
        return 1

    print(f"before_err_deg = {before:.4f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    if cpu is None:
        log("no ngspice log given, so no CPU time is printed")
    else:
        print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
