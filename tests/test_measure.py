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
# Sampled tones
# -----------------------------------------------------------------------------
def sampled(amplitude=0.1, drift=0.0, periods=6, step=20e-9):
    """ADC input at 20 kS/s: tracks vcm plus a 1 kHz tone to 24.99 us of each 50 us, held at vss after."""
    time = np.arange(0, periods * 1e-3 + step / 2, step)
    source = 1e-3 * np.sin(2 * np.pi * 1e3 * time)
    tracking = np.mod(time, 50e-6) <= 24.99e-6
    level = 1.0 + drift * time / time[-1]
    held = np.where(tracking, level + amplitude * np.sin(2 * np.pi * 1e3 * time - 0.3), 0.0)
    return time, held, source


def test_held_gain_reads_the_amplitude():
    time, held, source = sampled(amplitude=0.1)
    gain, level, middle = measure.held_gain(time, held, source, 1e3, 50e-6, 24.98e-6, 1e-3, 4)
    assert gain == pytest.approx(40.0, abs=0.01)
    assert level == pytest.approx(0.1, rel=1e-3)
    assert middle == pytest.approx(1.0, abs=1e-4)
    time, held, source = sampled(amplitude=0.2)
    gain, _, _ = measure.held_gain(time, held, source, 1e3, 50e-6, 24.98e-6, 1e-3, 4)
    assert gain == pytest.approx(46.02, abs=0.01)


def test_held_gain_ignores_a_slow_drift():
    time, held, source = sampled(amplitude=0.1, drift=0.02)
    gain, _, _ = measure.held_gain(time, held, source, 1e3, 50e-6, 24.98e-6, 1e-3, 4)
    assert gain == pytest.approx(40.0, abs=0.01)


def test_held_gain_at_the_end_of_reset_fails():
    time, held, source = sampled()
    with pytest.raises(measure.MeasureError):
        measure.held_gain(time, held, source, 1e3, 50e-6, 49.98e-6, 1e-3, 4)


def test_held_gain_with_too_few_samples_a_period_fails():
    time, held, source = sampled()
    with pytest.raises(measure.MeasureError):
        measure.held_gain(time, held, source, 1e3, 300e-6, 24.98e-6, 1e-3, 4)


def test_held_window_beyond_the_run_fails():
    time, held, source = sampled(periods=3)
    with pytest.raises(measure.MeasureError):
        measure.held_gain(time, held, source, 1e3, 50e-6, 24.98e-6, 1e-3, 4)


def held_command(path):
    return ["held", "--file", str(path), "--out", "v(sample)", "--sample-period", "50e-6",
            "--sample-at", "24.98e-6", "--start", "1e-3", "--periods", "4"]


def test_held_command(tmp_path, capsys):
    time, held, source = sampled(amplitude=0.1, periods=5)
    vcm = np.full_like(time, 0.99)
    write(tmp_path / "adc.dat", ["time", "v(sample)", "v(source)", "v(vcm)"], [time, held, source, vcm])
    assert measure.main(held_command(tmp_path / "adc.dat") + ["--dc-ref", "v(vcm)"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(printed["held_mv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(printed["held_offset_mv"]) == pytest.approx(10.0, abs=0.1)


def test_held_command_on_a_missing_cut_or_garbled_file_fails(tmp_path):
    assert measure.main(held_command(tmp_path / "none.dat")) == 1
    time, held, source = sampled(amplitude=0.1, periods=3, step=100e-9)
    write(tmp_path / "cut.dat", ["time", "v(sample)", "v(source)"], [time, held, source])
    assert measure.main(held_command(tmp_path / "cut.dat")) == 1
    (tmp_path / "garbled.dat").write_text("time v(sample) v(source)\n0 1.0 0\n1e-6 1.0x3 0\n")
    assert measure.main(held_command(tmp_path / "garbled.dat")) == 1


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
# Track time
# -----------------------------------------------------------------------------
def tracked(connect=1e-6, level=1.35, tau=1e-6, slope=0.0, stop=60e-6, step=5e-9):
    """Sampling capacitor at vss until connect, then a first-order approach to a slowly moving level."""
    time = np.arange(0, stop, step)
    target = level + slope * (time - connect)
    after = np.clip(time - connect, 0, None)
    return time, np.where(time >= connect, target * (1 - np.exp(-after / tau)), 0.0)


def test_half_lsb_of_a_1v8_converter():
    assert measure.half_lsb(1.8, 10) == pytest.approx(0.87890625e-3)
    assert measure.half_lsb(1.8, 12) == pytest.approx(0.2197265625e-3)


def test_first_order_track_time_is_tau_ln_of_level_over_band():
    band = measure.half_lsb(1.8, 12)
    for level, tau in ((1.35, 1e-6), (0.65, 2e-6)):
        time, held = tracked(level=level, tau=tau)
        settle, final = measure.track_time(time, held, 1e-6, 50e-6, band)
        assert settle == pytest.approx(tau * math.log(level / band), rel=2e-3)
        assert final == pytest.approx(level, abs=1e-6)


def test_track_time_follows_a_moving_output():
    band = measure.half_lsb(1.8, 12)
    time, held = tracked(slope=20.0)
    settle, _ = measure.track_time(time, held, 1e-6, 50e-6, band)
    assert settle == pytest.approx(1e-6 * math.log(1.35 / band), rel=0.02)


def test_track_time_counted_from_a_settled_instant_fails():
    time, held = tracked()
    with pytest.raises(measure.MeasureError):
        measure.track_time(time, held, 20e-6, 30e-6, measure.half_lsb(1.8, 12))


def test_track_time_that_does_not_settle_in_the_window_fails():
    time, held = tracked(tau=10e-6)
    with pytest.raises(measure.MeasureError):
        measure.track_time(time, held, 1e-6, 50e-6, measure.half_lsb(1.8, 12))


def test_track_window_beyond_the_run_fails():
    time, held = tracked(stop=40e-6)
    with pytest.raises(measure.MeasureError):
        measure.track_time(time, held, 1e-6, 50e-6, measure.half_lsb(1.8, 12))


def two_tracks(first_tau, second_tau):
    """Connections at 1 us (to 1.35 V) and 101 us (to 0.65 V), reset to vss between them."""
    time = np.arange(0, 160e-6, 5e-9)
    held = np.zeros_like(time)
    for connect, level, tau, stop in ((1e-6, 1.35, first_tau, 60e-6), (101e-6, 0.65, second_tau, 160e-6)):
        inside = (time >= connect) & (time < stop)
        held[inside] = level * (1 - np.exp(-(time[inside] - connect) / tau))
    return time, held


def test_worst_track_time_in_both_orders():
    band = measure.half_lsb(1.8, 10)
    connects = [("high", 1e-6), ("low", 101e-6)]
    time, held = two_tracks(1e-6, 2e-6)
    label, settle = measure.worst_track_time(time, held, connects, 50e-6, band)
    assert label == "low"
    assert settle == pytest.approx(2e-6 * math.log(0.65 / band), rel=2e-3)
    time, held = two_tracks(2e-6, 1e-6)
    label, settle = measure.worst_track_time(time, held, connects, 50e-6, band)
    assert label == "high"
    assert settle == pytest.approx(2e-6 * math.log(1.35 / band), rel=2e-3)


def track_command(path):
    return ["track", "--file", str(path), "--out", "v(sample)", "--dc-ref", "v(vcm)", "--connect", "high:1e-6",
            "--connect", "low:101e-6", "--window", "50e-6", "--full-scale", "1.8", "--bits", "10", "--bits", "12"]


def test_track_command(tmp_path, capsys):
    time, held = two_tracks(1e-6, 2e-6)
    write(tmp_path / "track.dat", ["time", "v(sample)", "v(vcm)"], [time, held, np.full_like(time, 1.0)])
    assert measure.main(track_command(tmp_path / "track.dat")) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["level_high_mv"] == pytest.approx(350.0, abs=0.01)
    assert printed["level_low_mv"] == pytest.approx(-350.0, abs=0.01)
    assert printed["t10_high_us"] == pytest.approx(math.log(1.35 / 0.87890625e-3), rel=2e-3)
    assert printed["t12_us"] == pytest.approx(2 * math.log(0.65 / 0.2197265625e-3), rel=2e-3)
    assert printed["t12_us"] == printed["t12_low_us"]


def test_track_command_on_a_missing_cut_or_garbled_file_fails(tmp_path):
    assert measure.main(track_command(tmp_path / "none.dat")) == 1
    time, held = two_tracks(1e-6, 2e-6)
    cut = time < 120e-6
    write(tmp_path / "cut.dat", ["time", "v(sample)", "v(vcm)"], [time[cut], held[cut], np.ones(cut.sum())])
    assert measure.main(track_command(tmp_path / "cut.dat")) == 1
    (tmp_path / "garbled.dat").write_text("time v(sample) v(vcm)\n0 0 1\n1e-6 0.5x 1\n")
    assert measure.main(track_command(tmp_path / "garbled.dat")) == 1
    write(tmp_path / "track.dat", ["time", "v(sample)", "v(vcm)"], [time, held, np.ones_like(time)])
    assert measure.main(track_command(tmp_path / "track.dat")[:-4]) == 1


# -----------------------------------------------------------------------------
# Resonance tones
# -----------------------------------------------------------------------------
def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def resonance(path, cases, stop=5e-3, drive=1e-3):
    """A 1 kHz input and, for each case, an output of a given gain and shift on a 20 kHz tone, with its flag."""
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    sig = drive * np.sin(2 * np.pi * 1e3 * time)
    names, columns = ["time", "v(sig)", "v(vdd)"], [time, sig, np.full_like(time, 1.8)]
    for name, (gain, shift, flag) in cases.items():
        high = np.zeros_like(time, dtype=bool)
        for rise, fall in flag:
            high |= (time >= rise) & (time < fall)
        names += [f"v(out_{name})", f"v(vcm_{name})", f"v(ovl_{name})"]
        columns += [0.9 + shift + gain * sig + 0.2 * np.sin(2 * np.pi * 20e3 * time),
                    np.full_like(time, 0.9), np.where(high, 1.8, 0.0)]
    write(path, names, columns)


def tones_command(path, cases):
    command = ["tones", "--file", str(path), "--ref", "v(sig)", "--start", "1e-3", "--periods", "4", "--reference", "r"]
    for name in cases:
        command += ["--case", name]
    return command


def test_tones_gain_loss_and_shift(tmp_path, capsys):
    resonance(tmp_path / "tone.dat", {"r": (100, 0.0, []), "a": (50, -20e-3, []), "b": (100, 15e-3, [])})
    assert measure.main(tones_command(tmp_path / "tone.dat", ["a", "b"])) == 0
    figures = printed(capsys)
    assert figures["gain_r_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_a_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["loss_a_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["loss_b_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["shift_a_mv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["shift_b_mv"] == pytest.approx(15.0, abs=0.01)
    assert figures["ovl_a"] == 0 and figures["ovl_b"] == 0
    assert figures["silent_loss"] == 1


def test_silent_loss_counts_only_lossy_cases_with_the_flag_low(tmp_path, capsys):
    slight = 100 * 10 ** (-0.5 / 20)
    flagged, quiet = [(2e-3, 2.1e-3)], [(0.2e-3, 0.8e-3), (5.1e-3, 5.5e-3)]
    for lossy, caught in (("a", "b"), ("b", "a")):
        cases = {"r": (100, 0.0, []), lossy: (50, 0.0, quiet), caught: (40, 0.0, flagged),
                 "c": (100, 0.0, []), "d": (slight, 0.0, [])}
        resonance(tmp_path / "tone.dat", cases, stop=6e-3)
        for order in (["a", "b", "c", "d"], ["d", "c", "b", "a"]):
            assert measure.main(tones_command(tmp_path / "tone.dat", order)) == 0
            figures = printed(capsys)
            assert figures[f"ovl_{lossy}"] == 0 and figures[f"ovl_{caught}"] == 1
            assert figures[f"loss_{lossy}_db"] == pytest.approx(6.02, abs=0.01)
            assert figures[f"loss_{caught}_db"] == pytest.approx(7.96, abs=0.01)
            assert figures["silent_loss"] == 1


def test_tones_command_on_bad_data_fails(tmp_path):
    cases = {"r": (100, 0.0, []), "a": (50, 0.0, [])}
    resonance(tmp_path / "tone.dat", cases)
    assert measure.main(tones_command(tmp_path / "tone.dat", ["a", "b"])) == 1
    assert measure.main(tones_command(tmp_path / "tone.dat", ["a"])[:-4] + ["--periods", "5"]) == 1
    assert measure.main(tones_command(tmp_path / "tone.dat", ["a"])[:-2]) == 1
    resonance(tmp_path / "short.dat", cases, stop=4e-3)
    assert measure.main(tones_command(tmp_path / "short.dat", ["a"])) == 1
    resonance(tmp_path / "silent.dat", cases, drive=0.0)
    assert measure.main(tones_command(tmp_path / "silent.dat", ["a"])) == 1
    (tmp_path / "garbled.dat").write_text("time v(sig) v(vdd)\n0 0 1.8\n1e-6 1.0x3 1.8\n")
    assert measure.main(tones_command(tmp_path / "garbled.dat", ["a"])) == 1


# -----------------------------------------------------------------------------
# Release after a tone
# -----------------------------------------------------------------------------
def hold(path, cases, stop=20e-3):
    """A 1 kHz input under a tone from 1 to 11 ms, and per case a gain held at 30 dB until its release after the tone."""
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    sig = 1e-3 * np.sin(2 * np.pi * 1e3 * time)
    names, columns = ["time", "v(sig)", "v(vdd)", "v(out_r)"], [time, sig, np.full_like(time, 1.8), 0.9 + 100 * sig]
    for name, (release, flag) in cases.items():
        held = (time >= 1e-3) & (time < 11e-3 + release)
        high = np.zeros_like(time, dtype=bool)
        for rise, fall in flag:
            high |= (time >= rise) & (time < fall)
        names += [f"v(out_{name})", f"v(ovl_{name})"]
        columns += [0.9 + np.where(held, 10 ** 1.5, 100) * sig, np.where(high, 1.8, 0.0)]
    write(path, names, columns)


def release_command(path, cases):
    command = ["release", "--file", str(path), "--ref", "v(sig)", "--reference", "r", "--tone-start", "1e-3",
               "--tone-stop", "11e-3", "--step", "0.25e-3"]
    for name in cases:
        command += ["--case", name]
    return command


def test_release_time_and_lag_in_both_orders(tmp_path, capsys):
    for high, low in ((3e-3, 1e-3), (1e-3, 3e-3)):
        hold(tmp_path / "hold.dat", {"high": (high, []), "low": (low, [])})
        assert measure.main(release_command(tmp_path / "hold.dat", ["high", "low"])) == 0
        figures = printed(capsys)
        assert figures["high_release_ms"] == pytest.approx(high * 1e3, abs=0.25)
        assert figures["low_release_ms"] == pytest.approx(low * 1e3, abs=0.25)
        assert figures["release_lag_ms"] == figures["high_release_ms"] - figures["low_release_ms"]
        assert figures["release_lag_ms"] == pytest.approx((high - low) * 1e3, abs=0.25)


def test_release_that_never_comes_is_the_whole_span_plus_one_step(tmp_path, capsys):
    hold(tmp_path / "hold.dat", {"high": (math.inf, []), "low": (0.0, [])})
    assert measure.main(release_command(tmp_path / "hold.dat", ["high", "low"])) == 0
    figures = printed(capsys)
    assert figures["high_release_ms"] == pytest.approx(9.25, abs=1e-6)
    assert figures["low_release_ms"] == pytest.approx(0.0, abs=1e-6)


def test_release_lag_needs_exactly_high_and_low(tmp_path, capsys):
    hold(tmp_path / "hold.dat", {"high": (3e-3, []), "mid": (1e-3, [])})
    assert measure.main(release_command(tmp_path / "hold.dat", ["high", "mid"])) == 0
    figures = printed(capsys)
    assert "release_lag_ms" not in figures
    assert figures["mid_release_ms"] == pytest.approx(1.0, abs=0.25)


def test_flag_rises_and_end(tmp_path, capsys):
    cases = {"twice": (0.0, [(2e-3, 4e-3), (6e-3, 12e-3)]), "held": (0.0, [(0.5e-3, 11.5e-3)]),
             "stuck": (0.0, [(2e-3, math.inf)]), "quiet": (0.0, [])}
    hold(tmp_path / "hold.dat", cases)
    assert measure.main(release_command(tmp_path / "hold.dat", cases)) == 0
    figures = printed(capsys)
    assert [figures[f"{name}_rises"] for name in cases] == [2, 0, 1, 0]
    assert figures["twice_ovl_end_ms"] == pytest.approx(1.0, abs=1e-3)
    assert figures["held_ovl_end_ms"] == pytest.approx(0.5, abs=1e-3)
    assert figures["stuck_ovl_end_ms"] == pytest.approx(9.0, abs=1e-3)
    assert figures["quiet_ovl_end_ms"] == 0


def test_release_command_on_bad_data_fails(tmp_path):
    hold(tmp_path / "hold.dat", {"high": (3e-3, []), "low": (1e-3, [])})
    assert measure.main(release_command(tmp_path / "hold.dat", ["high", "mid"])) == 1
    assert measure.main(release_command(tmp_path / "hold.dat", ["high", "r"])) == 1
    assert measure.main(release_command(tmp_path / "hold.dat", ["high"])[:-4]) == 1
    assert measure.main(release_command(tmp_path / "hold.dat", ["high"]) + ["--tone-stop", "25e-3"]) == 1
    hold(tmp_path / "short.dat", {"high": (3e-3, [])}, stop=11.5e-3)
    assert measure.main(release_command(tmp_path / "short.dat", ["high"])) == 1
    (tmp_path / "garbled.dat").write_text("time v(sig) v(vdd)\n0 0 1.8\n1e-6 1.0x3 1.8\n")
    assert measure.main(release_command(tmp_path / "garbled.dat", ["high"])) == 1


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
