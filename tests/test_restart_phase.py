# Restart phase script tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "restart_phase.py"
FREQ = 1.25e6
STROBE = 60e-6
RELEASE = 80e-6
GAP = 110.6e-6
RESUME = 310.6e-6
STOP = 345e-6


def decay(amplitude, tau, event):
    return lambda t: np.where(t >= event, amplitude * np.exp(-(t - event) / np.maximum(tau, 1e-12)), 0.0)


def signals(before=0.5, after_release=decay(17.0, 5e-6, RELEASE), after_resume=decay(-30.0, 4e-6, RESUME),
            gap_drive=False, stop=STOP):
    time = np.arange(0.0, stop + 20e-9, 2e-9)

    # Half-bridge square from 2 us, held low in the gap
    theta = 2 * np.pi * FREQ * (time - 2e-6)
    fraction = np.mod(theta / (2 * np.pi), 1.0)
    fraction = np.where(fraction < 0.75, fraction, fraction - 1.0)
    edge = 10e-9 * FREQ
    hb = 5.0 * np.clip(np.minimum((fraction + edge / 2) / edge, (0.5 + edge / 2 - fraction) / edge), 0, 1)
    hb[time < 2e-6] = 0.0
    if not gap_drive:
        hb[(time > GAP) & (time < RESUME)] = 0.0

    # Tank voltage lagging by 90 degrees plus the error
    error = np.full_like(time, before)
    error = np.where(time >= RELEASE, after_release(time), error)
    error = np.where(time >= RESUME, after_resume(time), error)
    lag = np.radians(90.0 + error)
    cfix = 2.5 + 97.0 * np.sin(theta - lag)
    cfix[(time > GAP + 40e-6) & (time < RESUME)] *= 0.01
    return time, hb, cfix


CASES = {
    "strobe": ["--start", str(STROBE), "--end", str(RELEASE), "--stop", str(GAP)],
    "gap": ["--start", str(GAP), "--end", str(RESUME), "--stop", str(STOP)],
}


def command(case, path):
    return [sys.executable, str(SCRIPT), case, "--file", str(path)] + CASES[case]


def run(tmp_path, columns, case="gap", header=("time", "v(hb)", "v(cfix)")):
    path = tmp_path / "restart.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.8e")
    result = subprocess.run(command(case, path), capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


# Known settling after each event

def test_known_settling_after_strobe(tmp_path):
    code, figures, _ = run(tmp_path, signals(), case="strobe")
    assert code == 0
    assert figures["before_err_deg"] == pytest.approx(0.5, abs=0.1)
    assert figures["settle_us"] == pytest.approx(5 * np.log(17 / 3), abs=0.5)


def test_known_settling_after_gap(tmp_path):
    code, figures, _ = run(tmp_path, signals(before=-1.2, after_release=lambda t: np.full_like(t, -1.2)), case="gap")
    assert code == 0
    assert figures["before_err_deg"] == pytest.approx(1.2, abs=0.1)
    assert figures["settle_us"] == pytest.approx(4 * np.log(10), abs=0.5)


def test_sign_of_error_does_not_matter(tmp_path):
    code, plus, _ = run(tmp_path, signals(after_release=decay(10.0, 3e-6, RELEASE)), case="strobe")
    code2, minus, _ = run(tmp_path, signals(after_release=decay(-10.0, 3e-6, RELEASE)), case="strobe")
    assert code == code2 == 0
    assert plus["settle_us"] == pytest.approx(minus["settle_us"], abs=0.05)
    assert plus["settle_us"] == pytest.approx(3 * np.log(10 / 3), abs=0.5)


def test_never_settles_reports_whole_span(tmp_path):
    code, figures, _ = run(tmp_path, signals(after_resume=lambda t: np.full_like(t, 4.0)))
    assert code == 0
    assert figures["settle_us"] == pytest.approx((STOP - RESUME) * 1e6, abs=0.01)
    assert figures["settle_us"] > 25


def test_unlocked_before_the_strobe_is_reported(tmp_path):
    code, figures, _ = run(tmp_path, signals(before=6.0), case="strobe")
    assert code == 0
    assert figures["before_err_deg"] == pytest.approx(6.0, abs=0.1)


def write_record(path):
    time, hb, cfix = signals()
    with open(path, "w") as handle:
        handle.write("time v(hb) v(cfix)\n")
        np.savetxt(handle, np.column_stack((time, hb, cfix)), fmt="%.8e")
    return path


def test_times_out_of_order_fail(tmp_path):
    path = write_record(tmp_path / "restart.dat")
    arguments = [sys.executable, str(SCRIPT), "strobe", "--file", str(path),
                 "--start", str(RELEASE), "--end", str(STROBE), "--stop", str(GAP)]
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode != 0
    assert "out of order" in result.stderr


# Data that must be refused

def test_drive_in_gap_fails(tmp_path):
    code, figures, message = run(tmp_path, signals(gap_drive=True))
    assert code != 0
    assert "gap" in message
    assert not figures


def test_short_run_fails(tmp_path):
    code, figures, message = run(tmp_path, signals(stop=300e-6))
    assert code != 0
    assert "before the stop" in message


def test_missing_column_fails(tmp_path):
    time, hb, cfix = signals()
    code, figures, message = run(tmp_path, (time, hb), header=("time", "v(hb)"))
    assert code != 0
    assert "v(cfix)" in message


def test_garbled_row_fails(tmp_path):
    path = write_record(tmp_path / "restart.dat")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(command("gap", path), capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run(command("strobe", tmp_path / "absent.dat"), capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
