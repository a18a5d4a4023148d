# =============================================================================
# test_model.py            Model bench figures and the compiled model
# =============================================================================
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conserv import model, trim


# -----------------------------------------------------------------------------
# Temperature laws
# -----------------------------------------------------------------------------
def test_temperature_law_known_quadratic():
    law = {temp: 5.0 * (1 + 2e-3 * (temp - 27) + 3e-5 * (temp - 27) ** 2) for temp in (0.0, 27.0, 70.0)}
    tc1, tc2 = model.temperature_coefficients(law)
    assert tc1 == pytest.approx(2e-3, rel=1e-9)
    assert tc2 == pytest.approx(3e-5, rel=1e-9)


def test_temperature_law_sign_follows_the_ends():
    rising = model.temperature_coefficients({0.0: 0.9, 27.0: 1.0, 70.0: 1.2})
    falling = model.temperature_coefficients({0.0: 1.2, 27.0: 1.0, 70.0: 0.9})
    assert rising[0] > 0 > falling[0]


def test_temperature_law_needs_three_good_values():
    with pytest.raises(model.ModelError):
        model.temperature_coefficients({0.0: 1.0, 27.0: 1.0})
    with pytest.raises(model.ModelError):
        model.temperature_coefficients({0.0: 1.0, 27.0: math.nan, 70.0: 1.0})
    with pytest.raises(model.ModelError):
        model.temperature_coefficients({0.0: 1.0, 27.0: 0.0, 70.0: 1.0})


def test_gm2_law_from_both_trim_ends():
    by_temperature = {}
    for temp in (0.0, 27.0, 70.0):
        scale = 1 + 1e-3 * (temp - 27)
        by_temperature[temp] = {"vcm0": 1.0, "gm0": 16e-6, "gm1": 160e-9, "gm3": 400e-9, "gm4": 6e-6,
                                "r2": 1e11, "cint": 30e-12, "gm2lo": 0.2e-9 * scale, "gm2hi": 0.4e-9 * scale,
                                "vh": 0.093 * (273.15 + temp) / 300.15, "vl": 0.69}
    parameters = model.with_temperature_laws(by_temperature)
    assert parameters["tc1gm2"] == pytest.approx(1e-3, rel=1e-6)
    assert parameters["tc1gm0"] == pytest.approx(0, abs=1e-12)
    assert parameters["gm2lo"] == pytest.approx(0.2e-9)
    assert parameters["tc1vh"] == pytest.approx(1 / 300.15, rel=1e-6)
    assert parameters["tc2vh"] == pytest.approx(0, abs=1e-12)
    del by_temperature[70.0]["vh"]
    with pytest.raises(model.ModelError, match="70 C parameters have no vh"):
        model.with_temperature_laws(by_temperature)


# -----------------------------------------------------------------------------
# THD limit, dynamic range and error
# -----------------------------------------------------------------------------
def cubic_thd(drives, at_limit):
    """THD of a third-order term: 40 dB a decade of drive, -40 dB at at_limit."""
    return [-40 + 40 * math.log10(drive / at_limit) for drive in drives]


def test_limit_input_known_crossing_in_both_orders():
    drives = list(np.geomspace(1e-3, 12e-3, 13))
    thd = cubic_thd(drives, 4.2e-3)
    assert model.limit_input(drives, thd) == pytest.approx(4.2e-3, rel=1e-9)
    assert model.limit_input(drives[::-1], thd[::-1]) == pytest.approx(4.2e-3, rel=1e-9)


def test_limit_input_outside_the_sweep_fails():
    drives = [1e-3, 2e-3, 4e-3]
    with pytest.raises(model.ModelError):
        model.limit_input(drives, cubic_thd(drives, 10e-3))
    with pytest.raises(model.ModelError):
        model.limit_input(drives, cubic_thd(drives, 0.5e-3))
    with pytest.raises(model.ModelError):
        model.limit_input(drives, [-60, math.nan, -30])


def test_dynamic_range_takes_the_rms_of_the_sine():
    assert model.dynamic_range_db(2 * math.sqrt(2) * 1e-3, 20e-6) == pytest.approx(40.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.dynamic_range_db(1e-3, 0.0)


def test_error_is_against_the_transistors_in_both_directions():
    assert model.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(10.0, 11.0) == pytest.approx(100 / 11)
    with pytest.raises(model.ModelError):
        model.error_pct(10.0, 0.0)


# -----------------------------------------------------------------------------
# Logs and cards
# -----------------------------------------------------------------------------
def test_figures_are_read_exactly_once():
    assert model.figures("vin_uvrms = 1.390000e+01\n", ["vin_uvrms"]) == {"vin_uvrms": 13.9}
    for log in ("", "vin_uvrms = abc\n", "vin_uvrms = 1\nvin_uvrms = 2\n", "vin_uvrms = nan\n"):
        with pytest.raises(model.ModelError):
            model.figures(log, ["vin_uvrms"])


def test_card_refuses_a_value_that_is_not_finite():
    assert "+ gm0     = 1.6e-05" in model.card({"gm0": 16e-6})
    with pytest.raises(model.ModelError):
        model.card({"gm0": math.inf})


def test_netlist_needs_the_compiled_model(tmp_path):
    with pytest.raises(model.ModelError):
        model.netlist({}, osdi=tmp_path / "missing.osdi")


def test_model_ports_follow_the_macro(tmp_path):
    macro = (model.ROOT / "circuits" / "conserv.sp").read_text().split("\n")
    ports = next(line for line in macro if line.startswith(".subckt conserv ")).split()[2:]
    source = (model.ROOT / "model" / "conserv.va").read_text()
    module = re.search(r"module conserv_va\(([^)]*)\)", source)[1]
    osdi = tmp_path / "conserv.osdi"
    osdi.write_text("")
    lines = model.netlist({}, osdi=osdi).split("\n")
    assert next(line for line in lines if line.startswith(".subckt conserv ")).split()[2:] == ports
    assert next(line for line in lines if line.startswith("N1 ")).split()[1:-1] == ports
    assert [word.strip() for word in module.split(",")] == ports


# -----------------------------------------------------------------------------
# The compiled model against its own equations
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    osdi = tmp_path_factory.mktemp("model") / "conserv.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "conserv.va"), "-o", str(osdi)], check=True)
    return osdi


PLAIN = {"gm0": 16e-6, "vl0": 10.0, "gm1": 160e-9, "vl1": 1.2, "gm2lo": 0.15e-9, "gm2hi": 0.35e-9,
         "gm3": 400e-9, "gm4": 6e-6, "cint": 30e-12, "r2": 1e11, "gmb": 10e-6, "vlb": 1.0,
         "vh": 0.093, "vl": 0.69}


def test_model_corner_follows_its_equation(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    measure = model.model_measure(PLAIN, tmp_path, 1.8)
    for code in (0, 31):
        gm2 = PLAIN["gm2lo"] + (PLAIN["gm2hi"] - PLAIN["gm2lo"]) * code / 31
        expected = (PLAIN["gm0"] / PLAIN["gm1"]) * gm2 / (2 * math.pi * (PLAIN["gm4"] / PLAIN["gm3"]) * PLAIN["cint"])
        assert trim.check(measure(code)) == pytest.approx(expected, rel=0.03)
    assert 20 * math.log10(measure(16).hmid) == pytest.approx(40.0, abs=0.05)


def test_model_distortion_follows_its_load_tanh(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    drive = 3e-3
    level, thd = model.model_tone(PLAIN, tmp_path, 1.8, 27.0, drive)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    ideal = PLAIN["vl1"] * np.arctanh(100 * drive * np.sin(phase) / PLAIN["vl1"])
    spectrum = np.abs(np.fft.rfft(ideal))
    expected = 20 * math.log10(math.hypot(*spectrum[2:10]) / spectrum[1])
    assert level == pytest.approx(spectrum[1] * 2 / len(phase), rel=0.01)
    assert thd == pytest.approx(expected, abs=0.5)


def test_model_second_order_follows_its_load(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    drive, a2 = 3e-3, 0.4
    level, thd = model.model_tone(dict(PLAIN, a21=a2), tmp_path, 1.8, 27.0, drive)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    target = -100 * drive * np.sin(phase)
    u = (-1 + np.sqrt(1 + 4 * a2 * target)) / (2 * a2)
    ideal = -PLAIN["vl1"] * np.arctanh(u / PLAIN["vl1"])
    spectrum = np.abs(np.fft.rfft(ideal))
    expected = 20 * math.log10(math.hypot(*spectrum[2:10]) / spectrum[1])
    assert expected > -40
    assert thd == pytest.approx(expected, abs=0.5)


def test_failed_model_run_is_not_a_trim_verdict(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    measure = model.model_measure(dict(PLAIN, cint=-1.0), tmp_path, 1.8)
    with pytest.raises(model.ModelError):
        measure(16)


def test_relative_run_folder(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    monkeypatch.chdir(tmp_path)
    measure = model.model_measure(PLAIN, model.Path("relative") / "die", 1.8)
    assert trim.check(measure(16)) > 0


# -----------------------------------------------------------------------------
# Overload flag and fast restore
# -----------------------------------------------------------------------------
def test_model_flag_holds_for_tmode_after_a_shock(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    flags = [model.recovery(model.model_head(dict(PLAIN, tmode=tmode), 1.8, 27.0), tmp_path / f"hold{index}")[1]
             for index, tmode in enumerate((10e-3, 13e-3))]
    assert flags[1] - flags[0] == pytest.approx(3.0, abs=0.1)


def test_model_fast_restore_needs_fr(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    head = model.model_head(PLAIN, 1.8, 27.0)
    recover, _ = model.recovery(head, tmp_path / "fast")
    assert recover < 50
    with pytest.raises(model.ModelError, match="recover_ms"):
        model.recovery(head, tmp_path / "slow", fr=0)


# Trips of a set length at inp, 50 mV over vcm and every 100 us, with the
# switch current read at the pin
SWITCH_DECK = """
Vdd    vdd    0      {vdd}
Vfr    fr     0      {fr}
Xdut   vdd 0 inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 conserv
Xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive code=16
Ebase  base   0      vcm 0 1
Vtrip  base   inp    pulse(0 -50m 1m 1n 1n {width} 100u)

.control
set num_threads=1
tran 1u 2m 0 1u
let current = abs(i(vtrip))
let closed = current gt 22n
let switch_us = (vecmin(time * closed + 1 - closed) - 1m) * 1e6
let peak_na = vecmax(current) * 1e9
print switch_us peak_na
echo switch_done = 1
.endc
"""


def restore_switch(parameters, folder, width, fr=1.8):
    """(us from the first trip to half the switch current, peak switch current in nA)."""
    head = model.model_head(parameters, 1.8, 27.0)
    log = model.run(f"* restore switch\n{head}.param fr={fr:g} width={width:g}\n{SWITCH_DECK}", folder)
    found = model.figures(log, ["switch_us", "peak_na", "switch_done"])
    return found["switch_us"], found["peak_na"]


def test_model_switch_closes_after_tsat(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    delays = [restore_switch(dict(PLAIN, tsat=tsat), tmp_path / f"sat{index}", 1.0)
              for index, tsat in enumerate((80e-6, 160e-6))]
    assert delays[0][0] == pytest.approx(80.0, abs=3.0)
    assert delays[1][0] - delays[0][0] == pytest.approx(80.0, abs=1.0)
    assert delays[0][1] == pytest.approx(50e-3 / 1.1e6 * 1e9, rel=0.02)


@pytest.mark.parametrize("width, fr", [(40e-6, 1.8), (1.0, 0.0)])
def test_model_switch_needs_an_unbroken_trip_and_fr(compiled, tmp_path, monkeypatch, width, fr):
    monkeypatch.setattr(model, "OSDI", compiled)
    delay, peak = restore_switch(dict(PLAIN, tsat=80e-6), tmp_path, width, fr)
    assert delay > 900
    assert peak < 1.0
