#!/usr/bin/env python3
# Cycle-by-cycle phase error of two loop records

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_phase import DataError, cycle_errors, read_table  # noqa: E402

COLUMNS = ("time", "v(hb)", "v(cfix)")
MATCH_S = 20e-9


def log(message):
    print(f"phase_compare: {message}", flush=True)


def cycles(path, first, last):
    table = read_table(path, COLUMNS)
    starts, ends, error, _ = cycle_errors(table["time"], table["v(hb)"], table["v(cfix)"])
    select = (starts >= first) & (ends <= last)
    if np.count_nonzero(select) < 2:
        raise DataError(f"{path} holds fewer than two carrier cycles between {first * 1e6:g} and {last * 1e6:g} us")
    log(f"{path}: {np.count_nonzero(select)} cycles in the window")
    return starts[select], error[select]


def compare(reference, candidate):
    ref_starts, ref_error = reference
    starts, error = candidate
    nearest = np.argmin(np.abs(ref_starts[:, None] - starts[None, :]), axis=1)
    offset = np.abs(ref_starts - starts[nearest])
    if np.any(offset > MATCH_S):
        raise DataError(f"{np.count_nonzero(offset > MATCH_S)} cycles of the reference have no partner")
    return np.abs(ref_error - error[nearest])


def main():
    parser = argparse.ArgumentParser(description="Largest cycle-by-cycle difference of the loop phase error")
    parser.add_argument("reference", help="record at the tight tolerance")
    parser.add_argument("candidate", help="record to compare")
    parser.add_argument("--first", type=float, default=0.0, help="window start in seconds")
    parser.add_argument("--last", type=float, default=1.0, help="window end in seconds")
    args = parser.parse_args()

    try:
        difference = compare(cycles(args.reference, args.first, args.last),
                             cycles(args.candidate, args.first, args.last))
    except DataError as error:
        print(f"phase_compare: error: {error}", file=sys.stderr)
        return 1

    print(f"cycles = {len(difference)}")
    print(f"max_diff_deg = {float(np.max(difference)):.4f}")
    print(f"mean_diff_deg = {float(np.mean(difference)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
