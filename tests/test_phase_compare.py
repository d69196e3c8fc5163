# Phase comparison script tests

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "phase_compare.py"
FREQ = 1.25e6


def record(path, error_deg):
    time = np.arange(0.0, 40e-6, 2e-9)
    theta = 2 * np.pi * FREQ * time
    hb = 2.5 + 2.5 * np.tanh(20 * np.sin(theta))
    error = error_deg(time)
    cfix = 97.0 * np.sin(theta - np.radians(90.0 + error))
    with open(path, "w") as handle:
        handle.write("time v(hb) v(cfix)\n")
        for row in zip(time, hb, cfix):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_equal_records(tmp_path):
    print("two equal records differ by nothing")
    a = record(tmp_path / "a.dat", lambda t: 2.0 * np.exp(-t / 10e-6))
    b = record(tmp_path / "b.dat", lambda t: 2.0 * np.exp(-t / 10e-6))
    result, figures = run(a, b, "--first", 5e-6, "--last", 35e-6)
    assert result.returncode == 0, result.stderr
    assert figures["max_diff_deg"] < 1e-3


def test_known_difference_either_order(tmp_path):
    print("a 0.3 degree step from 20 us reads 0.3 in both orders")
    a = record(tmp_path / "a.dat", lambda t: np.zeros_like(t))
    b = record(tmp_path / "b.dat", lambda t: np.where(t > 20e-6, 0.3, 0.0))
    _, forward = run(a, b, "--first", 5e-6, "--last", 35e-6)
    _, backward = run(b, a, "--first", 5e-6, "--last", 35e-6)
    for figures in (forward, backward):
        assert abs(figures["max_diff_deg"] - 0.3) < 0.01
        assert 0.05 < figures["mean_diff_deg"] < 0.25


def test_missing_file_fails(tmp_path):
    print("a missing record must fail")
    a = record(tmp_path / "a.dat", lambda t: np.zeros_like(t))
    result, _ = run(a, tmp_path / "none.dat")
    assert result.returncode != 0


def test_empty_window_fails(tmp_path):
    print("a window outside the records must fail")
    a = record(tmp_path / "a.dat", lambda t: np.zeros_like(t))
    result, _ = run(a, a, "--first", 50e-6, "--last", 60e-6)
    assert result.returncode != 0
