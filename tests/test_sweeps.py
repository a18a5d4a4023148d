# =============================================================================
# test_sweeps.py           Die draws, yield reading and result files
# =============================================================================
import json
import math

import numpy as np
import pytest

from conserv import extract, model, sweeps, trim
from tests.test_model import PLAIN, compiled  # noqa: F401  (shared fixture)


def parameter_table(scale=1.0):
    values = dict(PLAIN, vcm0=1.0, go0=1e-12, go1=1e-12, go3=1e-12, go4=1e-12)
    return {temp: {name: value * (scale if name in sweeps.VARIED else 1.0) for name, value in values.items()}
            for temp in model.TEMPERATURES}


def write_run(folder, corner, table):
    run = folder / corner
    run.mkdir(parents=True)
    path = run / sweeps.PARAMETERS_FILE
    path.write_text(json.dumps({f"{temp:g}": values for temp, values in table.items()}))
    return path


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------
def test_parameters_round_trip(tmp_path):
    path = write_run(tmp_path, "tt", parameter_table())
    assert sweeps.read_parameters(path)[27.0]["gm0"] == pytest.approx(16e-6)
    assert sweeps.find_runs(tmp_path, "tt") == [path]


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"27": {"gm0": "x"}')
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"27": {"gm0": 1e-6}}))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(short)
    with pytest.raises(sweeps.SweepError):
        sweeps.find_runs(tmp_path, "ff_hot")


def test_nominal_needs_the_whole_model_at_every_temperature(tmp_path):
    whole = {temp: {name: values.get(name, 1.0 + temp / 100) for name in extract.PARAMETERS}
             for temp, values in parameter_table().items()}
    write_run(tmp_path / "whole", "tt", whole)
    assert sweeps.read_nominal(tmp_path / "whole")[70.0]["thold"] == whole[70.0]["thold"]
    varied = {temp: {name: values[name] for name in sweeps.VARIED} for temp, values in whole.items()}
    write_run(tmp_path / "varied", "tt", varied)
    with pytest.raises(sweeps.SweepError, match="has no rvcm, swvcm"):
        sweeps.read_nominal(tmp_path / "varied")
    write_run(tmp_path / "one", "tt", {27.0: whole[27.0]})
    with pytest.raises(sweeps.SweepError, match="has no 0 C"):
        sweeps.read_nominal(tmp_path / "one")


def test_the_varied_decks_give_every_varied_parameter():
    assert set(sweeps.VARIED_DECKS) < set(extract.FIGURES)
    with pytest.raises(extract.ExtractError, match="no deck is named"):
        extract.extract("", "", ".", 27.0, ("vcm", "nokit"))


# -----------------------------------------------------------------------------
# Die draws
# -----------------------------------------------------------------------------
def corner_tables(slow=0.8, fast=1.25, passive=1.1):
    """Corners whose transistors scale every parameter and whose passives scale gm0 and cint apart."""
    def table(transistors, passives):
        values = parameter_table(transistors)
        for temp in values:
            values[temp]["gm0"] *= passives
            values[temp]["cint"] *= passives ** 2
        return values

    return {"tt": table(1.0, 1.0), "ss_cold": table(slow, passive), "ss_cold_rlow": table(slow, 1 / passive),
            "ff_hot": table(fast, 1 / passive), "ff_hot_rhigh": table(fast, passive)}


def spread_inputs(**scales):
    samples = [parameter_table(1 + 0.01 * math.sin(index))[27.0] for index in range(12)]
    return sweeps.spreads(corner_tables(**scales), samples)


def test_crossed_corners_separate_transistors_resistors_and_capacitors():
    nominal, axes, covariance = spread_inputs()
    assert np.allclose(axes["slow"], math.log(0.8))
    assert np.allclose(axes["fast"], math.log(1.25))
    steps = dict(zip(sweeps.VARIED, axes["resistor"]))
    assert steps["gm0"] == pytest.approx(math.log(1.1))
    assert steps["cint"] == 0.0 and steps["gm1"] == pytest.approx(0.0, abs=1e-12)
    steps = dict(zip(sweeps.VARIED, axes["capacitor"]))
    assert steps["cint"] == pytest.approx(2 * math.log(1.1))
    assert steps["gm0"] == 0.0
    assert covariance.shape == (len(sweeps.VARIED), len(sweeps.VARIED))


def test_passive_axis_keeps_its_sign_with_the_corners_swapped():
    _, axes, _ = spread_inputs(passive=1 / 1.1)
    assert dict(zip(sweeps.VARIED, axes["resistor"]))["gm0"] == pytest.approx(-math.log(1.1))


def test_dies_repeat_with_the_seed_and_follow_each_variable():
    nominal, axes, covariance = spread_inputs()
    first = sweeps.draw_dies(nominal, axes, covariance * 0, 200)
    again = sweeps.draw_dies(nominal, axes, covariance * 0, 200)
    assert [z for z, _ in first] == [z for z, _ in again]
    for z, die in first:
        t, r, c = z["transistors"], z["resistors"], z["capacitors"]
        process = 0.8 ** (-t / 3) if t < 0 else 1.25 ** (t / 3)
        assert die[27.0]["gm1"] / PLAIN["gm1"] == pytest.approx(process, rel=1e-9)
        assert die[27.0]["gm0"] / PLAIN["gm0"] == pytest.approx(process * 1.1 ** (r / 3), rel=1e-9)
        assert die[27.0]["cint"] / PLAIN["cint"] == pytest.approx(process * 1.1 ** (2 * c / 3), rel=1e-9)
        assert die[27.0]["vl1"] == PLAIN["vl1"]
    spread = np.array([[z[name] for name in sweeps.PROCESS] for z, _ in first])
    assert abs(np.corrcoef(spread, rowvar=False)[0, 1]) < 0.2


def test_a_missing_crossed_corner_fails(tmp_path):
    for corner, table in corner_tables().items():
        if corner != "ff_hot_rhigh":
            write_run(tmp_path, corner, table)
    with pytest.raises(sweeps.SweepError):
        sweeps.find_runs(tmp_path, "ff_hot_rhigh")
    assert sweeps.find_runs(tmp_path, "ss_cold") == [tmp_path / "ss_cold" / sweeps.PARAMETERS_FILE]


def test_too_few_mismatch_samples_fail():
    with pytest.raises(sweeps.SweepError):
        sweeps.spreads(corner_tables(), [parameter_table()[27.0]] * 3)


# -----------------------------------------------------------------------------
# Worst die
# -----------------------------------------------------------------------------
def result(die, fcs, error=""):
    entry = {"die": die, "z_transistors": 0.0, "z_resistors": 0.0, "z_capacitors": 0.0, "code": 16, "error": error,
             "pass": int(not error)}
    entry.update({f"fc_{temp:g}c_hz": fc for temp, fc in zip(model.TEMPERATURES, fcs)})
    return entry


def test_worst_die_in_both_orders():
    near_low, near_high = result(1, (8.3, 9.0, 9.5)), result(2, (10.5, 11.0, 11.9))
    assert sweeps.worst([near_low, near_high])["die"] == 2
    assert sweeps.worst([near_high, near_low])["die"] == 2
    failed = result(3, (math.nan,) * 3, error="out of range")
    assert sweeps.worst([near_low, failed, near_high])["die"] == 3
    with pytest.raises(sweeps.SweepError):
        sweeps.worst([])


def test_garbled_thd_sweep_fails(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("netlist,frequency_hz,drive_v,out_peak_v,thd_db\nmodel,1000,1e-3,0.1,abc\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_thd(path)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_thd(tmp_path / "absent.csv")


# -----------------------------------------------------------------------------
# One die through the product's trim procedure
# -----------------------------------------------------------------------------
def test_trim_die_picks_the_code_of_its_corner(compiled, tmp_path, monkeypatch):  # noqa: F811
    monkeypatch.setattr(model, "OSDI", compiled)
    die = parameter_table()
    outcome = sweeps.trim_die(7, dict.fromkeys(sweeps.PROCESS, 0.0), die, tmp_path)
    gm2 = lambda code: PLAIN["gm2lo"] + (PLAIN["gm2hi"] - PLAIN["gm2lo"]) * code / 31
    scale = (PLAIN["gm0"] / PLAIN["gm1"]) / (2 * math.pi * (PLAIN["gm4"] / PLAIN["gm3"]) * PLAIN["cint"])
    expected = min(trim.CODES, key=lambda code: abs(scale * gm2(code) - trim.TARGET_HZ))
    assert outcome["error"] == ""
    assert abs(outcome["code"] - expected) <= 1
    assert outcome["pass"] == 1
    assert outcome["fc_27c_hz"] == pytest.approx(10.0, rel=0.05)


def test_report_names_the_codes_at_the_ends_of_the_word(tmp_path):
    dies = [result(1, (9.8, 10.0, 10.2)), result(2, (9.9, 10.1, 10.3)), result(3, (9.7, 9.9, 10.1))]
    dies[0]["code"], dies[1]["code"], dies[2]["code"] = 31, 4, 31
    sweeps.write_yield_report(dies, 30, tmp_path, "test")
    text = (tmp_path / "trim_yield.csv").read_text()
    assert "codes picked from 4 to 31; dies at code 0: 0, at code 31: 2" in text
    assert "# lowest code 4: 1 dies, first die 2 " in text
    assert "# highest code 31: 2 dies, first die 1 " in text
    for entry in dies:
        entry["code"], entry["error"] = "", "out of range"
    with pytest.raises(sweeps.SweepError):
        sweeps.write_yield_report(dies, 30, tmp_path, "test")
