# =============================================================================
# sweeps.py                THD and trim-yield sweeps on the model
# =============================================================================
"""THD against amplitude, and trim yield over many model dies.

Both sweeps run the Verilog-A model with parameters extracted from the block
benches by signoff sim, so that they follow the netlists that ship. The
yield's nominal die is the whole model extracted at tt at 0, 27 and 70 C; the
five corners and the mismatch samples are extracted at 27 C from the decks of
the varied parameters alone. The yield draws three independent Gaussian process variables for each die: the
transistors, the poly resistors and the MIM capacitors, each at 3 sigma at
its corner. The four crossed corners separate them. The transistor lines
run from tt to the mean of ss_cold and ss_cold_rlow (slow) and of ff_hot and
ff_hot_rhigh (fast), where the passives cancel, and the passive line is half
the step from low to high passives at fixed transistors, averaged over the
slow and fast pair. cint is the only varied parameter that a capacitor sets,
so the passive line's cint part is the capacitor axis and the rest the
resistor axis. Every parameter moves in log along these lines. Mismatch
comes from the covariance of the parameters over the mismatch samples. The
trim procedure of conserv.trim then picks each die's code at 27 C, and the
corner is read at 0, 27 and 70 C with that code.
"""

import argparse
import concurrent.futures
import csv
import json
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

from conserv import extract, logs, model, trim

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
PARAMETERS_FILE = "parameters.json"
THD_FILE = "thd_sweep.csv"
THD_FREQUENCIES = (20.0, 100.0, 1000.0)
THD_DRIVES_V = tuple(float(value) for value in np.geomspace(0.3e-3, 8e-3, 15))
TRANSISTOR_LEVEL_V = 0.300

YIELD_SEED = 20261225
YIELD_VDD = 1.8
PROCESS_SIGMAS = 3.0
CORNER_LOW, CORNER_HIGH = 8.0, 12.0
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rlow", "ff_hot_rhigh")
PROCESS = ("transistors", "resistors", "capacitors")
VARIED = ("vcm0", "gm0", "gm1", "gm2lo", "gm2hi", "gm3", "gm4", "r2", "cint", "go0", "go1", "go3", "go4")
# The block decks that give the varied parameters: the buffer and detector decks are needed only for the nominal model
VARIED_DECKS = ("vcm", "ota_gm0", "ota_gm1", "ota_gm3", "ota_gm4", "gct")


class SweepError(Exception):
    """A sweep input is missing or unusable."""


# -----------------------------------------------------------------------------
# Block parameters, a command bench under signoff sim
# -----------------------------------------------------------------------------
def blocks(temperatures, varied=False):
    """Extract the model's parameters (or only the varied ones) at each temperature into parameters.json of this run."""
    header, netlist_path, folder, _, _ = logs.bench_inputs()
    decks = VARIED_DECKS if varied else tuple(extract.FIGURES)
    found = {}
    for temp in temperatures:
        found[f"{temp:g}"] = extract.extract(header, netlist_path, folder / f"blocks_t{temp:g}", temp, decks)
    (folder / PARAMETERS_FILE).write_text(json.dumps(found, indent=1, sort_keys=True))
    for temp, parameters in found.items():
        print(f"gain_t{temp}_db = {20 * math.log10(parameters['gm0'] / parameters['gm1']):.6g}")


def read_parameters(path):
    """{temperature: {name: value}} of one parameters.json."""
    try:
        data = json.loads(Path(path).read_text())
        table = {float(temp): {name: float(value) for name, value in values.items()} for temp, values in data.items()}
    except (OSError, ValueError, AttributeError, TypeError) as error:
        raise SweepError(f"cannot read model parameters from {path}: {error}") from None
    for temp, values in table.items():
        if missing := [name for name in VARIED if name not in values]:
            raise SweepError(f"{path} at {temp:g} C has no {', '.join(missing)}")
        if not all(math.isfinite(value) for value in values.values()):
            raise SweepError(f"{path} at {temp:g} C holds a value that is not finite")
    return table


def find_runs(folder, corner):
    """parameters.json files of one corner's runs below folder, in sample order."""
    runs = sorted(Path(folder).rglob(PARAMETERS_FILE))
    chosen = [path for path in runs if path.parent.name == corner or path.parent.name.startswith(f"{corner}_sample_")]
    if not chosen:
        raise SweepError(f"no {PARAMETERS_FILE} of corner {corner} below {folder}")
    return chosen


# -----------------------------------------------------------------------------
# THD sweep
# -----------------------------------------------------------------------------
def thd_bench(drives=THD_DRIVES_V, frequencies=THD_FREQUENCIES):
    """Model THD over drives at each frequency, and the transistors near 300 mV peak, into thd_sweep.csv."""
    header, netlist_path, folder, temp, vdd = logs.bench_inputs()
    parameters = extract.extract(header, netlist_path, folder / "blocks", temp)
    (folder / PARAMETERS_FILE).write_text(json.dumps({f"{temp:g}": parameters}, indent=1, sort_keys=True))
    rows = []
    for frequency in frequencies:
        gains = []
        for index, drive in enumerate(drives):
            level, thd = model.model_tone(parameters, folder / f"model_f{frequency:g}_{index}", vdd, temp, drive,
                                          frequency)
            rows.append(("model", frequency, drive, level, thd))
            gains.append(level / drive)
        drive = TRANSISTOR_LEVEL_V / gains[0]
        level, thd = model.tone(model.transistor_head(header, netlist_path, temp),
                                folder / f"transistor_f{frequency:g}", drive, frequency)
        rows.append(("transistor", frequency, drive, level, thd))
        print(f"transistor_thd_f{frequency:g}_db = {thd:.5g}")
        print(f"transistor_out_f{frequency:g}_mv = {level * 1e3:.5g}")
    with open(folder / THD_FILE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["netlist", "frequency_hz", "drive_v", "out_peak_v", "thd_db"])
        writer.writerows(rows)


def read_thd(path):
    rows = []
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append((row["netlist"], float(row["frequency_hz"]), float(row["drive_v"]),
                             float(row["out_peak_v"]), float(row["thd_db"])))
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise SweepError(f"cannot read the THD sweep {path}: {error}") from None
    if not rows or not all(math.isfinite(value) for row in rows for value in row[1:]):
        raise SweepError(f"{path} holds no usable rows")
    return rows


def thd_report(run, doc, label):
    """Copy the sweep to doc/thd_sweep.csv with its run named, and plot it."""
    sources = sorted(Path(run).rglob(THD_FILE))
    if len(sources) != 1:
        raise SweepError(f"expected one {THD_FILE} below {run}, found {len(sources)}")
    rows = read_thd(sources[0])
    doc = Path(doc)
    with open(doc / "thd_sweep.csv", "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m conserv.sweeps thd-report from {label}\n")
        handle.write("# model: Verilog-A model; transistor: schematic channel with the extracted gct_core\n")
        writer = csv.writer(handle)
        writer.writerow(["netlist", "frequency_hz", "drive_v", "out_peak_v", "thd_db"])
        for row in rows:
            writer.writerow([row[0], f"{row[1]:g}", f"{row[2]:.5g}", f"{row[3]:.5g}", f"{row[4]:.4g}"])

    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for index, frequency in enumerate(sorted({row[1] for row in rows})):
        colour = f"C{index}"
        line = sorted((row[3], row[4]) for row in rows if row[0] == "model" and row[1] == frequency)
        axes.plot([level * 1e3 for level, _ in line], [thd for _, thd in line], "-", color=colour,
                  label=f"model, {frequency:g} Hz")
        for row in rows:
            if row[0] == "transistor" and row[1] == frequency:
                axes.plot(row[3] * 1e3, row[4], "o", color=colour, label=f"transistors, {frequency:g} Hz (schematic, extracted gct_core)")
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xscale("log")
    axes.set_xticks([30, 50, 100, 200, 300, 500, 700])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("output amplitude (mV peak)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"THD against output amplitude, tt, code 16\n{textwrap.fill(label, 90)}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "thd_sweep.png")
    return rows


# -----------------------------------------------------------------------------
# Trim yield
# -----------------------------------------------------------------------------
def log_parameters(table):
    return np.array([math.log(table[name]) for name in VARIED])


def spreads(corners, samples):
    """(tt nominal by temperature, {axis: log step at 3 sigma}, mismatch covariance in log).

    The axes are slow and fast for the transistors, and resistor and capacitor
    for the passives, each at its high end."""
    nominal = corners["tt"]
    for corner in CORNERS:
        if 27.0 not in corners[corner]:
            raise SweepError(f"corner {corner} has no 27 C extraction")
    at = {corner: log_parameters(corners[corner][27.0]) for corner in CORNERS}
    passive = ((at["ss_cold"] - at["ss_cold_rlow"]) + (at["ff_hot_rhigh"] - at["ff_hot"])) / 4
    capacitor = np.array([step if name == "cint" else 0.0 for name, step in zip(VARIED, passive)])
    axes = {"slow": (at["ss_cold"] + at["ss_cold_rlow"]) / 2 - at["tt"],
            "fast": (at["ff_hot"] + at["ff_hot_rhigh"]) / 2 - at["tt"],
            "resistor": passive - capacitor, "capacitor": capacitor}
    if len(samples) < 10:
        raise SweepError(f"the mismatch spread needs at least 10 samples, got {len(samples)}")
    logs = np.array([log_parameters(sample) for sample in samples])
    return nominal, axes, np.cov(logs, rowvar=False)


def draw_dies(nominal, axes, covariance, count, seed=YIELD_SEED):
    """count dies as ({variable: z}, {temperature: parameters}); the same seed draws the same dies."""
    generator = np.random.default_rng(seed)
    dies = []
    for _ in range(count):
        z = dict(zip(PROCESS, generator.normal(0.0, 1.0, len(PROCESS))))
        shift = (axes["fast"] if z["transistors"] > 0 else axes["slow"]) * abs(z["transistors"])
        shift = shift + axes["resistor"] * z["resistors"] + axes["capacitor"] * z["capacitors"]
        shift = shift / PROCESS_SIGMAS
        shift = shift + generator.multivariate_normal(np.zeros(len(VARIED)), covariance, method="eigh")
        die = {}
        for temp, values in nominal.items():
            die[temp] = dict(values)
            for name, step in zip(VARIED, shift):
                die[temp][name] = values[name] * math.exp(step)
        dies.append((z, die))
    return dies


def trim_die(index, z, die, folder):
    """One die through the trim procedure: its code and corners at 0, 27 and 70 C, or the procedure's error."""
    parameters = model.with_temperature_laws(die)
    measure = model.model_measure(parameters, Path(folder) / f"die{index:04d}", YIELD_VDD)
    result = {"die": index, **{f"z_{name}": value for name, value in z.items()}, "code": "", "error": ""}
    try:
        code, _, found = trim.search(measure)
        result["code"] = code
        result["fc_untrimmed_hz"] = found[trim.START_CODE]
        for temp in model.TEMPERATURES:
            result[f"fc_{temp:g}c_hz"] = trim.check(measure(code, temp))
    except trim.TrimError as error:
        result["error"] = str(error)
    fcs = [result.get(f"fc_{temp:g}c_hz") for temp in model.TEMPERATURES]
    result["pass"] = int(not result["error"] and all(CORNER_LOW <= fc <= CORNER_HIGH for fc in fcs))
    return result


def worst(results):
    """The die whose corner lies furthest outside or nearest the edge of 8 to 12 Hz, over results in any order."""
    def margin(result):
        if result["error"]:
            return -math.inf
        fcs = [result[f"fc_{temp:g}c_hz"] for temp in model.TEMPERATURES]
        return min(min(fc - CORNER_LOW, CORNER_HIGH - fc) for fc in fcs)

    if not results:
        raise SweepError("no die was trimmed")
    return min(results, key=lambda result: (margin(result), result["die"]))


def read_nominal(folder):
    """{temperature: whole model} of the nominal extraction at tt, at every temperature the corner is read at."""
    path = find_runs(folder, "tt")[0]
    nominal = read_parameters(path)
    for temp in model.TEMPERATURES:
        if temp not in nominal:
            raise SweepError(f"the nominal extraction {path} has no {temp:g} C")
        if missing := [name for name in extract.PARAMETERS if name not in nominal[temp]]:
            raise SweepError(f"the nominal extraction {path} at {temp:g} C has no {', '.join(missing)}")
    return nominal


def trim_yield(nominal_folder, corners_folder, mismatch_folder, count, doc, label, workers):
    nominal = read_nominal(nominal_folder)
    corners = {corner: read_parameters(find_runs(corners_folder, corner)[0]) for corner in CORNERS}
    samples = [read_parameters(path)[27.0] for path in find_runs(mismatch_folder, "tt")]
    _, axes, covariance = spreads(corners, samples)
    dies = draw_dies(nominal, axes, covariance, count)

    folder = Path(corners_folder).parent / "dies"
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(trim_die, index, z, die, folder) for index, (z, die) in enumerate(dies)]
        results = [job.result() for job in jobs]

    build = Path(corners_folder).parent
    fields = ["die", *(f"z_{name}" for name in PROCESS), "code", "fc_untrimmed_hz", "fc_0c_hz", "fc_27c_hz",
              "fc_70c_hz", "pass", "error"]
    with open(build / "trim_yield_dies.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(results)
    write_yield_report(results, len(samples), Path(doc), label)
    return results


def die_line(die):
    """One die's number, process variables, code and corners."""
    z = ", ".join(f"{name} {die[f'z_{name}']:+.2f}" for name in PROCESS)
    corners = "/".join(f"{die.get(f'fc_{temp:g}c_hz', math.nan):.3f}" for temp in model.TEMPERATURES)
    return f"die {die['die']} (z: {z}), code {die['code']}, fc at 0/27/70 C = {corners} Hz"


def write_yield_report(results, sample_count, doc, label):
    passed = sum(result["pass"] for result in results)
    bad = worst(results)
    codes = [result["code"] for result in results if result["code"] != ""]
    if not codes:
        raise SweepError("the trim procedure gave no die a code")
    histogram = {code: codes.count(code) for code in trim.CODES}
    failures = [result for result in results if result["error"]]
    with open(doc / "trim_yield.csv", "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m conserv.sweeps trim-yield from {label}\n")
        handle.write(f"# Verilog-A model dies: {len(results)}, seed {YIELD_SEED}; transistors, resistors and "
                     f"capacitors each N(0, 1) and independent, with their corners at 3 sigma; mismatch from "
                     f"{sample_count} samples at tt\n")
        handle.write(f"# yield within {CORNER_LOW:g} to {CORNER_HIGH:g} Hz at 0, 27 and 70 C: {passed} of "
                     f"{len(results)} ({100 * passed / len(results):.1f}%); the trim procedure failed on "
                     f"{len(failures)}\n")
        low, high = min(codes), max(codes)
        handle.write(f"# codes picked from {low} to {high}; dies at code {trim.CODES[0]}: "
                     f"{histogram[trim.CODES[0]]}, at code {trim.CODES[-1]}: {histogram[trim.CODES[-1]]}\n")
        for name, end in (("lowest", low), ("highest", high)):
            ends = [result for result in results if result["code"] == end]
            handle.write(f"# {name} code {end}: {len(ends)} dies, first {die_line(ends[0])}\n")
        handle.write(f"# worst {die_line(bad)} {bad['error']}\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "dies"])
        for code, dies in histogram.items():
            writer.writerow([code, dies])

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3.5), dpi=100)
    left.bar(list(histogram), list(histogram.values()), color="C0")
    left.set_xlabel("trim code picked at 27 C")
    left.set_ylabel("dies")
    untrimmed = [result["fc_untrimmed_hz"] for result in results if "fc_untrimmed_hz" in result]
    right.hist(untrimmed, bins=60, range=(4, 16), color="lightgrey", label="code 16, 27 C")
    for index, temp in enumerate(model.TEMPERATURES):
        values = [result[f"fc_{temp:g}c_hz"] for result in results if f"fc_{temp:g}c_hz" in result]
        right.hist(values, bins=240, range=(4, 16), histtype="step", color=f"C{index}", label=f"trimmed, {temp:g} C")
    for edge in (CORNER_LOW, CORNER_HIGH):
        right.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("corner (Hz)")
    right.set_yscale("log")
    right.legend(fontsize=7)
    figure.suptitle(f"Trim yield, {len(results)} model dies: {passed} pass\n{textwrap.fill(label, 100)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "trim_yield.png")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    blocks_parser = commands.add_parser("blocks", help="bench: extract parameters at these temperatures")
    blocks_parser.add_argument("--temps", type=float, nargs="+", default=list(model.TEMPERATURES))
    blocks_parser.add_argument("--varied", action="store_true", help="only the decks of the parameters that the yield varies")
    commands.add_parser("thd", help="bench: THD sweep on the model, transistor points at 300 mV")
    report = commands.add_parser("thd-report", help="write doc/thd_sweep.csv and its plot")
    report.add_argument("--run", required=True)
    yields = commands.add_parser("trim-yield", help="trim many model dies")
    yields.add_argument("--nominal", required=True)
    yields.add_argument("--corners", required=True)
    yields.add_argument("--mismatch", required=True)
    yields.add_argument("--dies", type=int, default=1000)
    yields.add_argument("--workers", type=int, default=4)
    for sub in (report, yields):
        sub.add_argument("--doc", default=str(model.ROOT / "doc"))
        sub.add_argument("--label", required=True, help="the run, as the result file names it")
    args = parser.parse_args(argv)
    try:
        if args.command == "blocks":
            blocks(args.temps, args.varied)
        elif args.command == "thd":
            thd_bench()
        elif args.command == "thd-report":
            thd_report(args.run, args.doc, args.label)
        else:
            results = trim_yield(args.nominal, args.corners, args.mismatch, args.dies, args.doc, args.label, args.workers)
            print(f"yield = {sum(result['pass'] for result in results)} of {len(results)}")
    except (SweepError, logs.LogError, extract.ExtractError, model.ModelError, trim.TrimError,
            model.measure.MeasureError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
