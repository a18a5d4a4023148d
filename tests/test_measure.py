# =============================================================================
# test_measure.py          Bench post-processing on signals of known answer
# =============================================================================
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conserv import measure

CASES = Path(__file__).parent / "cases"


def tone(amplitude=0.3, third=0.0, frequency=1e3, periods=12, offset=1.0, points=4000):
    time = np.linspace(0, periods / frequency, points * periods // 4)
    phase = 2 * np.pi * frequency * time
    return time, offset + amplitude * np.sin(phase) + third * np.sin(3 * phase + 0.4)


def write(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------
def test_harmonic_reads_the_amplitude():
    time, signal = tone(amplitude=0.3)
    assert measure.harmonic(time, signal, 1e3, 2e-3, 10) == pytest.approx(0.3, rel=1e-4)
    time, signal = tone(amplitude=0.15)
    assert measure.harmonic(time, signal, 1e3, 2e-3, 10) == pytest.approx(0.15, rel=1e-4)


def test_harmonic_at_the_wrong_frequency_reads_little():
    time, signal = tone(amplitude=0.3)
    assert measure.harmonic(time, signal, 2e3, 2e-3, 10) < 1e-4


def test_thd_of_one_percent_third_harmonic():
    time, signal = tone(amplitude=0.3, third=0.003)
    assert measure.thd_db(time, signal, 1e3, 2e-3, 10) == pytest.approx(-40.0, abs=0.05)
    time, signal = tone(amplitude=0.3, third=0.03)
    assert measure.thd_db(time, signal, 1e3, 2e-3, 10) == pytest.approx(-20.0, abs=0.05)


def test_window_beyond_the_run_fails():
    time, signal = tone(periods=5)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(time, signal, 1e3, 2e-3, 10)


# -----------------------------------------------------------------------------
# Loops
# -----------------------------------------------------------------------------
def two_pole(frequency, gain=10.0, first=1e6, second=1e7):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 8, 400)
    margin, crossing = measure.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(59.29, abs=0.05)
    assert crossing == pytest.approx(1.2438e6, rel=2e-3)


def test_phase_margin_of_a_band_pass_loop_is_read_at_the_upper_crossing():
    frequency = np.logspace(-1, 8, 900)
    s = 2j * np.pi * frequency
    loop = two_pole(frequency) * (s / 10) / (1 + s / 10)
    margin, crossing = measure.phase_margin(frequency, loop)
    assert crossing > 1e5
    assert margin == pytest.approx(59.29, abs=0.1)


def test_phase_margin_of_a_loop_that_starts_past_180_degrees():
    frequency = np.logspace(-1, 8, 900)
    s = 2j * np.pi * frequency
    loop = two_pole(frequency) * ((s / 10) / (1 + s / 10)) ** 2 * (s / 1) / (1 + s / 1)
    margin, crossing = measure.phase_margin(frequency, loop)
    assert crossing > 1e5
    assert margin == pytest.approx(59.29, abs=0.2)


def test_unstable_loop_has_a_negative_margin():
    frequency = np.logspace(3, 9, 600)
    s = 2j * np.pi * frequency
    loop = 100 / ((1 + s / 1e6) * (1 + s / 2e6) * (1 + s / 3e6))
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency))


def test_probe_of_a_known_loop(tmp_path):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_two_pole.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = measure.read_wrdata(tmp_path / "tian_two_pole.dat")
    frequency = np.real(data["frequency"])
    loop = measure.tian(data["driven"], data["probe"])
    assert np.allclose(loop, two_pole(frequency), rtol=1e-4)
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(59.29, abs=0.05)


# -----------------------------------------------------------------------------
# Servo step
# -----------------------------------------------------------------------------
def test_first_order_step_settles_in_tau_ln10():
    time = np.linspace(0, 0.15, 30001)
    for sign in (1, -1):
        out = 1.0 + sign * np.where(time >= 0.01, 0.2 * np.exp(-(time - 0.01) / 0.016), 0.0)
        settle, undershoot = measure.step_response(time, out, 0.01)
        assert settle == pytest.approx(0.016 * math.log(10), rel=2e-3)
        assert undershoot == pytest.approx(0.0, abs=1e-9)


def test_underdamped_step_undershoot():
    time = np.linspace(0, 0.2, 40001)
    after = np.clip(time - 0.01, 0, None)
    out = np.where(time >= 0.01, 0.2 * np.exp(-after / 0.02) * np.cos(2 * np.pi * 10 * after), 0.0)
    settle, undershoot = measure.step_response(time, out, 0.01)
    omega = 2 * np.pi * 10
    lowest = (np.pi - math.atan(1 / (omega * 0.02))) / omega
    trough = np.exp(-lowest / 0.02) * -math.cos(omega * lowest)
    assert undershoot == pytest.approx(trough, rel=1e-3)
    assert settle > 0.02


def test_step_that_never_settles_fails():
    time = np.linspace(0, 0.15, 3001)
    out = np.where(time >= 0.01, 0.2 * np.exp(-(time - 0.01) / 0.1), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, out, 0.01)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------
def test_wrdata_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    write(path, ["frequency", "v(out)", "v(out)", "v(att)"], [[1, 10], [0.5, 0.25], [-0.5, 0.0], [2.0, 3.0]])
    data = measure.read_wrdata(path)
    assert data["v(out)"][0] == 0.5 - 0.5j
    assert list(data["v(att)"]) == [2.0, 3.0]


def test_cut_wrdata_fails(tmp_path):
    path = tmp_path / "cut.dat"
    path.write_text("time v(out)\n0 1.0\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out)\n0 1.0\n1e-6 1.0x3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")
    assert measure.main(["tone", "--file", str(tmp_path / "none.dat"), "--start", "0"]) == 1
