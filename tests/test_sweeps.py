# =============================================================================
# test_sweeps.py           Die draws, yield reading and result files
# =============================================================================
import json
import math

import numpy as np
import pytest

from conserv import model, sweeps, trim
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


# -----------------------------------------------------------------------------
# Die draws
# -----------------------------------------------------------------------------
def spread_inputs(slow_scale=0.8, fast_scale=1.25):
    corners = {"tt": parameter_table(), "ss_cold": parameter_table(slow_scale), "ff_hot": parameter_table(fast_scale)}
    samples = [parameter_table(1 + 0.01 * math.sin(index))[27.0] for index in range(12)]
    return sweeps.spreads(corners, samples)


def test_process_slopes_point_to_their_corners():
    nominal, slow, fast, covariance = spread_inputs()
    assert np.allclose(slow, math.log(0.8))
    assert np.allclose(fast, math.log(1.25))
    assert covariance.shape == (len(sweeps.VARIED), len(sweeps.VARIED))


def test_dies_repeat_with_the_seed_and_follow_z():
    nominal, slow, fast, covariance = spread_inputs()
    first = sweeps.draw_dies(nominal, slow, fast, covariance * 0, 200)
    again = sweeps.draw_dies(nominal, slow, fast, covariance * 0, 200)
    assert [z for z, _ in first] == [z for z, _ in again]
    for z, die in first:
        expected = 0.8 ** (-z / 3) if z < 0 else 1.25 ** (z / 3)
        assert die[27.0]["gm0"] / PLAIN["gm0"] == pytest.approx(expected, rel=1e-9)
        assert die[27.0]["vl1"] == PLAIN["vl1"]


def test_too_few_mismatch_samples_fail():
    corners = {"tt": parameter_table(), "ss_cold": parameter_table(0.8), "ff_hot": parameter_table(1.25)}
    with pytest.raises(sweeps.SweepError):
        sweeps.spreads(corners, [parameter_table()[27.0]] * 3)


# -----------------------------------------------------------------------------
# Worst die
# -----------------------------------------------------------------------------
def result(die, fcs, error=""):
    entry = {"die": die, "z": 0.0, "code": 16, "error": error}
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
    outcome = sweeps.trim_die(7, 0.0, die, tmp_path)
    gm2 = lambda code: PLAIN["gm2lo"] + (PLAIN["gm2hi"] - PLAIN["gm2lo"]) * code / 31
    scale = (PLAIN["gm0"] / PLAIN["gm1"]) / (2 * math.pi * (PLAIN["gm4"] / PLAIN["gm3"]) * PLAIN["cint"])
    expected = min(trim.CODES, key=lambda code: abs(scale * gm2(code) - trim.TARGET_HZ))
    assert outcome["error"] == ""
    assert abs(outcome["code"] - expected) <= 1
    assert outcome["pass"] == 1
    assert outcome["fc_27c_hz"] == pytest.approx(10.0, rel=0.05)
