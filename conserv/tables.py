# =============================================================================
# tables.py                Datasheet and README tables from a sign-off run
# =============================================================================
import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CHANNEL = "signoff/conserv.toml"
BUILD = "build/signoff"
CHARACTERISTICS = "doc/characteristics.rst"
README = "README.md"
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SCRIPT = "python3 -m conserv.tables"
NOT_RUN = "not run"

# Short datasheet wording of each row: parameter and conditions
LABELS = {
    "gain_1k":              ("Midband gain", "1 kHz, 1 mV peak input"),
    "hp_corner":            ("High-pass corner", "code picked at 27 C, at 0 / 27 / 70 C"),
    "offset":               ("Output offset", "untrimmed, {samples} mismatch seeds"),
    "offset_corners":       ("Output offset", "untrimmed, {samples} mismatch seeds, corners other than tt"),
    "thd_300mv":            ("THD", "300 mV peak output, 1 kHz"),
    "noise_in":             ("Input noise", "10 Hz to 1 kHz, 1 nF sensor"),
    "supply_current":       ("Supply current", "reference and buffer included"),
    "model_corner":         ("Model corner against transistors", "code 16 (model)"),
    "dynamic_range":        ("Dynamic range (stretch)", "1% THD input over noise (model)"),
    "powerup_gain":         ("Gain after power-up", "uncharged sensor, code 16"),
    "servo_settle":         ("Servo settling", "2 mV input step, to 10% of the jump"),
    "servo_undershoot":     ("Servo undershoot", "2 mV input step"),
    "load_loop_pm":         ("gm1 load loop phase margin", "2 pF load"),
    "atten_loop_pm":        ("gm4 attenuator loop phase margin", "real load"),
    "ref_startup":          ("Reference start-up", "10 us / 1 ms supply ramp"),
    "offset_leak":          ("Output offset with inp leakage", "20 pA out of / into inp, 70 C"),
    "gain_1k_70c_1v7":      ("Midband gain, hot and low supply", "70 C, 1.7 V"),
    "thd_300mv_70c_1v7":    ("THD, hot and low supply", "300 mV peak output, 70 C, 1.7 V"),
    "vcm_level":            ("vcm level", "0 / 27 / 70 C"),
    "trim_code":            ("Trim code picked", "27 C"),
    "psrr_100":             ("out/vdd", "100 Hz ripple"),
    "psrr_1k":              ("out/vdd", "1 kHz ripple"),
    "dip_recover_06":       ("Brown-out recovery", "1 ms at 0.6 V, sensor charged"),
    "dip_recover_12":       ("Brown-out recovery", "1 ms at 1.2 V, sensor charged"),
    "dip_recover_06_short": ("Brown-out recovery", "10 us at 0.6 V, sensor charged"),
    "ramp_vcmq_10m":        ("vcmq settling after ramp", "10 ms supply ramp"),
    "ramp_vcmq_100m":       ("vcmq settling after ramp", "100 ms supply ramp"),
    "ramp_vcmq_300m":       ("vcmq settling after ramp", "300 ms supply ramp"),
    "ramp_vcmq_1s":         ("vcmq settling after ramp", "1 s supply ramp"),
    "adc_gain":             ("Gain on held samples", "2 pF at 20 kS/s, reset to vss"),
    "buf_loop_pm":          ("Output buffer loop phase margin", "2 pF load"),
    "buf_sampled_shift":    ("Buffer shift into sampled 2 pF", "buffer alone, 1.35 V"),
    "out_noise_wide":       ("Output noise, wide band", "10 Hz to 10 MHz, 1 nF sensor"),
    "gct_offset_sigma":     ("GCT offset, sigma", "{samples} mismatch seeds"),
    "gm0_bias":             ("OTA0 transconductance", "block alone, ib 250 nA, inputs at 1.0 V, 1 Hz"),
    "det_upper_threshold":  ("Detector upper threshold below vdd", "block alone, ib 250 nA, amp swept"),
    "gm1":                  ("OTA1 transconductance", "block alone, ib 250 nA, inputs at 1.0 V"),
    "gm3":                  ("OTA3 transconductance", "block alone, ib 250 nA, inputs at 1.0 V"),
    "gm4":                  ("OTA4 transconductance", "block alone, ib 250 nA, inputs at 1.0 V"),
    "buf_offset_sigma":     ("Output buffer offset, sigma", "unity gain at 1.0 V, {samples} mismatch seeds"),
    "cint_value":           ("Integrating capacitor", "block alone, int to vss at 10 Hz"),
    "trim_top_bit":         ("Trim DAC top bit", "block alone, tail at code 16 over code 0"),
    "gct_output_offset_sigma": ("GCT output stage offset current, sigma", "block alone, int at 1.0 V, {samples} mismatch seeds"),
    "tone_silent_loss":     ("Tone losses with ovl low", "1 mV at 1 kHz beside 20 / 40 / 80 mV at 20 kHz, 80 mV at 30 kHz"),
    "ovl_in_range":         ("ovl trips in range", "550 mV peak output, 1 kHz and 10 Hz"),
    "shock_50mv":           ("Shock recovery, fr high", "50 mV step, to 30 mV of vcm"),
    "shock_200mv":          ("Shock recovery, fr high", "200 mV step, to 30 mV of vcm"),
    "shock_after_burst":    ("Shock recovery, fr high", "50 mV step ending a 10 mV burst"),
    "wake_fr":              ("Wake-up, fr high", "uncharged sensor, to 50 mV of vcm"),
    "wake_shock":           ("Wake-up, fr high", "50 mV step 50 ms into power-up"),
    "gain_1k_fr_low":       ("Midband gain, fr low", "1 kHz, 1 mV peak input"),
    "tone_fr_cycles":       ("ovl rises during a tone, fr high", "3 ms of 500 mV at 20 kHz"),
    "tone_release_lag":     ("Gain release after a tone", "fr high less fr low"),
}

# Figure-only rows: (bench, figure, parameter, conditions, unit, scale)
FIGURES = [
    ("powerup", "wake_s",        "Wake-up after power-up",      "uncharged sensor, code 16", "s",  1.0),
    ("startup", "vcm_settle_us", "vcm start-up",                "10 us / 1 ms ramp, from 90%", "us", 1.0),
    ("ramp",    "trip_v",        "Supply detector trip",        "1 s supply ramp",           "V",  1.0),
    ("ramp",    "hold_ms",       "vcmq switch hold after trip", "1 s supply ramp",           "ms", 1.0),
    ("noise_wide", "f3db_khz",   "Upper -3 dB corner",          "against the 1 kHz gain",    "kHz", 1.0),
    ("psrr",    "out_vdd_2k_db",  "out/vdd",                    "2 kHz ripple",              "dB", 1.0),
    ("psrr",    "out_vdd_5k_db",  "out/vdd",                    "5 kHz ripple",              "dB", 1.0),
    ("psrr",    "out_vdd_10k_db", "out/vdd",                    "10 kHz ripple",             "dB", 1.0),
    ("psrr",    "out_vdd_peak_db", "out/vdd, highest",          "1 to 10 kHz ripple",        "dB", 1.0),
    ("tone",    "gain_a_db",     "Gain at 1 kHz beside a tone", "20 mV at 20 kHz",           "dB", 1.0),
    ("tone",    "gain_b_db",     "Gain at 1 kHz beside a tone", "40 mV at 20 kHz",           "dB", 1.0),
    ("tone",    "gain_c_db",     "Gain at 1 kHz beside a tone", "80 mV at 20 kHz",           "dB", 1.0),
    ("tone",    "gain_d_db",     "Gain at 1 kHz beside a tone", "80 mV at 30 kHz",           "dB", 1.0),
    ("tone",    "shift_a_mv",    "Shift of out's mean",         "20 mV at 20 kHz",           "mV", 1.0),
    ("tone",    "shift_b_mv",    "Shift of out's mean",         "40 mV at 20 kHz",           "mV", 1.0),
    ("tone",    "shift_c_mv",    "Shift of out's mean",         "80 mV at 20 kHz",           "mV", 1.0),
    ("tone",    "shift_d_mv",    "Shift of out's mean",         "80 mV at 30 kHz",           "mV", 1.0),
    ("tone",    "ovl_c",         "ovl raised",                  "80 mV at 20 kHz",           "",   1.0),
    ("tone_hold", "high_release_ms", "Gain release after a tone", "fr high",                 "ms", 1.0),
    ("tone_hold", "low_release_ms",  "Gain release after a tone", "fr low",                  "ms", 1.0),
]

# Model against transistors at tt: (model figure, transistor figure, label, unit)
MODEL = [
    ("fc_hz",       "fc_transistor_hz",       "High-pass corner, code 16", "Hz"),
    ("gain_db",     "gain_transistor_db",     "Midband gain",              "dB"),
    ("noise_uvrms", "noise_transistor_uvrms", "Input noise, 10 Hz to 1 kHz", "uVrms"),
    ("recover_ms",  "recover_transistor_ms",  "Recovery from a 50 mV shock, fr high", "ms"),
    ("ovl_ms",      "ovl_transistor_ms",      "ovl high after that shock", "ms"),
    ("fc_error_pct", None,                    "Corner error, model against transistors", "%"),
    ("vin_1pct_mv",  None,                    "Input at 1% THD, 1 kHz, peak","mV"),
    ("dr_db",        None,                    "Dynamic range, input rms over noise", "dB"),
]

DECIMALS = {"dB": 2, "Hz": 2, "kHz": 2, "mV": 1, "mVrms": 2, "uVrms": 1, "uA": 1, "ms": 1, "%": 2, "deg": 1,
            "us": 1, "V": 3, "s": 2, "": 0, "um2": 0, "fF": 0, "kOhm": 0}

# A figure as print writes it, or as .meas writes a max or min, with the
# position of the extreme after at=
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)(?:\s+at=\s*[-+0-9.eE]+)?\s*$")


class TableError(Exception):
    """The run cannot give the tables."""


@dataclass
class Row:
    name: str
    parameter: str
    conditions: str
    limit: str
    unit: str
    netlist: str
    status: str
    values: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Run and configuration
# -----------------------------------------------------------------------------
def load_config(root, path):
    config_path = Path(root) / path
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config_path}: {error}") from None
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(root, include).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def load_report(directory):
    path = Path(directory) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path} holds no checks")
    if "spec" not in report["checks"]:
        raise TableError(f"{path} has no spec check")
    return report


def run_date(directory):
    path = Path(directory) / "report.json"
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def load_values(directory):
    """{row: {where: [values]}} of the run's spec/values.csv."""
    path = Path(directory) / "spec" / "values.csv"
    values = {}
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} lacks the columns row, where and value")
            for line in reader:
                try:
                    number = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from None
                if not math.isfinite(number):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not finite")
                values.setdefault(line["row"], {}).setdefault(line["where"], []).append(number)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return values


def printed_figures(directory, bench, corner):
    """{name: [values]} that a bench printed at one corner of the run, or None if it did not run."""
    folder = Path(directory) / "spec" / bench / corner
    if not folder.is_dir():
        return None
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


# -----------------------------------------------------------------------------
# Netlist of each bench
# -----------------------------------------------------------------------------
def spice_lines(path, seen=None):
    """Joined lines of a deck and of every file that it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return []
    seen.add(path)
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    joined = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            joined += spice_lines(path.parent / words[1].strip("'\""), seen)
        else:
            joined.append(line)
    return joined


def instantiated(deck):
    """Every subcircuit that a deck reaches through its instances."""
    children, top, current = {}, [], None
    for line in spice_lines(deck):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            children.setdefault(current, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                (children[current] if current else top).append(names[-1].lower())
    reached, stack = set(), list(top)
    while stack:
        name = stack.pop()
        if name not in reached:
            reached.add(name)
            stack += children.get(name, [])
    return reached


def netlists(root, config):
    """{bench: model, extracted NAMES or schematic}."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    result = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name == "model":
            result[name] = "model"
            continue
        if "command" in bench:
            cells = bench.get("cell", [])
            cells = {cells} if isinstance(cells, str) else set(cells)
        else:
            cells = instantiated(Path(root) / bench["deck"])
        inside = sorted(drawn & cells)
        result[name] = "extracted " + ", ".join(inside) if inside else "schematic"
    return result


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def number(value, unit):
    if value is None:
        return NOT_RUN
    decimals = DECIMALS.get(unit, 3)
    if value != 0 and abs(value) < 10 ** -decimals:
        return f"{value:.2g}"
    text = f"{value:.{decimals}f}"
    return "0" if re.fullmatch(r"-?0\.?0*", text) else text


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within {high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    raise TableError(f"row {spec['name']} has no limit")


def corner_names(config):
    """Corner names in the order of the configuration's [[corner]] tables."""
    names = tuple(corner.get("name") for corner in config.get("corner", []))
    if not names or not all(isinstance(name, str) and name for name in names):
        raise TableError("the configuration names no corners")
    return names


def corner_of(where, corners):
    corner = where.replace(",", " ").split()[0]
    if corner not in corners:
        raise TableError(f"unknown corner in '{where}'")
    return corner


def corner_text(spec, entries):
    """Text of one corner's values: a range over samples, else every value in order."""
    unit = spec.get("unit", "")
    if spec.get("samples") and not spec.get("statistic"):
        flat = [value for _, values in entries for value in values]
        return f"{number(min(flat), unit)} to {number(max(flat), unit)}"
    return " / ".join(number(value, unit) for _, values in entries for value in values)


def stretch_verdicts(report):
    """{row: 'met' or 'missed'} from the spec check's notes on stretch rows."""
    verdicts = {}
    for note in report["checks"]["spec"].get("notes", []):
        if found := re.match(r"stretch row (\w+), (met|missed)\b", note):
            verdicts[found[1]] = found[2]
    return verdicts


def spec_rows(config, report, values, benches):
    corners = corner_names(config)
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    rows = []
    for spec in config.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        parameter, conditions = LABELS.get(name, (spec.get("about", name), ""))
        conditions = conditions.format(samples=spec.get("samples"))
        item = items.get(name)
        measured = values.get(name, {})
        if item is None and not spec.get("stretch"):
            raise TableError(f"the report has no item for row {name}")
        if item is not None and item.get("status") == "pass" and not measured:
            raise TableError(f"row {name} passed but the run holds none of its values")
        met = item is not None and item.get("status") == "pass" and not item.get("pending")
        if spec.get("stretch"):
            # A stretch row has no item; the run gives its verdict in a note
            verdict = stretch_verdicts(report).get(name)
            status = "stretch, met" if measured and verdict == "met" else "stretch, unmet"
        else:
            status = "met" if met else "unmet"
        by_corner = {}
        for where, numbers in measured.items():
            by_corner.setdefault(corner_of(where, corners), []).append((where, numbers))
        runs = spec.get("corners", ["tt"] if spec.get("samples") else list(corners))
        texts = {}
        for corner in corners:
            if corner in by_corner:
                texts[corner] = corner_text(spec, sorted(by_corner[corner], key=lambda entry: order(entry[0])))
            elif corner in runs:
                texts[corner] = NOT_RUN
            else:
                texts[corner] = ""
        rows.append(Row(name, parameter, conditions, limit_text(spec), spec.get("unit", ""),
                        benches.get(bench, "model" if bench == "model" else NOT_RUN), status, texts))
    return rows


def order(where):
    """Sort key of a where: temperatures in rising order, then samples."""
    temp = re.search(r"temp=(-?[\d.]+)", where)
    sample = re.search(r"sample (\d+)", where)
    return (float(temp.group(1)) if temp else 0.0, int(sample.group(1)) if sample else 0)


def figure_rows(directory, benches, corners):
    rows = []
    for bench, figure, parameter, conditions, unit, scale in FIGURES:
        texts = {}
        for corner in corners:
            printed = printed_figures(directory, bench, corner)
            if printed is None:
                texts[corner] = ""
            else:
                texts[corner] = " / ".join(number(value * scale, unit) for value in printed.get(figure, [])) or NOT_RUN
        if not any(texts.values()):
            texts["tt"] = NOT_RUN
        rows.append(Row(f"{bench}.{figure}", parameter, conditions, "", unit,
                        benches.get(bench, NOT_RUN), "figure", texts))
    return rows


def drawn_configs(root):
    """[(block, path)] of every drawn block's configuration in signoff/."""
    paths = sorted((Path(root) / "signoff").glob("*.toml"))
    return [(path.stem, f"signoff/{path.name}") for path in paths
            if f"signoff/{path.name}" != CHANNEL and not path.name.endswith(".limits.toml")]


def block_rows(block, config, report, values):
    rows = spec_rows(config, report, values, {})
    for row in rows:
        row.netlist = f"extracted {block}"
    checks = report["checks"]
    figures = report.get("figures", {})
    for name, parameter, check, value, unit in (
            ("area", f"{block} area", "lvs", figures.get(f"{block}.area_um2"), "um2"),
            ("wiring", f"{block} wiring capacitance", "pex", figures.get(f"{block}.wiring_fF"), "fF")):
        status = checks.get(check, {}).get("status")
        rows.append(Row(name, parameter, "drawn layout", "", unit, "layout",
                        "figure" if status == "pass" and value is not None else "unmet",
                        {"tt": number(value, unit)}))
    for check, parameter in (("drc", "DRC, KLayout and Magic"), ("lvs", "LVS against the schematic")):
        item = checks.get(check, {})
        texts = "; ".join(entry.get("text", "") for entry in item.get("items", [])) or NOT_RUN
        rows.append(Row(check, f"{block} {parameter}", "drawn layout", "clean" if check == "drc" else "match",
                        "", "layout", "met" if item.get("status") == "pass" else "unmet",
                        {"tt": texts}))
    return rows


def total_area(run):
    """Sum of the drawn blocks' areas, or None when one lacks its figure."""
    areas = [drawn["area"] for drawn in run["drawn"]]
    return None if not areas or None in areas else sum(areas)


def drawn_sentence(run, quote):
    runs = ", ".join(f"{quote}signoff run {drawn['config']}{quote} on {drawn['date']} (SIGNOFF {drawn['verdict']})"
                     for drawn in run["drawn"])
    total = total_area(run)
    area = f"The drawn blocks take {number(total, 'um2')} um2 in all." if total is not None else \
        "The drawn blocks' total area is not known, because a run lacks an area."
    return f"The drawn blocks' figures come from {runs}. {area}"


def model_figures(directory):
    printed = printed_figures(directory, "model", "tt")
    rows = []
    for model, transistor, label, unit in MODEL:
        model_value = None if printed is None or model not in printed else printed[model][-1]
        transistor_value = None if printed is None or transistor not in printed else printed[transistor][-1]
        rows.append((label, unit, number(model_value, unit),
                     number(transistor_value, unit) if transistor else ""))
    return rows


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def with_unit(text, unit):
    if not text or text == NOT_RUN or not unit:
        return text
    return f"{text} {unit}"


def rst_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def characteristics(run, corners, rows, core, model):
    def corner_cells(row):
        return [with_unit(row.values.get(corner, ""), row.unit) for corner in corners]

    rule = ".. " + "=" * 77
    lines = [rule, ".. characteristics.rst      Written by " + SCRIPT + ", not by hand", rule, "",
             f"The figures below come from the run of ``signoff run {CHANNEL}`` on {run['date']} "
             f"(signoff {run['version']}), which ended in SIGNOFF {run['verdict']}. "
             "A row over mismatch seeds gives the least and greatest seed at each corner. "
             "The channel's electrical characteristics are listed in the table below.", ""]
    header = ["Parameter", "Conditions", "Limit", *corners, "Netlist", "Status"]
    body = [[row.parameter, row.conditions, row.limit, *corner_cells(row), row.netlist, row.status]
            for row in rows]
    lines += rst_table("Electrical characteristics", header, body, [16, 16, 10, *[9] * len(corners), 10, 6])
    lines += [drawn_sentence(run, "``") + " Each drawn block has the figures in the table below.", ""]
    body = [[row.parameter, row.conditions, row.limit, with_unit(row.values["tt"], row.unit), row.netlist,
             row.status] for row in core]
    lines += rst_table("Drawn blocks", ["Parameter", "Conditions", "Limit", "tt", "Netlist", "Status"],
                       body, [20, 16, 10, 24, 12, 8])
    lines += ["The Verilog-A model is compared with the transistors at tt in the table below.", ""]
    body = [[label, with_unit(model_value, unit), with_unit(transistor_value, unit)]
            for label, unit, model_value, transistor_value in model]
    lines += rst_table("Model against transistors", ["Figure", "Model", "Transistors"], body, [40, 20, 20])
    return "\n".join(lines)


def readme_table(run, corners, rows, core, model):
    def cells(row):
        return " | ".join(with_unit(row.values.get(corner, ""), row.unit) for corner in corners)

    lines = [BEGIN, "",
             f"The tables below are written by `{SCRIPT}` from the run of `signoff run {CHANNEL}` on "
             f"{run['date']} (signoff {run['version']}), which ended in SIGNOFF {run['verdict']}. "
             + drawn_sentence(run, "`"), "",
             f"| row | conditions | limit | {' | '.join(corners)} | netlist | status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows + core:
        lines.append(f"| {row.parameter} | {row.conditions} | {row.limit} | {cells(row)} | {row.netlist} | "
                     f"{row.status} |")
    lines += ["", "The model's figures stand beside the transistors' below, both at tt.", "",
              "| figure | model | transistors |", "|---|---|---|"]
    for label, unit, model_value, transistor_value in model:
        lines.append(f"| {label} | {with_unit(model_value, unit)} | {with_unit(transistor_value, unit)} |")
    return "\n".join(lines + ["", END])


def replace_between_markers(text, table):
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise TableError(f"the README lacks the markers {BEGIN} and {END}")
    return text[:start] + table + text[stop + len(END):]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def build(root, build_dir):
    root, build_dir = Path(root), Path(build_dir)
    channel_config = load_config(root, CHANNEL)
    channel_dir = build_dir / "conserv"
    report = load_report(channel_dir)
    run = {"date": run_date(channel_dir), "version": report.get("version", "unknown"),
           "verdict": report.get("verdict", "unknown"), "drawn": []}
    core = []
    for block, path in drawn_configs(root):
        block_dir = build_dir / block
        block_report = load_report(block_dir)
        core += block_rows(block, load_config(root, path), block_report, load_values(block_dir))
        run["drawn"].append({"config": path, "date": run_date(block_dir),
                             "verdict": block_report.get("verdict", "unknown"),
                             "area": block_report.get("figures", {}).get(f"{block}.area_um2")})
    benches = netlists(root, channel_config)
    corners = corner_names(channel_config)
    rows = (spec_rows(channel_config, report, load_values(channel_dir), benches)
            + figure_rows(channel_dir, benches, corners))
    model = model_figures(channel_dir)
    return characteristics(run, corners, rows, core, model), readme_table(run, corners, rows, core, model)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT, description="Datasheet and README tables of a sign-off run")
    parser.add_argument("--root", default=".")
    parser.add_argument("--build", default=BUILD, help="folder that holds conserv/ and a folder for each drawn block")
    parser.add_argument("--check", action="store_true", help="print the tables and write nothing")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    try:
        sheet, table = build(root, root / arguments.build)
        if arguments.check:
            print(sheet)
            print(table)
            return 0
        readme = replace_between_markers((root / README).read_text(), table)
    except (TableError, OSError, KeyError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    (root / CHARACTERISTICS).parent.mkdir(parents=True, exist_ok=True)
    (root / CHARACTERISTICS).write_text(sheet + "\n")
    (root / README).write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
