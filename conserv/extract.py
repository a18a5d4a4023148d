# =============================================================================
# extract.py               Behavioural model parameters from the blocks
# =============================================================================
"""Parameters of the Verilog-A channel model, fitted to transistor runs of each block.

Every block is fed from the real reference and bias and loaded as in the
channel. The decks print single figures and write their sweeps and noise
densities with wrdata, and the fits below turn those into the model's
parameters in SI units at the run's temperature.
"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from conserv import logs
from conserv.measure import MeasureError, read_wrdata

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PROCESSES = 2

# Peak of amp and out at 300 mV output, where the model's THD must match.
# Only OTA1 and the GCT see that swing in the channel. The others are fitted
# at the same peak so that overload and start-up keep their large-signal shape.
DISTORTION_AMPLITUDE = 0.3
NOISE_BAND = (1.0, 10e3)
# The GCT's transconductance rolls off a few hundred Hz up, so its
# input-referred density rises there. The servo works far below.
GCT_NOISE_BAND = (1.0, 100.0)
NOISE_MISFIT = 2.0
SLOPE_TOLERANCE = 0.10
# Points nearer zero than this carry the rounding of the sweep source, not a slope
SMALLEST_INPUT = 1e-4
ADC_LOAD = 2e-12
DONE_MARK = "done"
BOLTZMANN = 1.380649e-23

# The hold times after an upper and a lower trip share one capacitor and drain
HOLD_SPREAD = 0.25

PARAMETERS = (
    "vcm0", "rvcm", "swvcm", "sfvcm",
    "rp", "cp",
    "gm0", "vl0", "a20", "go0", "co0", "sw0", "sf0",
    "gm1", "vl1", "a21", "go1", "co1", "sw1", "sf1", "rf1", "cf1",
    "gm2lo", "gm2hi", "vl2", "a22", "r2", "cint", "sw2", "sf2",
    "gm3", "vl3", "a23", "go3", "co3", "sw3", "sf3",
    "gm4", "vl4", "a24", "go4", "co4", "sw4", "sf4",
    "gmb", "vlb", "cb", "swb", "sfb",
    "vh", "vl", "thold", "tmode", "tsat", "rsw", "kfast",
)

# Printed name suffix and scale of each kind of parameter
UNITS = {
    "vcm0": ("v", 1.0), "rvcm": ("kohm", 1e-3), "r2": ("gohm", 1e-9), "cint": ("pf", 1e12),
    "gm": ("ns", 1e9), "vl": ("mv", 1e3), "go": ("ns", 1e9), "co": ("ff", 1e15), "cb": ("ff", 1e15),
    "sw": ("v2_hz", 1.0), "sf": ("v2", 1.0), "a2": ("per_v", 1.0),
    "rf": ("mohm", 1e-6), "cf": ("pf", 1e12), "rp": ("mohm", 1e-6), "cp": ("pf", 1e12),
    "vh": ("mv", 1e3), "thold": ("ms", 1e3), "tmode": ("ms", 1e3), "tsat": ("us", 1e6), "rsw": ("kohm", 1e-3), "kfast": ("times", 1.0),
}

# Figures that each deck prints
FIGURES = {
    "ota_gm0": ("gm", "co"),
    "ota_gm1": ("gm", "co", "rf", "cf"),
    "ota_gm3": ("gm", "co"),
    "ota_gm4": ("gm", "co"),
    "gct": ("gm_mid", "gm_fast", "r2", "cint", "gm_low", "gm_high"),
    "ota_buf": ("rout",),
    "vcm": ("level", "rout"),
    "detector": ("upper_mv", "lower_mv", "hold_upper_ms", "hold_lower_ms", "switch_kohm",
                 "sat_us", "fast_during", "fast_between", "hold_mode_ms"),
}


class ExtractError(Exception):
    """A run failed, or its data cannot give a parameter."""


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def odd_part(v, i):
    """(x, (I(x) - I(-x)) / 2) on the positive sweep points that have a mirror in the sweep."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.shape != i.shape or v.size < 5 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise ExtractError("the sweep is short, uneven or not finite")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if np.any(np.diff(v) <= 0):
        raise ExtractError("the sweep repeats an input value")
    reach = min(v[-1], -v[0])
    x = v[(v >= SMALLEST_INPUT) & (v <= reach * (1 + 1e-9))]
    if x.size < 2:
        raise ExtractError(f"the sweep from {v[0]:g} to {v[-1]:g} V does not straddle zero")
    return x, (np.interp(x, v, i) - np.interp(-x, v, i)) / 2


def slope_at_zero(v, i):
    """Slope of I(v) at v = 0 from the odd part at the sweep's smallest step."""
    x, odd = odd_part(v, i)
    return odd[0] / x[0]


def distortion(v, i, amplitude):
    """THD of the current when the sweep's input is driven by amplitude sin(t), harmonics 2 to 9."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    order = np.argsort(v)
    v, i = v[order], i[order]
    if amplitude > min(v[-1], -v[0]) * (1 + 1e-9):
        raise ExtractError(f"the sweep from {v[0]:g} to {v[-1]:g} V is short of the {amplitude:g} V amplitude")
    phase = (np.arange(4096) + 0.5) * 2 * np.pi / 4096
    current = np.interp(amplitude * np.sin(phase), v, i)
    harmonics = np.abs(np.fft.rfft(current)[1:10])
    if not harmonics[0] > 0:
        raise ExtractError("the sweep gives no fundamental")
    return float(np.sqrt(np.sum(harmonics[1:] ** 2)) / harmonics[0])


def tanh_distortion(vl, amplitude):
    v = np.linspace(-amplitude, amplitude, 4001)
    return distortion(v, np.tanh(v / vl), amplitude)


def even_part(v, i):
    """(x, (I(x) + I(-x)) / 2 - I(0)) on the positive sweep points that have a mirror in the sweep."""
    x, _ = odd_part(v, i)
    order = np.argsort(v)
    v, i = np.asarray(v, dtype=float)[order], np.asarray(i, dtype=float)[order]
    return x, (np.interp(x, v, i) + np.interp(-x, v, i)) / 2 - np.interp(0.0, v, i)


def fit_tanh(v, i, amplitude=DISTORTION_AMPLITUDE):
    """(gm, vl, a2) of I = gm (u + a2 u^2), u = vl tanh(v / vl), fitted to a DC sweep.

    gm is the slope at zero. vl gives the tanh the THD of the sweep's odd
    part at the given sine amplitude, so that the limit keeps the sweep's
    large-signal shape. a2 is the least-squares fit of the even part out to
    that amplitude or vl / 2, whichever is smaller, so that it is the
    curvature where the tanh is still nearly straight. A strongly limited
    OTA such as OTA0 sees only millivolts in the channel, and its even part
    far out would put a second harmonic into the model that the channel
    does not have.
    """
    gm = slope_at_zero(v, i)
    if not gm > 0:
        raise ExtractError(f"the slope at zero is {gm:.4g} S, not a positive transconductance")
    x, odd = odd_part(v, i)
    if amplitude > x[-1] * (1 + 1e-9):
        raise ExtractError(f"the sweep reaches {x[-1]:g} V, short of the {amplitude:g} V amplitude")
    target = distortion(np.concatenate((-x[::-1], x)), np.concatenate((-odd[::-1], odd)), amplitude)
    low, high = math.log(amplitude / 100), math.log(amplitude * 100)
    # An odd part straighter than the widest tanh takes that tanh
    target = max(target, tanh_distortion(math.exp(high), amplitude) * (1 + 1e-6))
    if not target < tanh_distortion(math.exp(low), amplitude):
        raise ExtractError(f"the odd THD of the sweep is {target:.4g} at {amplitude:g} V, which no tanh between "
                           f"{amplitude / 100:g} and {amplitude * 100:g} V gives")
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_distortion(math.exp(middle), amplitude) > target:
            low = middle
        else:
            high = middle
    vl = math.exp((low + high) / 2)

    x, even = even_part(v, i)
    span = x <= min(amplitude, vl / 2) * (1 + 1e-9)
    if np.count_nonzero(span) < 3:
        raise ExtractError(f"the sweep holds {np.count_nonzero(span)} points within {min(amplitude, vl / 2):g} V")
    square = (vl * np.tanh(x[span] / vl)) ** 2
    a2 = float(np.sum(even[span] * square) / (gm * np.sum(square * square)))
    return gm, vl, a2


def output_conductance(v, i):
    """go = -dI/dV of the current delivered into out, a least-squares line over the sweep."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.shape != i.shape or v.size < 3 or np.ptp(v) <= 0:
        raise ExtractError("the output sweep is short or flat")
    go = -np.polyfit(v, i, 1)[0]
    if not go >= 0:
        raise ExtractError(f"the output conductance is {go:.4g} S, below zero")
    return float(go)


def fit_noise(frequency, density, band=NOISE_BAND):
    """(sw, sf) of S(f) = sw + sf / f over the band, least squares on the relative error.

    A term that would come out negative is dropped and the other refitted.
    A fit that misses any point by more than NOISE_MISFIT fails.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    if f.size < 4 or not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise ExtractError(f"the noise density holds {f.size} usable points in {band[0]:g} to {band[1]:g} Hz")
    terms = np.stack((1 / s, 1 / (f * s)), axis=1)
    best = None
    for used in ((0, 1), (0,), (1,)):
        solution = np.zeros(2)
        solution[list(used)] = np.linalg.lstsq(terms[:, used], np.ones_like(s), rcond=None)[0]
        if np.all(solution >= 0):
            misfit = np.max(np.abs(np.log((solution[0] + solution[1] / f) / s)))
            if best is None or misfit < best[0]:
                best = (misfit, solution)
    if best is None or best[0] > math.log(NOISE_MISFIT):
        raise ExtractError(f"sw + sf / f misses the density by more than a factor {NOISE_MISFIT:g} "
                           f"in {band[0]:g} to {band[1]:g} Hz")
    return float(best[1][0]), float(best[1][1])


def corner_frequency(frequency, gain):
    """The -3 dB frequency of a low-pass gain, against its lowest-frequency value."""
    frequency, gain = np.asarray(frequency, dtype=float), np.abs(np.asarray(gain))
    if frequency.size < 2 or not gain[0] > 0:
        raise ExtractError("the .ac response is empty or zero")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ExtractError(f"the gain never falls 3 dB below {gain[0]:.4g} up to {frequency[-1]:g} Hz")
    k = below[0]
    share = math.log(gain[k - 1] / level) / math.log(gain[k - 1] / gain[k])
    return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))


def input_pole(frequency, gain, impedance):
    """(rp, cp) of the RC section ahead of OTA0's gate.

    The pole is the -3 dB frequency of the transconductance. rp is the real
    part of the impedance at inp at that frequency, and cp gives the pole
    with it, the gate capacitance of the pair included.
    """
    frequency = np.asarray(frequency, dtype=float)
    pole = corner_frequency(frequency, gain)
    resistance = float(np.interp(math.log(pole), np.log(frequency), np.real(np.asarray(impedance))))
    rp = positive("rp", resistance)
    return rp, 1 / (2 * math.pi * rp * pole)


def gate_noise(frequency, density, rp, cp, temp):
    """The input-referred density of OTA0 at its gate, from the density at inp.

    The thermal noise of rp is taken out, because the model puts it in rp,
    and the rest is divided by the pole's gain so that it rises above the
    pole again in the model as it does at inp.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    thermal = 4 * BOLTZMANN * (temp + 273.15) * rp
    return (density - thermal) / (1 + (2 * math.pi * frequency * rp * cp) ** 2)


def output_limit(source, sink):
    """The larger of the currents that the buffer can source and sink.

    The ADC load is reset to vss every period and recharged by the buffer's
    sourcing side, so the model follows that side.
    """
    if not (source > 0 and sink > 0):
        raise ExtractError(f"the buffer sources {source:.4g} A and sinks {sink:.4g} A, not both positive")
    return max(source, sink)


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ExtractError(f"{name} is {value!r}, not a finite positive value")
    return value


def agreeing(name, value, reference):
    """value, after checking it within SLOPE_TOLERANCE of reference."""
    if not abs(value - reference) <= SLOPE_TOLERANCE * abs(reference):
        raise ExtractError(f"{name}: the DC sweep gives {value:.5g} against {reference:.5g} from .ac")
    return value


# -----------------------------------------------------------------------------
# Block parameters from one deck's results
# -----------------------------------------------------------------------------
def ota_parameters(index, figures, data, tied):
    """gm, vl, go, co, sw, sf of one OTA. A tied OTA has inn on out, as OTA1 and OTA4.

    An OTA whose deck prints rf and cf senses inn through that RC section, as
    OTA1 does for the band limit, and gets them as rf and cf of its index.
    """
    gm = positive(f"gm{index}", figures["gm"])
    go = output_conductance(data["output"]["vout"], data["output"]["iout"])
    sweep = data["sweep"]
    vin, iout = sweep["vin"], sweep["iout"]
    if tied:
        # In the tied sweep out moves against the input, so go adds to the slope
        iout = iout - go * vin
    slope, vl, a2 = fit_tanh(vin, iout)
    agreeing(f"gm{index}", slope, gm)
    sw, sf = fit_noise(data["noise"]["frequency"], data["noise"]["density"])
    found = {f"gm{index}": gm, f"vl{index}": vl, f"a2{index}": a2, f"go{index}": go,
             f"co{index}": positive(f"co{index}", figures["co"]),
             f"sw{index}": sw, f"sf{index}": sf}
    if "rf" in figures:
        found[f"rf{index}"] = positive(f"rf{index}", figures["rf"])
        found[f"cf{index}"] = positive(f"cf{index}", figures["cf"])
    return found


def gct_parameters(figures, data):
    low, high = positive("gm2lo", figures["gm_low"]), positive("gm2hi", figures["gm_high"])
    if not low < figures["gm_mid"] < high:
        raise ExtractError(f"gm2 at codes 0, 16, 31 is {low:.4g}, {figures['gm_mid']:.4g}, {high:.4g} S, not rising")
    slope, vl, a2 = fit_tanh(data["sweep"]["vin"], data["sweep"]["iout"])
    agreeing("gm2", slope, figures["gm_mid"])
    sw, sf = fit_noise(data["noise"]["frequency"], data["noise"]["density"], GCT_NOISE_BAND)
    # The fast leg is drawn as ten times the tail, for a factor of 11. The
    # measured factor is taken, and the model scales the limit by it too.
    kfast = figures["gm_fast"] / figures["gm_mid"]
    if not kfast > 1:
        raise ExtractError(f"gm2 is {figures['gm_fast']:.4g} S with fast high against {figures['gm_mid']:.4g} S, "
                           "no faster")
    return {"gm2lo": low, "gm2hi": high, "vl2": vl, "a22": a2, "r2": positive("r2", figures["r2"]),
            "cint": positive("cint", figures["cint"]), "sw2": sw, "sf2": sf, "kfast": kfast}


def buffer_parameters(figures, data):
    gmb = 1 / positive("closed-loop output resistance", figures["rout"])
    sweep = data["sweep"]["iout"]
    vlb = output_limit(float(np.max(sweep)), float(-np.min(sweep))) / gmb
    f3db = corner_frequency(data["ac"]["frequency"], data["ac"]["gain"])
    cb = gmb / (2 * math.pi * f3db) - ADC_LOAD
    if not cb >= 0:
        raise ExtractError(f"the -3 dB frequency {f3db:.4g} Hz is above gmb over the 2 pF load alone")
    sw, sf = fit_noise(data["noise"]["frequency"], data["noise"]["density"])
    return {"gmb": gmb, "vlb": vlb, "cb": cb, "swb": sw, "sfb": sf}


def ota0_parameters(figures, data, temp):
    """OTA0 with rp and cp ahead of it, its noise referred to the gate."""
    pole = data["pole"]
    rp, cp = input_pole(pole["frequency"], pole["gain"], pole["zin"])
    noise = data["noise"]
    density = gate_noise(noise["frequency"], noise["density"], rp, cp, temp)
    inside = (noise["frequency"] >= NOISE_BAND[0]) & (noise["frequency"] <= NOISE_BAND[1])
    if not np.all(density[inside] > 0):
        raise ExtractError(f"the density at inp falls to the thermal noise of rp = {rp:.4g} Ohm")
    found = ota_parameters(0, figures, dict(data, noise={"frequency": noise["frequency"], "density": density}),
                           tied=False)
    return dict(found, rp=rp, cp=cp)


def detector_parameters(figures):
    """vh, vl, thold, tmode, tsat and rsw of the overload detector.

    The mode flags come from the 1 ms trip: the servo must be slow during
    it (fast_during 0) and fast once it ends (fast_between 1), and the hold
    after it, in the mode, must be longer than the plain one.
    """
    vh = positive("vh", -figures["upper_mv"] * 1e-3)
    vl = positive("vl", -figures["lower_mv"] * 1e-3)
    upper = positive("hold after an upper trip", figures["hold_upper_ms"] * 1e-3)
    lower = positive("hold after a lower trip", figures["hold_lower_ms"] * 1e-3)
    if abs(upper - lower) > HOLD_SPREAD * min(upper, lower):
        raise ExtractError(f"the hold is {upper * 1e3:.4g} ms after an upper trip and {lower * 1e3:.4g} ms "
                           f"after a lower one, more than {HOLD_SPREAD:.0%} apart")

    if missing := [name for name in ("sat_us", "fast_during", "fast_between", "hold_mode_ms") if name not in figures]:
        raise ExtractError(f"the detector gives no {', '.join(missing)}, so the restore mode is unknown")
    tsat = positive("tsat", figures["sat_us"] * 1e-6)
    if figures["fast_during"] != 0 or figures["fast_between"] != 1:
        raise ExtractError(f"the servo is fast {figures['fast_during']:g} during a held trip and "
                           f"{figures['fast_between']:g} after it, not 0 and 1")
    thold = (upper + lower) / 2
    tmode = positive("tmode", figures["hold_mode_ms"] * 1e-3)
    if not tmode > thold:
        raise ExtractError(f"the hold in the mode, {tmode * 1e3:.4g} ms, is no longer than the plain "
                           f"{thold * 1e3:.4g} ms")
    return {"vh": vh, "vl": vl, "thold": thold, "tmode": tmode, "tsat": tsat,
            "rsw": positive("rsw", figures["switch_kohm"] * 1e3)}


def vcm_parameters(figures, data):
    sw, sf = fit_noise(data["noise"]["frequency"], data["noise"]["density"])
    return {"vcm0": positive("vcm0", figures["level"]), "rvcm": positive("rvcm", figures["rout"]),
            "swvcm": sw, "sfvcm": sf}


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
# Data files that each deck writes, by role
DATA = {
    "ota_gm0": ("sweep", "output", "noise", "pole"),
    "ota_gm1": ("sweep", "output", "noise"),
    "ota_gm3": ("sweep", "output", "noise"),
    "ota_gm4": ("sweep", "output", "noise"),
    "gct": ("sweep", "noise"),
    "ota_buf": ("ac", "sweep", "noise"),
    "vcm": ("noise",),
    "detector": (),
}


def read_log(text, names):
    """The figures of one deck's log. An ngspice error, a missing, repeated or garbled figure or no end mark fails."""
    try:
        return logs.figures(text, names, DONE_MARK)
    except logs.LogError as error:
        raise ExtractError(str(error)) from None


def read_data(path):
    try:
        return read_wrdata(path)
    except MeasureError as error:
        raise ExtractError(str(error)) from None


def run_deck(name, header, netlist, folder):
    """(figures, {role: vectors}) of one deck, run in its own folder."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    for stale in place.glob("*.dat"):
        stale.unlink()
    deck = place / f"{name}.sp"
    deck.write_text(f"* model parameters, {name}\n{header}{logs.channel_includes(netlist)}"
                    f"{(DECKS / f'{name}.sp').read_text()}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=place)
    (place / f"{name}.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode:
            raise ExtractError(f"ngspice exited with {done.returncode}")
        figures = read_log(done.stdout + "\n" + done.stderr, FIGURES[name])
        data = {role: read_data(place / f"{name}_{role}.dat") for role in DATA[name]}
    except ExtractError as error:
        raise ExtractError(f"{deck}: {error}") from None
    return figures, data


# The parameters that each deck's results give
FITS = {
    "vcm": lambda result, temp: vcm_parameters(*result),
    "ota_gm0": lambda result, temp: ota0_parameters(*result, temp),
    "ota_gm1": lambda result, temp: ota_parameters(1, *result, tied=True),
    "ota_gm3": lambda result, temp: ota_parameters(3, *result, tied=False),
    "ota_gm4": lambda result, temp: ota_parameters(4, *result, tied=True),
    "gct": lambda result, temp: gct_parameters(*result),
    "ota_buf": lambda result, temp: buffer_parameters(*result),
    "detector": lambda result, temp: detector_parameters(result[0]),
}


def extract(header, netlist, folder, temp, decks=tuple(FIGURES)):
    """{parameter: value in SI} of the model at temp, from the blocks in netlist under the models of header.

    All decks give the whole model; a part of them gives only their own parameters."""
    if unknown := [name for name in decks if name not in FIGURES]:
        raise ExtractError(f"no deck is named {', '.join(unknown)}")
    try:
        header = logs.with_temperature(header, temp)
    except logs.LogError as error:
        raise ExtractError(str(error)) from None
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = {name: pool.submit(run_deck, name, header, netlist, folder) for name in decks}
        results = {name: job.result() for name, job in jobs.items()}
    parameters = {}
    for name in decks:
        parameters.update(FITS[name](results[name], temp))
    if sorted(decks) != sorted(FIGURES):
        return {name: parameters[name] for name in PARAMETERS if name in parameters}
    if sorted(parameters) != sorted(PARAMETERS):
        raise ExtractError(f"the parameters {sorted(set(parameters) ^ set(PARAMETERS))} are missing or extra")
    return {name: parameters[name] for name in PARAMETERS}


def card(parameters):
    """Model card, channel wrapper and OSDI load for the Verilog-A model, as deck text."""
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    return (f".control\npre_osdi {ROOT / 'build' / 'model' / 'conserv.osdi'}\n.endc\n"
            f".model card conserv_va {values}\n"
            ".subckt conserv vdd vss inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0\n"
            "N1 vdd vss inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 card\n"
            ".ends conserv\n")


def printed(name, value):
    """'name_unit = value' of one parameter."""
    kind = name if name in UNITS else name[:2]
    suffix, scale = UNITS[kind]
    return f"{name}_{suffix} = {value * scale:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bench", action="store_true", help="print the parameters at $SIGNOFF_TEMP as figures")
    parser.add_argument("--card", type=Path, help="also write the model card and channel wrapper to this file")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, temp, _ = logs.bench_inputs()
    except logs.LogError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 2
    try:
        parameters = extract(header, netlist, folder, temp)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(printed(name, value))
    if args.card:
        args.card.write_text(card(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
