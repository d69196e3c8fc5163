# Loop phase script tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "loop_phase.py"
FREQ = 1.25e6
VDD = 1.2
START = 60e-6
PERIOD = 60e-6
STOP = 150e-6
HEADER = ["time", "v(hb)", "v(cfix)", "v(pwm)", "swv", "i_vdd"]


def constant(value):
    return lambda t: np.full_like(t, value)


def decaying_steps(amplitude, tau, base=0.0):
    def error(t):
        total = np.full_like(t, base)
        step = START
        sign = 1.0
        while step < STOP:
            after = t >= step
            total[after] += sign * amplitude * np.exp(-(t[after] - step) / tau)
            sign = -sign
            step += PERIOD / 2
        return total
    return error


def signals(error, freq=FREQ, stop=STOP, skew_deg=0.0, window_deg=30.0, third=0.0,
            swv_rise=1.5, swv_fall=4.0, current_before=5e-3, current=0.8e-3, seed=1):
    # Step time unevenly, as ngspice does
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-9, 5e-9, int(stop / 2e-9) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop + 50e-9]

    # Add the half-bridge corners, where ngspice places breakpoints
    starts = 0.3e-6 + np.arange(int(stop * freq) + 1) / freq
    corners = np.concatenate([starts + shift for shift in (-5e-9, 5e-9, 0.5 / freq - 5e-9, 0.5 / freq + 5e-9)])
    time = np.union1d(time, corners[(corners > 0) & (corners < time[-1])])

    # Half-bridge square with 10 ns edges, rising edges at 0.3 us plus whole periods
    theta = 2 * np.pi * freq * (time - 0.3e-6)
    fraction = np.mod(theta / (2 * np.pi), 1.0)
    fraction = np.where(fraction < 0.75, fraction, fraction - 1.0)
    edge = 10e-9 * freq
    hb = 5.0 * np.clip(np.minimum((fraction + edge / 2) / edge, (0.5 + edge / 2 - fraction) / edge), 0, 1)

    # Tank voltage lagging by 90 degrees plus the error
    lag = np.radians(90.0 + error(time))
    cfix = 2.5 + 97.0 * (np.sin(theta - lag) + third * np.sin(3 * (theta - lag) + 0.7))

    # Switch window around each zero crossing
    offset = np.mod(theta - lag - np.radians(skew_deg), np.pi)
    distance = np.minimum(offset, np.pi - offset)
    pwm = np.where(distance < np.radians(window_deg) / 2, VDD, 0.0)
    swv = np.where(offset > np.pi / 2, swv_rise, swv_fall)

    # Supply current with a ripple that averages out
    ivdd = np.where(time < START, current_before, current) + 0.2e-3 * np.sin(2 * np.pi * 2 * freq * time)
    return time, hb, cfix, pwm, swv, ivdd


def write(path, columns, header=HEADER):
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in header) + "\n")
        np.savetxt(handle, data, fmt="%.8e")
    return path


def run(path, *extra, env=None, vdd=True):
    command = [sys.executable, str(SCRIPT), "--file", str(path)]
    if vdd:
        command += ["--vdd", str(VDD)]
    result = subprocess.run(command + list(extra), capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    print(result.stdout, result.stderr)
    return result.returncode, figures, result.stderr


def measure(tmp_path, error, **options):
    path = write(tmp_path / "loop.dat", signals(error, **options))
    code, figures, _ = run(path)
    assert code == 0
    return figures


# Phase error sign and size

def test_lag_95_reads_plus_5(tmp_path):
    figures = measure(tmp_path, constant(5.0))
    assert figures["final_phase_err_deg"] == pytest.approx(5.0, abs=0.05)
    assert figures["residual_phase_err_deg"] == pytest.approx(5.0, abs=0.05)
    assert figures["locked"] == 0


def test_lag_below_90_reads_negative(tmp_path):
    figures = measure(tmp_path, constant(-4.0))
    assert figures["final_phase_err_deg"] == pytest.approx(-4.0, abs=0.05)
    assert figures["residual_phase_err_deg"] == pytest.approx(4.0, abs=0.05)


def test_residual_same_for_either_order(tmp_path):
    def profile(first, second):
        return lambda t: np.where(t < 105e-6, first, second)
    up = measure(tmp_path, profile(2.0, -2.0))
    down = measure(tmp_path, profile(-2.0, 2.0))
    assert up["residual_phase_err_deg"] == pytest.approx(2.0, abs=0.05)
    assert down["residual_phase_err_deg"] == pytest.approx(up["residual_phase_err_deg"], abs=0.01)
    assert up["locked"] == down["locked"] == 1


def test_fundamental_ignores_third_harmonic(tmp_path):
    figures = measure(tmp_path, constant(1.0), third=0.2)
    assert figures["final_phase_err_deg"] == pytest.approx(1.0, abs=0.05)


# Drive amplitude steps

@pytest.mark.parametrize("before, after", [(5.0, 1.5), (1.5, 5.0)])
def test_stepped_drive_keeps_every_cycle(tmp_path, before, after):
    time, hb, cfix, pwm, swv, ivdd = signals(constant(1.5))
    hb = hb / 5.0 * np.where(time < 100e-6, before, after)
    path = write(tmp_path / "loop.dat", (time, hb, cfix, pwm, swv, ivdd))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["final_phase_err_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["residual_phase_err_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["locked"] == 1


def test_stopped_drive_gives_no_false_edges(tmp_path):
    time, hb, cfix, pwm, swv, ivdd = signals(constant(-2.0))
    gap = (time > 20e-6) & (time < 40e-6)
    hb = np.where(gap, 0.0, hb)
    path = write(tmp_path / "loop.dat", (time, hb, cfix, pwm, swv, ivdd))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["final_phase_err_deg"] == pytest.approx(-2.0, abs=0.05)
    assert figures["residual_phase_err_deg"] == pytest.approx(2.0, abs=0.05)


# Settling and lock

def test_known_settling(tmp_path):
    tau = 6e-6
    figures = measure(tmp_path, decaying_steps(5.7, tau))
    expected = tau * np.log(5.7 / 3.0) * 1e6
    assert figures["settling_us"] == pytest.approx(expected, abs=0.3)
    assert figures["locked"] == 1
    assert figures["residual_phase_err_deg"] < 0.2


def test_settling_zero_when_never_out(tmp_path):
    figures = measure(tmp_path, constant(1.0))
    assert figures["settling_us"] == 0
    assert figures["locked"] == 1
    assert figures["residual_phase_err_deg"] == pytest.approx(1.0, abs=0.05)


def test_slow_settling_unlocks(tmp_path):
    figures = measure(tmp_path, decaying_steps(5.7, 45e-6))
    assert figures["settling_us"] > 25
    assert figures["locked"] == 0


def test_error_before_first_step_unlocks(tmp_path):
    figures = measure(tmp_path, lambda t: np.where(t < START, 4.0, 0.5))
    assert figures["locked"] == 0
    assert figures["residual_phase_err_deg"] == pytest.approx(0.5, abs=0.05)


def test_lock_time_from_power_up(tmp_path):
    figures = measure(tmp_path, lambda t: np.where(t < 30e-6, 4.0, 0.5))
    assert figures["lock_us"] == pytest.approx(30.0, abs=0.9)
    assert figures["locked"] == 1


def test_lock_time_late_lock_unlocks(tmp_path):
    figures = measure(tmp_path, lambda t: np.where(t < 57e-6, -4.0, 0.5))
    assert figures["lock_us"] == pytest.approx(57.0, abs=0.9)
    assert figures["locked"] == 0


# CPU time from the ngspice log

def test_cpu_time_read_from_log(tmp_path):
    path = write(tmp_path / "loop.dat", signals(constant(0.0)))
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 30.000\nTotal analysis time (seconds) = 150.000\n")
    code, figures, _ = run(path, "--log", str(log))
    assert code == 0
    assert figures["cpu_min"] == pytest.approx(2.5, abs=1e-3)


def test_log_without_cpu_time_fails(tmp_path):
    path = write(tmp_path / "loop.dat", signals(constant(0.0)))
    log = tmp_path / "run.log"
    log.write_text("no rusage here\n")
    code, figures, message = run(path, "--log", str(log))
    assert code != 0
    assert "CPU time" in message
    assert not figures


def test_log_from_signoff_dir(tmp_path):
    path = write(tmp_path / "loop.dat", signals(constant(0.0)))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 90\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures, _ = run(path, env=env)
    assert code == 0
    assert figures["cpu_min"] == pytest.approx(1.5, abs=1e-3)


# Power, window and switch figures

def test_power_counts_only_the_toggling_part(tmp_path):
    figures = measure(tmp_path, constant(0.0))
    assert figures["power_mw"] == pytest.approx(VDD * 0.8, abs=0.005)


def test_vdd_from_environment(tmp_path):
    path = write(tmp_path / "loop.dat", signals(constant(0.0)))
    env = dict(os.environ, SIGNOFF_VDD="1.08")
    code, figures, _ = run(path, env=env, vdd=False)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(1.08 * 0.8, abs=0.005)


@pytest.mark.parametrize("skew", [2.0, -1.5])
def test_window_skew_in_carrier_degrees(tmp_path, skew):
    figures = measure(tmp_path, constant(0.5), skew_deg=skew)
    assert figures["window_skew_deg"] == pytest.approx(skew, abs=0.15)


def test_switch_step_taken_at_closing(tmp_path):
    figures = measure(tmp_path, constant(0.0), swv_rise=-1.5, swv_fall=4.0)
    assert figures["switch_step_v"] == pytest.approx(1.5, abs=0.01)


# Data that must be refused

@pytest.mark.parametrize("freq", [FREQ / 2, FREQ * 2])
def test_carrier_factor_two_fails(tmp_path, freq):
    path = write(tmp_path / "loop.dat", signals(constant(0.0), freq=freq))
    code, figures, message = run(path)
    assert code != 0
    assert "period" in message


def test_missing_file_fails(tmp_path):
    code, figures, message = run(tmp_path / "absent.dat")
    assert code != 0
    assert "does not exist" in message
    assert not figures


def test_missing_column_fails(tmp_path):
    columns = signals(constant(0.0))
    path = write(tmp_path / "loop.dat", columns[:4] + columns[5:], HEADER[:4] + HEADER[5:])
    code, _, message = run(path)
    assert code != 0
    assert "swv" in message


@pytest.mark.parametrize("damage", ["word", "short", "nan"])
def test_garbled_rows_fail(tmp_path, damage):
    path = write(tmp_path / "loop.dat", signals(constant(0.0)))
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    if damage == "word":
        fields[2] = "1.2.3e-4"
    elif damage == "short":
        fields = fields[:-1]
    else:
        fields[1] = "nan"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(path)
    assert code != 0
    assert not figures


def test_too_few_cycles_fail(tmp_path):
    time, hb, cfix, pwm, swv, ivdd = signals(constant(0.0))
    path = write(tmp_path / "loop.dat", (time, np.zeros_like(hb), cfix, pwm, swv, ivdd))
    code, _, message = run(path)
    assert code != 0
    assert "cycles" in message


def test_short_run_fails(tmp_path):
    path = write(tmp_path / "loop.dat", signals(constant(0.0), stop=120e-6))
    code, _, message = run(path)
    assert code != 0
    assert "before the stop" in message


def test_missing_vdd_fails(tmp_path):
    path = write(tmp_path / "loop.dat", signals(constant(0.0)))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    code, _, message = run(path, env=env, vdd=False)
    assert code != 0
    assert "SIGNOFF_VDD" in message
