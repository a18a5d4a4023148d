# =============================================================================
# measure.py               Bench post-processing of ngspice wrdata files
# =============================================================================
"""Figures that ngspice's own .meas cannot give: tone amplitude and THD over
whole periods, the tone on a sampled ADC input, Tian loop gain and phase
margin, servo step settling, the track time of a sampling capacitor, the gain
and level lost to a tone near the sensor's resonance beside the overload
flag, and the release of the gain and the flag after such a tone stops.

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
    if len(instants) < 8 or frequency * (instants[-1] - instants[0]) < 1 - 1e-9:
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
# Resonance tones
# -----------------------------------------------------------------------------
def flag_level(flag, supply):
    """The overload flag against half the supply, sample by sample (positive when asserted)."""
    return flag - supply / 2


def check_cases(reference, cases):
    if not cases or reference in cases or len(set(cases)) != len(cases):
        listed = ", ".join(cases) or "(none)"
        raise MeasureError(f"the cases {listed} must be distinct and differ from the reference {reference}")


def tone_gain_db(time, out, ref, frequency, start, periods):
    """Gain in dB of the tone's fundamental from ref to out over whole periods."""
    drive = harmonic(time, ref, frequency, start, periods)
    if drive <= 0:
        raise MeasureError("the input carries no tone")
    level = harmonic(time, out, frequency, start, periods)
    if level <= 0:
        raise MeasureError("the output carries no tone")
    return 20 * math.log10(level / drive)


def window_mean(time, signal, frequency, start, periods):
    grid, values = _window(time, signal, frequency, start, periods)
    return np.trapezoid(values, grid) / (grid[-1] - grid[0])


def tone_figures(data, ref, reference, cases, frequency, start, periods, loss_db):
    """[(name, value)] of the tones kind: gain, loss, level shift and flag of each case.

    A case counts as a silent loss when it loses more than loss_db against
    the reference while its overload flag stays low through the window.
    """
    check_cases(reference, cases)
    time = vector(data, "time")
    sig, supply = vector(data, ref), vector(data, "v(vdd)")
    stop = start + periods / frequency
    inside = (time >= start) & (time <= stop)
    gains, shifts, flags = {}, {}, {}
    for name in [reference] + cases:
        out = vector(data, f"v(out_{name})")
        gains[name] = tone_gain_db(time, out, sig, frequency, start, periods)
        shifts[name] = window_mean(time, out - vector(data, f"v(vcm_{name})"), frequency, start, periods)
        flag = flag_level(vector(data, f"v(ovl_{name})"), supply)[inside]
        if not len(flag):
            raise MeasureError(f"no sample of v(ovl_{name}) lies between {start:g} and {stop:g} s")
        flags[name] = int(np.any(flag > 0))

    figures = [(f"gain_{reference}_db", gains[reference])]
    silent = 0
    for name in cases:
        loss = gains[reference] - gains[name]
        figures += [(f"gain_{name}_db", gains[name]),
                    (f"loss_{name}_db", loss),
                    (f"shift_{name}_mv", (shifts[name] - shifts[reference]) * 1e3),
                    (f"ovl_{name}", flags[name])]
        if loss > loss_db and not flags[name]:
            silent += 1
    figures.append(("silent_loss", silent))
    return figures


# -----------------------------------------------------------------------------
# Release after a tone
# -----------------------------------------------------------------------------
def period_gain(time, out, ref, frequency, start):
    """Gain (a ratio) of the tone from ref to out, fitted over exactly one period from start."""
    grid = np.linspace(start, start + 1 / frequency, 257)
    level, _, _ = fit_tone(grid, np.interp(grid, time, out), frequency)
    drive, _, _ = fit_tone(grid, np.interp(grid, time, ref), frequency)
    if drive <= 0:
        raise MeasureError(f"the input carries no tone in the period from {start:g} s")
    return level / drive


def release_time(time, out, reference_out, ref, frequency, tone_stop, step, tolerance_db):
    """Time from tone_stop to the first window start from which the gain stays within tolerance.

    One-period windows start at tone_stop and every step after it. Each
    window's gain is compared with the reference's over the same window.
    An output still outside at the last window is given the whole span to
    the end of the run plus one step, so it fails any limit the run can test.
    """
    if step <= 0 or tolerance_db <= 0:
        raise MeasureError("the step and the tolerance must be positive")
    period = 1 / frequency
    if not time[0] <= tone_stop or tone_stop + period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold one period after {tone_stop:g} s")
    starts = tone_stop + step * np.arange(int((time[-1] - tone_stop - period) / step * (1 + 1e-9)) + 1)
    within = []
    for start in starts:
        reference = period_gain(time, reference_out, ref, frequency, start)
        if reference <= 0:
            raise MeasureError(f"the reference output carries no tone in the period from {start:g} s")
        gain = period_gain(time, out, ref, frequency, start)
        within.append(gain > 0 and abs(20 * math.log10(gain / reference)) <= tolerance_db)
    if not within[-1]:
        return time[-1] - tone_stop + step
    outside = np.nonzero(~np.array(within))[0]
    return starts[outside[-1] + 1] - tone_stop if len(outside) else 0.0


def flag_rises(time, flag, supply, start, stop):
    """Rising crossings of half the supply by the flag between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    high = np.interp(grid, time, flag_level(flag, supply)) > 0
    return int(np.count_nonzero(~high[:-1] & high[1:]))


def flag_end(time, flag, supply, stop):
    """Time from stop to the last fall of the flag below half the supply.

    A flag that is still asserted at the end of the run is given the whole
    span to the end.
    """
    if not time[0] <= stop < time[-1]:
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {stop:g} s")
    after = time > stop
    grid = np.concatenate([[stop], time[after]])
    level = np.interp(grid, time, flag_level(flag, supply))
    if level[-1] > 0:
        return time[-1] - stop
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if not len(falls):
        return 0.0
    k = falls[-1]
    share = level[k] / (level[k] - level[k + 1])
    return grid[k] + share * (grid[k + 1] - grid[k]) - stop


def release_figures(data, ref, reference, cases, frequency, tone_start, tone_stop, step, tolerance_db):
    """[(name, value)] of the release kind: release time, flag rises and flag end of each case."""
    check_cases(reference, cases)
    if not tone_start < tone_stop:
        raise MeasureError(f"the tone cannot stop at {tone_stop:g} s before it starts at {tone_start:g} s")
    time = vector(data, "time")
    sig, supply = vector(data, ref), vector(data, "v(vdd)")
    reference_out = vector(data, f"v(out_{reference})")
    figures, release = [], {}
    for name in cases:
        out, flag = vector(data, f"v(out_{name})"), vector(data, f"v(ovl_{name})")
        release[name] = release_time(time, out, reference_out, sig, frequency, tone_stop, step, tolerance_db) * 1e3
        figures += [(f"{name}_release_ms", release[name]),
                    (f"{name}_rises", flag_rises(time, flag, supply, tone_start, tone_stop)),
                    (f"{name}_ovl_end_ms", flag_end(time, flag, supply, tone_stop) * 1e3)]
    if sorted(cases) == ["high", "low"]:
        figures.append(("release_lag_ms", release["high"] - release["low"]))
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["tone", "held", "loops", "step", "track", "tones", "release"])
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
    parser.add_argument("--reference", help="case name of the reference amplifier, which sees no tone")
    parser.add_argument("--case", action="append", default=[], help="case name of an amplifier under a tone")
    parser.add_argument("--loss-db", type=float, default=1.0, help="gain loss above which a case has lost gain, dB")
    parser.add_argument("--tone-start", type=float, help="start of the resonance tone, s")
    parser.add_argument("--tone-stop", type=float, help="end of the resonance tone, s")
    parser.add_argument("--step", type=float, help="step between release windows, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0, help="gain band around the reference's, dB")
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
        elif args.kind == "tones":
            if args.start is None or args.reference is None or not args.case:
                raise MeasureError("tones needs --start, --reference and --case")
            for name, value in tone_figures(data, args.ref, args.reference, args.case, args.frequency,
                                            args.start, args.periods, args.loss_db):
                print(f"{args.prefix}{name} = {value:.6g}")
        elif args.kind == "release":
            if None in (args.reference, args.tone_start, args.tone_stop, args.step) or not args.case:
                raise MeasureError("release needs --reference, --case, --tone-start, --tone-stop and --step")
            for name, value in release_figures(data, args.ref, args.reference, args.case, args.frequency,
                                               args.tone_start, args.tone_stop, args.step, args.tolerance_db):
                print(f"{args.prefix}{name} = {value:.6g}")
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
