# Test-mode code script tests

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "testmode_code.py"
CODES = (0, 1, 2, 4, 8, 16, 31)
MID = 0.6
AMPLITUDE = 0.15
STEP = 0.7 * AMPLITUDE / 31


def record(tphase=142, tdone=1):
    """The controller record of benches/testmode_ctl.sv: two lines once TDONE rose, else empty."""
    return f"tdone_us 80.359\ntphase {tphase}\n" if tdone else ""


FREQ = 1.25e6


def window(code):
    index = CODES.index(code)
    return 21e-6 + 5e-6 * index, 25e-6 + 5e-6 * index


def shape(phase, third):
    """AGC output above vcm, with a third harmonic as the VGA's compression gives it."""
    return AMPLITUDE * (np.sin(phase) + third * np.sin(3 * phase))


def duty_at(x, third):
    phase = np.linspace(0.0, 2 * np.pi, 400001)[:-1]
    return float(np.mean(np.abs(shape(phase, third)) < x))


def lines(lag=100.0, taps=None, shift=0.0, third=0.0):
    taps = taps or {code: code for code in CODES}
    peak = np.max(shape(np.linspace(0, np.pi, 100001), third))
    text = [f"lag {lag}"]
    for code in CODES:
        # Duty of the window whose threshold sits at tap taps[code] plus the shift
        x = taps[code] * STEP + shift
        duty = duty_at(max(0.0, x), third)
        start, stop = window(code)
        text.append(f"duty {code} {duty} {MID + code * STEP} {MID} {peak} {start} {stop}")
    return "\n".join(text) + "\n"


def wave(third=0.0, seed=3):
    # Step time unevenly, as ngspice does
    rng = np.random.default_rng(seed)
    time = np.concatenate(([19e-6], 19e-6 + np.cumsum(rng.uniform(0.05e-9, 0.3e-9, 230000))))
    time = time[time <= 58e-6]
    upper = shape(2 * np.pi * FREQ * time, third)
    return "time v(x1.agc_p) v(x1.agc_n) v(x1.vcm)\n" + "\n".join(
        f"{t:.10e} {MID + v:.8e} {MID - v:.8e} {MID:.8e}" for t, v in zip(time, upper)) + "\n"


def run(tmp_path, text, outputs=None, waveform=None):
    path = tmp_path / "testmode.dat"
    path.write_text(text)
    outputs_path = tmp_path / "testmode_ctl.txt"
    outputs_path.write_text(record() if outputs is None else outputs)
    wave_path = tmp_path / "testmode_wave.dat"
    wave_path.write_text(wave() if waveform is None else waveform)
    result = subprocess.run([sys.executable, str(SCRIPT), "--file", str(path), "--controller", str(outputs_path),
                             "--wave", str(wave_path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result, figures


def test_exact_reading(tmp_path):
    print("code 142 for a 100 degree lag, duties on their taps")
    result, figures = run(tmp_path, lines())
    assert result.returncode == 0, result.stderr
    assert abs(figures["code_err_deg"][0] - (142 * 180 / 256 - 100)) < 1e-3
    assert len(figures["duty_err_lsb"]) == 7
    # The inversion works on sampled waveforms, so it is exact to about 0.02 step
    assert max(abs(value) for value in figures["duty_err_lsb"]) < 0.02


def test_code_error_sign(tmp_path):
    print("a code two steps high reads +1.4 degrees, two steps low -1.4")
    _, high = run(tmp_path, lines(), record(tphase=144))
    _, low = run(tmp_path, lines(), record(tphase=140))
    assert abs(high["code_err_deg"][0] - (144 * 180 / 256 - 100)) < 1e-3
    assert abs(low["code_err_deg"][0] - (140 * 180 / 256 - 100)) < 1e-3


def test_swapped_bits_caught(tmp_path):
    print("TCODE[4] and TCODE[0] swapped: code 16 selects tap 1, code 1 selects tap 16")
    taps = {code: code for code in CODES}
    taps[16], taps[1] = 1, 16
    _, figures = run(tmp_path, lines(taps=taps))
    errors = dict(zip(CODES, figures["duty_err_lsb"]))
    assert abs(errors[16] - (-15)) < 0.05
    assert abs(errors[1] - 15) < 0.05


def test_threshold_shift_in_steps(tmp_path):
    print("a half-step shift of every threshold reads +0.5 step at the upper codes")
    _, figures = run(tmp_path, lines(shift=0.5 * STEP))
    errors = dict(zip(CODES, figures["duty_err_lsb"]))
    for code in (1, 2, 4, 8, 16, 31):
        assert abs(errors[code] - 0.5) < 0.01


def test_distorted_outputs_read_on_their_taps(tmp_path):
    print("a 1% third harmonic: thresholds on their taps read within 0.05 step, not 4% low")
    _, figures = run(tmp_path, lines(third=0.01), waveform=wave(third=0.01))
    errors = dict(zip(CODES, figures["duty_err_lsb"]))
    for code in CODES:
        assert abs(errors[code]) < 0.05


def test_waveform_of_another_shape_is_caught(tmp_path):
    print("duties of distorted outputs read on a pure sine: code 16 reads over a third of a step low")
    _, figures = run(tmp_path, lines(third=0.01), waveform=wave(third=0.0))
    errors = dict(zip(CODES, figures["duty_err_lsb"]))
    assert errors[16] < -0.3
    assert errors[16] < errors[4] < 0


def test_missing_wave_fails(tmp_path):
    print("a missing waveform file must fail")
    path = tmp_path / "testmode.dat"
    path.write_text(lines())
    controller = tmp_path / "testmode_ctl.txt"
    controller.write_text(record())
    result = subprocess.run([sys.executable, str(SCRIPT), "--file", str(path), "--controller", str(controller),
                             "--wave", str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_short_wave_fails(tmp_path):
    print("a waveform that ends before the last window must fail")
    text = "\n".join(wave().splitlines()[:20000]) + "\n"
    result, _ = run(tmp_path, lines(), waveform=text)
    assert result.returncode != 0
    assert "does not cover" in result.stderr


def test_tdone_low_fails(tmp_path):
    print("TDONE that never rose must fail")
    result, _ = run(tmp_path, lines(), record(tdone=0))
    assert result.returncode != 0


def test_missing_code_fails(tmp_path):
    print("a missing duty line must fail")
    text = "\n".join(line for line in lines().splitlines() if not line.startswith("duty 8 "))
    result, _ = run(tmp_path, text)
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path):
    print("a garbled line must fail")
    result, _ = run(tmp_path, lines() + "duty 4 nan? 0.6\n")
    assert result.returncode != 0


def test_half_record_fails(tmp_path):
    print("a record with TPHASE but no TDONE time must fail")
    result, _ = run(tmp_path, lines(), "tphase 142\n")
    assert result.returncode != 0


def test_tphase_missing_fails(tmp_path):
    print("a record with the TDONE time but no TPHASE (the run ended before the next TCLK) must fail")
    result, _ = run(tmp_path, lines(), "tdone_us 80.359\n")
    assert result.returncode != 0


def test_second_rise_fails(tmp_path):
    print("TDONE rising twice must fail")
    result, _ = run(tmp_path, lines(), record() + record(tphase=150))
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    print("a missing file must fail")
    result = subprocess.run([sys.executable, str(SCRIPT), "--file", str(tmp_path / "none.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0
