# =============================================================================
# model.py                 Verilog-A model runs against the transistors
# =============================================================================
"""Run the channel's Verilog-A model and compare it with the transistors.

The model bench extracts the model's parameters from the block benches at
the corner it runs at, writes them into a model card, and runs the model and
the transistor channel side by side at code 16: the corner and midband gain
by the trim procedure's .ac deck, and the input noise by the noise bench.
The dynamic range is the model's input at 1% THD at 1 kHz, as an rms value,
over its input noise integrated from 10 Hz to 1 kHz. Fast restore is
compared on a 50 mV step at the sensor with fr high, by the time that out
takes to return within 30 mV of vcm and the time that ovl stays high.
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from conserv import extract, logs, measure, trim

# -----------------------------------------------------------------------------
# Files and settings
# -----------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "conserv.osdi"
FIXTURE = ROOT / "benches" / "fixture.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
TONE_DECK = ROOT / "benches" / "model_tone.sp"
RECOVERY_DECK = ROOT / "benches" / "model_recovery.sp"

CODE = 16
THD_LIMIT_DB = -40.0
TONE_HZ = 1000.0
DRIVES_V = tuple(float(value) for value in np.geomspace(1e-3, 12e-3, 13))
TEMPERATURES = (0.0, 27.0, 70.0)
RECOVERY_STOP_S = 60e-3

# Model parameters that carry tc1 and tc2, and the extracted values behind them
TEMPERATURE_LAWS = {
    "vcm": ("vcm0",),
    "gm0": ("gm0",),
    "gm1": ("gm1",),
    "gm2": ("gm2lo", "gm2hi"),
    "gm3": ("gm3",),
    "gm4": ("gm4",),
    "r2": ("r2",),
    "c": ("cint",),
    "vh": ("vh",),
    "vl": ("vl",),
}


class ModelError(Exception):
    """A model or transistor run gave no usable figure."""


# -----------------------------------------------------------------------------
# Model card
# -----------------------------------------------------------------------------
def temperature_coefficients(values):
    """(tc1, tc2) of v(T) = v(27) (1 + tc1 dT + tc2 dT^2) through the values at 0, 27 and 70 C."""
    if sorted(values) != sorted(TEMPERATURES):
        raise ModelError(f"temperature law needs values at {TEMPERATURES}, got {sorted(values)}")
    nominal = values[27.0]
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ModelError(f"temperature law needs finite positive values, got {values}")
    offsets = [temp - 27.0 for temp in (0.0, 70.0)]
    ratios = [values[temp] / nominal - 1 for temp in (0.0, 70.0)]
    tc1, tc2 = np.linalg.solve([[dt, dt * dt] for dt in offsets], ratios)
    return float(tc1), float(tc2)


def with_temperature_laws(by_temperature):
    """The 27 C parameters with the tc1 and tc2 that the 0 and 70 C extractions give."""
    parameters = dict(by_temperature[27.0])
    for temp, values in by_temperature.items():
        if missing := sorted({name for names in TEMPERATURE_LAWS.values() for name in names} - set(values)):
            raise ModelError(f"the {temp:g} C parameters have no {', '.join(missing)}")
    for law, names in TEMPERATURE_LAWS.items():
        # gm2 keeps one law for both ends of the trim word, from their sum
        values = {temp: sum(by_temperature[temp][name] for name in names) for temp in TEMPERATURES}
        parameters[f"tc1{law}"], parameters[f"tc2{law}"] = temperature_coefficients(values)
    return parameters


def card(parameters, name="conserv_card"):
    """A .model card for conserv_va."""
    lines = [f".model {name} conserv_va"]
    for key in sorted(parameters):
        value = parameters[key]
        if not math.isfinite(value):
            raise ModelError(f"model parameter {key} = {value!r} is not finite")
        lines.append(f"+ {key:<7} = {value:.9g}")
    return "\n".join(lines) + "\n"


def netlist(parameters, osdi=None):
    """The model as the subcircuit conserv, so that the benches' fixture takes it unchanged."""
    osdi = OSDI if osdi is None else osdi
    if not Path(osdi).is_file():
        raise ModelError(f"no compiled model at {osdi}; run make model")
    return (f".control\npre_osdi {osdi}\n.endc\n{card(parameters)}"
            ".subckt conserv vdd vss inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0\n"
            "N1 vdd vss inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 conserv_card\n"
            f".ends conserv\n.include \"{FIXTURE}\"\n")


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
def body(path):
    """A bench deck without its title and includes, which the caller supplies."""
    lines = Path(path).read_text().split("\n")[1:]
    kept = [line for line in lines if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    return "\n".join(kept) + "\n"


def run(deck, folder):
    """ngspice on one deck in folder; its log, or ModelError on any failure."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck + ".end\n")
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode:
        raise ModelError(f"ngspice exited with {done.returncode} on {path}")
    if failure := logs.FAILURES.search(log):
        raise ModelError(f"ngspice reported '{failure[0].strip()}' on {path}")
    return log


def figures(log, names):
    """The named figures of a log, each printed exactly once as a finite number."""
    try:
        return logs.figures(log, names)
    except logs.LogError as error:
        raise ModelError(str(error)) from None


def model_head(parameters, vdd, temp):
    """Supply, temperature and the model as the channel, ahead of a bench body."""
    return f".param vdd={vdd:g}\n.temp {temp:g}\n{netlist(parameters)}"


def transistor_head(header, netlist_path, temp):
    """signoff's models at temp and the transistor channel, ahead of a bench body."""
    return trim.with_temperature(header, temp) + logs.channel_includes(netlist_path)


def model_measure(parameters, folder, vdd):
    """measure(code, temp) of the trim procedure, on the model.

    A run that fails raises ModelError, so that the procedure's own refusals
    (TrimError) are the only verdicts on the die.
    """
    deck = body(trim.DECK)

    def measure(code, temp=trim.TRIM_TEMP):
        name = f"trim_code{code}_t{temp:g}"
        text = f"* {name}\n{model_head(parameters, vdd, temp)}.param code={code}\n{deck}"
        log = run(text, Path(folder) / name)
        try:
            return trim.read_log(log)
        except trim.TrimError as error:
            raise ModelError(f"{name}: {error}") from None

    return measure


def noise_uvrms(log):
    return figures(log, ["vin_uvrms"])["vin_uvrms"]


def model_noise(parameters, folder, vdd, temp):
    return noise_uvrms(run(f"* model noise\n{model_head(parameters, vdd, temp)}{body(NOISE_DECK)}", folder / "noise"))


def tone_window(frequency):
    """(start, periods, step) of a tone run: the servo settles for at least 10 ms first."""
    periods = 20 if frequency >= 500 else 10 if frequency >= 50 else 6
    start = max(10e-3, 4 / frequency)
    return start, periods, 1 / (frequency * 200)


def tone(head, folder, drive, frequency=TONE_HZ):
    """(output peak in V, THD in dB) of one tone of the given source amplitude, on the channel that head sets up."""
    start, periods, step = tone_window(frequency)
    stop = start + periods / frequency
    settings = (f".param code={CODE} drive={drive:.6g} freq={frequency:.6g} tstep={step:.6g} tstop={stop:.6g}\n")
    log = run(f"* tone\n{head}{settings}{body(TONE_DECK)}", folder)
    figures(log, ["tone_done"])
    data = measure.read_wrdata(folder / "tone.dat")
    time, out = measure.vector(data, "time"), measure.vector(data, "v(out)")
    return (measure.harmonic(time, out, frequency, start, periods),
            measure.thd_db(time, out, frequency, start, periods))


def model_tone(parameters, folder, vdd, temp, drive, frequency=TONE_HZ):
    return tone(model_head(parameters, vdd, temp), folder, drive, frequency)


def recovery(head, folder, fr=1, stop=RECOVERY_STOP_S):
    """(recovery, flag) in ms after a 50 mV step at the source: out back within 30 mV of vcm, and ovl low.

    A time that reaches the end of the run means that the channel never
    came back, and fails.
    """
    settings = f".param code={CODE} fr={fr:g} tstop={stop:.6g}\n"
    log = run(f"* recovery\n{head}{settings}{body(RECOVERY_DECK)}", folder)
    found = figures(log, ["recover_ms", "ovl_ms", "window_ms", "recovery_done"])
    for name in ("recover_ms", "ovl_ms"):
        if not 0 < found[name] < found["window_ms"] - 1:
            raise ModelError(f"{name} is {found[name]:.4g} in a {found['window_ms']:.4g} ms run on {folder}")
    return found["recover_ms"], found["ovl_ms"]


def limit_input(drives, thd_db, limit_db=THD_LIMIT_DB):
    """Drive at which THD first rises through limit_db, interpolated in log drive, over drives in any order."""
    pairs = sorted(zip(drives, thd_db))
    if len(pairs) < 2 or not all(math.isfinite(value) and drive > 0 for drive, value in pairs):
        raise ModelError("the THD sweep needs at least two finite points at positive drives")
    if pairs[0][1] >= limit_db:
        raise ModelError(f"THD is already {pairs[0][1]:.1f} dB at the smallest drive {pairs[0][0]:g} V")
    for (low, low_thd), (high, high_thd) in zip(pairs, pairs[1:]):
        if high_thd >= limit_db:
            share = (limit_db - low_thd) / (high_thd - low_thd)
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    raise ModelError(f"THD stays below {limit_db:g} dB up to the largest drive {pairs[-1][0]:g} V")


def dynamic_range_db(limit_peak, noise_rms):
    """Sine input at the THD limit, as rms, over the integrated input noise."""
    if not (limit_peak > 0 and noise_rms > 0):
        raise ModelError(f"dynamic range needs positive levels, got {limit_peak!r} and {noise_rms!r}")
    return 20 * math.log10(limit_peak / math.sqrt(2) / noise_rms)


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError(f"the transistor figure {transistor!r} is not positive")
    return 100 * abs(model - transistor) / transistor


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------
def transistor_noise(header, netlist_path, folder, temp):
    deck = f"* transistor noise\n{transistor_head(header, netlist_path, temp)}{body(NOISE_DECK)}"
    return noise_uvrms(run(deck, folder / "transistor_noise"))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(header, netlist_path, folder, temp, vdd):
    """Every figure of the model bench, as {name: value}."""
    parameters = extract.extract(header, netlist_path, folder / "blocks", temp)
    (folder / "model_card.sp").write_text(card(parameters))

    transistor = trim.simulator(header, netlist_path, folder)(CODE, temp)
    model = model_measure(parameters, folder / "model", vdd)(CODE, temp)
    fc_transistor, fc_model = trim.check(transistor), trim.check(model)

    noise_transistor = transistor_noise(header, netlist_path, folder, temp)
    noise_model = model_noise(parameters, folder / "model", vdd, temp)

    recover_transistor, ovl_transistor = recovery(transistor_head(header, netlist_path, temp),
                                                  folder / "transistor_recovery")
    recover_model, ovl_model = recovery(model_head(parameters, vdd, temp), folder / "model" / "recovery")

    sweep = [model_tone(parameters, folder / "model" / f"tone{index}", vdd, temp, drive)
             for index, drive in enumerate(DRIVES_V)]
    limit = limit_input(DRIVES_V, [thd for _, thd in sweep])

    return {
        "fc_hz": fc_model,
        "fc_transistor_hz": fc_transistor,
        "fc_error_pct": error_pct(fc_model, fc_transistor),
        "gain_db": 20 * math.log10(model.hmid),
        "gain_transistor_db": 20 * math.log10(transistor.hmid),
        "noise_uvrms": noise_model,
        "noise_transistor_uvrms": noise_transistor,
        "recover_ms": recover_model,
        "recover_transistor_ms": recover_transistor,
        "ovl_ms": ovl_model,
        "ovl_transistor_ms": ovl_transistor,
        "vin_1pct_mv": limit * 1e3,
        "dr_db": dynamic_range_db(limit, noise_model * 1e-6),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bench", action="store_true", required=True, help="the model bench at $SIGNOFF_CORNER")
    parser.parse_args(argv)
    try:
        header, netlist_path, folder, temp, vdd = logs.bench_inputs()
    except logs.LogError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        for name, value in bench(header, netlist_path, folder, temp, vdd).items():
            print(f"{name} = {value:.6g}")
    except (ModelError, extract.ExtractError, trim.TrimError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
