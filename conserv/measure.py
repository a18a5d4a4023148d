# =============================================================================
# measure.py               Bench post-processing of ngspice wrdata files
# =============================================================================
"""Figures that ngspice's own .meas cannot give: tone amplitude and THD over
whole periods, the tone on a sampled ADC input, Tian loop gain and phase
margin, servo step settling, and the track time of a sampling capacitor.

Each bench writes its vectors with `set wr_singlescale` and `set wr_vecnames`,
and `python3 -m conserv.measure KIND` prints `name = value` lines from them.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure."""


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------
def read_wrdata(path):
    """{vector name: array} of a wrdata file; a complex vector's two columns become one complex array."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    names = lines[0].split() if lines else []
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has a row whose length is not {len(names)}: the file is cut off or garbled")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    vectors, column = {names[0]: table[:, 0]}, 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"no vector {name}; the file has {', '.join(vectors)}")
    return vectors[name]


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------
def _window(time, signal, frequency, start, periods):
    stop = start + periods / frequency
    if periods < 1 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {periods} periods from {start:g} s")
    grid = np.linspace(start, stop, 64 * periods * 16 + 1)
    return grid, np.interp(grid, time, signal)


def harmonics(time, signal, frequency, start, periods, orders):
    """Magnitudes of harmonics of a tone over whole periods, by projection on sine and cosine."""
    grid, values = _window(time, signal, frequency, start, periods)
    span = grid[-1] - grid[0]
    found = []
    for order in orders:
        phase = 2 * np.pi * order * frequency * grid
        inphase = np.trapezoid(values * np.sin(phase), grid) * 2 / span
        quadrature = np.trapezoid(values * np.cos(phase), grid) * 2 / span
        found.append(math.hypot(inphase, quadrature))
    return found


def harmonic(time, signal, frequency, start, periods, order=1):
    return harmonics(time, signal, frequency, start, periods, [order])[0]


def thd_db(time, signal, frequency, start, periods, highest=9):
    """Total harmonic distortion, harmonics 2 to highest, against the fundamental."""
    fundamental, *rest = harmonics(time, signal, frequency, start, periods, range(1, highest + 1))
    if fundamental <= 0:
        raise MeasureError("the fundamental is zero")
    return 20 * math.log10(max(math.hypot(*rest), 1e-300) / fundamental)


# -----------------------------------------------------------------------------
# Sampled tones
# -----------------------------------------------------------------------------
def sample_instants(time, period, at, start, stop):
    """Sampling instants at + k period that fall in [start, stop), checked against the run."""
    first, last = math.ceil((start - at) / period - 1e-9), math.ceil((stop - at) / period - 1e-9) - 1
    instants = at + period * np.arange(first, last + 1)
    if not len(instants) or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold the samples from {start:g} to {stop:g} s")
    return instants


def fit_tone(instants, values, frequency):
    """(amplitude, level at the window centre, rms residual) of a least-squares sine fit.

    A straight line is fitted beside the sine, so a servo still drifting
    slowly does not leak into the amplitude.
    """
    if len(instants) < 8 or frequency * (instants[-1] - instants[0]) < 1:
        raise MeasureError(f"{len(instants)} samples do not span one period of {frequency:g} Hz")
    if frequency * np.max(np.diff(instants)) >= 0.25:
        raise MeasureError(f"fewer than four samples a period of {frequency:g} Hz")
    phase = 2 * np.pi * frequency * instants
    centre = instants.mean()
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), instants - centre])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return math.hypot(coefficients[0], coefficients[1]), coefficients[2], float(np.sqrt(np.mean(residual ** 2)))


def held_gain(time, held, source, frequency, period, at, start, periods):
    """(gain in dB, held amplitude, held level) of the samples at + k period against the source.

    The held signal is read at each sampling instant, the end of a track
    phase, and fitted by a sine of the tone's frequency, as is the source at
    the same instants. Samples that do not follow a sine (a fit residual
    above a tenth of the amplitude) fail, which is what a sampling instant
    inside the reset phase gives.
    """
    instants = sample_instants(time, period, at, start, start + periods / frequency)
    level, middle, spread = fit_tone(instants, np.interp(instants, time, held), frequency)
    drive, _, _ = fit_tone(instants, np.interp(instants, time, source), frequency)
    if drive <= 0:
        raise MeasureError("the source carries no tone")
    if level <= 0 or spread > 0.1 * level:
        raise MeasureError(f"the held samples do not follow the tone (amplitude {level:.3g}, residual {spread:.3g} rms)")
    return 20 * math.log10(level / drive), level, middle


# -----------------------------------------------------------------------------
# Loops
# -----------------------------------------------------------------------------
def tian(driven_voltage, probe_current):
    """Loop gain T from the two runs of a probe that breaks the loop.

    The probe is a series source from the driving node to the driven node and
    a shunt source into the driven node. Run 1 drives the series source with
    1 V and gives the driven node's voltage; run 2 drives the shunt source with
    1 A and gives the current through the series source. T combines the
    voltage and current return ratios as (Tv Ti - 1) / (Tv + Ti + 2).
    """
    voltage_ratio = -(driven_voltage + 1) / driven_voltage
    back = -probe_current
    current_ratio = back / (1 - back)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin where |T| last falls through 1 (the upper crossing of a band-pass loop)."""
    magnitude = np.abs(loop)
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through 0 dB in the swept range")
    k = falls[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase = np.unwrap(np.angle(loop))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    crossing = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    # Margins beyond plus or minus 180 degrees are the same loop read one turn away.
    margin = (180 + math.degrees(at) + 180) % 360 - 180
    return margin, crossing


# -----------------------------------------------------------------------------
# Servo step
# -----------------------------------------------------------------------------
def step_response(time, signal, step_time, band=0.10):
    """(settle time, undershoot share) of a high-pass response to an input step at step_time.

    A high-pass returns to the level it held before the step, which is taken as
    the final level. The jump is the largest excursion from it after the step.
    The settle time runs from the step to the last time the output lies
    outside band times the jump, and the undershoot is the largest excursion
    past the final level on the side away from the jump.
    """
    if not time[0] < step_time < time[-1]:
        raise MeasureError(f"the step at {step_time:g} s is outside the run")
    final = signal[time < step_time][-1]
    after = time >= step_time
    t, v = time[after], signal[after] - final
    peak = int(np.argmax(np.abs(v)))
    jump = v[peak]
    if jump == 0:
        raise MeasureError("the output does not move after the step")
    outside = np.nonzero(np.abs(v) > band * abs(jump))[0]
    if outside[-1] + 1 >= len(t):
        raise MeasureError(f"the output is still outside {band:.0%} of its jump at the end of the run")
    settle = t[outside[-1] + 1] - step_time
    past = -v[peak:] * math.copysign(1, jump)
    return settle, max(0.0, float(past.max())) / abs(jump)


# -----------------------------------------------------------------------------
# Track time
# -----------------------------------------------------------------------------
def half_lsb(full_scale, bits):
    if full_scale <= 0 or bits < 1:
        raise MeasureError(f"no converter has a full scale of {full_scale:g} V and {bits} bits")
    return full_scale / 2 ** bits / 2


def track_time(time, signal, connect, window, band, tail=0.25):
    """(settle time, final level) of a sampling capacitor connected at connect.

    The final level is a straight line fitted to the last tail share of the
    track window, so an output that moves slowly during the window is not
    counted as error. The settle time runs from connect to where the
    signal last leaves band around that line, interpolated between points.
    A signal that starts inside the band, or strays from the line in the
    tail, fails.
    """
    stop = connect + window
    if band <= 0 or window <= 0:
        raise MeasureError("the band and the window must be positive")
    if time[0] > connect or time[-1] < stop * (1 - 1e-12):
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {connect:g} to {stop:g} s")
    inside = (time >= connect) & (time <= stop)
    t, v = time[inside], signal[inside]
    last = t >= stop - tail * window
    if np.count_nonzero(last) < 3:
        raise MeasureError(f"fewer than three points in the last {tail:.0%} of the window at {connect:g} s")
    slope, level = np.polyfit(t[last] - stop, v[last], 1)
    error = np.abs(v - (level + slope * (t - stop)))
    if error[0] <= band:
        raise MeasureError(f"the signal at {connect:g} s starts within {band:.3g} V of its final level: nothing was connected")
    if np.any(error[last] > band):
        raise MeasureError(f"the signal is not within {band:.3g} V of its final level in the last {tail:.0%} of the window")
    k = np.nonzero(error > band)[0][-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return t[k] + share * (t[k + 1] - t[k]) - connect, level


def worst_track_time(time, signal, connects, window, band):
    """(label, settle time) of the longest of several labelled connections."""
    if not connects:
        raise MeasureError("no connection to read")
    found = [(label, track_time(time, signal, connect, window, band)[0]) for label, connect in connects]
    return max(found, key=lambda entry: entry[1])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["tone", "held", "loops", "step", "track"])
    parser.add_argument("--file", required=True, help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--out", default="v(out)", help="output vector")
    parser.add_argument("--ref", default="v(source)", help="tone input vector")
    parser.add_argument("--frequency", type=float, default=1e3)
    parser.add_argument("--start", type=float, help="tone window start, s")
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    parser.add_argument("--step-time", type=float, help="input step time, s")
    parser.add_argument("--sample-period", type=float, help="ADC sampling period, s")
    parser.add_argument("--sample-at", type=float, help="sampling instant within the period (end of track), s")
    parser.add_argument("--dc-ref", help="vector that the held level is given against")
    parser.add_argument("--loop", action="append", default=[], metavar="NAME:NODE:PROBE",
                        help="one probe: printed name, driven-node vector of run 1, probe current of run 2")
    parser.add_argument("--connect", action="append", default=[], metavar="LABEL:TIME",
                        help="one connection of the sampling capacitor: printed label, start of the track edge in s")
    parser.add_argument("--window", type=float, help="track window after each connection, s")
    parser.add_argument("--full-scale", type=float, help="converter full scale, V")
    parser.add_argument("--bits", type=int, action="append", default=[], help="converter resolution")
    args = parser.parse_args(argv)
    try:
        data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file)
        if args.kind == "tone":
            if args.start is None:
                raise MeasureError("tone needs --start")
            time = vector(data, "time")
            out, ref = vector(data, args.out), vector(data, args.ref)
            level = harmonic(time, out, args.frequency, args.start, args.periods)
            drive = harmonic(time, ref, args.frequency, args.start, args.periods)
            print(f"{args.prefix}out_mv = {level * 1e3:.6g}")
            print(f"{args.prefix}gain_db = {20 * math.log10(level / drive):.6g}")
            print(f"{args.prefix}thd_db = {thd_db(time, out, args.frequency, args.start, args.periods):.6g}")
        elif args.kind == "held":
            if None in (args.start, args.sample_period, args.sample_at):
                raise MeasureError("held needs --start, --sample-period and --sample-at")
            time = vector(data, "time")
            gain, level, middle = held_gain(time, vector(data, args.out), vector(data, args.ref), args.frequency,
                                            args.sample_period, args.sample_at, args.start, args.periods)
            print(f"{args.prefix}held_mv = {level * 1e3:.6g}")
            print(f"{args.prefix}gain_db = {gain:.6g}")
            if args.dc_ref:
                centre = args.start + args.periods / args.frequency / 2
                reference = np.interp(centre, time, vector(data, args.dc_ref))
                print(f"{args.prefix}held_offset_mv = {(middle - reference) * 1e3:.6g}")
        elif args.kind == "loops":
            frequency = np.real(vector(data, "frequency"))
            for entry in args.loop:
                name, node, probe = entry.split(":")
                margin, crossing = phase_margin(frequency, tian(vector(data, node), vector(data, probe)))
                print(f"{name}_pm_deg = {margin:.5g}")
                print(f"{name}_crossing_hz = {crossing:.5g}")
        elif args.kind == "track":
            if not args.connect or None in (args.window, args.full_scale) or not args.bits:
                raise MeasureError("track needs --connect, --window, --full-scale and --bits")
            connects = []
            for entry in args.connect:
                label, _, at = entry.partition(":")
                connects.append((label, float(at)))
            time, held = vector(data, "time"), vector(data, args.out)
            for label, connect in connects:
                _, level = track_time(time, held, connect, args.window, half_lsb(args.full_scale, max(args.bits)))
                if args.dc_ref:
                    level -= np.interp(connect + args.window, time, vector(data, args.dc_ref))
                print(f"{args.prefix}level_{label}_mv = {level * 1e3:.6g}")
            for bits in args.bits:
                band = half_lsb(args.full_scale, bits)
                for label, connect in connects:
                    settle, _ = track_time(time, held, connect, args.window, band)
                    print(f"{args.prefix}t{bits}_{label}_us = {settle * 1e6:.6g}")
                _, worst = worst_track_time(time, held, connects, args.window, band)
                print(f"{args.prefix}t{bits}_us = {worst * 1e6:.6g}")
        else:
            if args.step_time is None:
                raise MeasureError("step needs --step-time")
            settle, undershoot = step_response(vector(data, "time"), vector(data, args.out), args.step_time)
            print(f"settle_ms = {settle * 1e3:.6g}")
            print(f"undershoot_pct = {undershoot * 100:.6g}")
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
