# =============================================================================
# test_extract.py          Model parameter fits on synthetic data
# =============================================================================
import math

import numpy as np
import pytest

from conserv import extract, logs
from conserv.extract import ExtractError

SWEEP = np.linspace(-0.4, 0.4, 401)
FREQUENCY = np.logspace(0, 4, 81)


def tanh_sweep(gm, vl, v=SWEEP, a2=0.0):
    u = vl * np.tanh(v / vl)
    return gm * (u + a2 * u * u)


# -----------------------------------------------------------------------------
# tanh fit
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("gm, vl", [(16e-6, 0.05), (160e-9, 3.0), (0.3e-9, 0.3), (6e-6, 1.0)])
def test_tanh_recovers_gm_and_vl(gm, vl):
    slope, limit, a2 = extract.fit_tanh(SWEEP, tanh_sweep(gm, vl))
    assert slope == pytest.approx(gm, rel=0.01)
    assert limit == pytest.approx(vl, rel=0.01)
    assert a2 == pytest.approx(0.0, abs=1e-9)


def test_tanh_ignores_offset():
    slope, limit, a2 = extract.fit_tanh(SWEEP, tanh_sweep(400e-9, 0.5) + 2e-9)
    assert slope == pytest.approx(400e-9, rel=0.01)
    assert limit == pytest.approx(0.5, rel=0.01)
    assert a2 == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vl, a2", [(1.2, 0.4), (1.2, -0.4), (1.2, 0.05), (0.05, 0.4)])
def test_second_order_recovered_with_its_sign(vl, a2):
    slope, limit, second = extract.fit_tanh(SWEEP, tanh_sweep(160e-9, vl, a2=a2))
    assert slope == pytest.approx(160e-9, rel=0.01)
    assert limit == pytest.approx(vl, rel=0.01)
    assert second == pytest.approx(a2, rel=0.01)


def test_second_order_is_the_curvature_near_zero():
    # A limited OTA with a small bow near zero and a large even bend far out
    u = 0.04 * np.tanh(SWEEP / 0.04)
    current = 1e-6 * (u + 0.02 * u ** 2 + 0.5 * np.clip(np.abs(SWEEP) - 0.05, 0, None) ** 2)
    slope, limit, second = extract.fit_tanh(SWEEP, current)
    assert limit == pytest.approx(0.04, rel=0.01)
    assert second == pytest.approx(0.02, rel=0.01)


def test_straight_odd_part_takes_the_widest_tanh():
    slope, limit, second = extract.fit_tanh(SWEEP, 160e-9 * (SWEEP + 0.3 * SWEEP ** 2))
    assert slope == pytest.approx(160e-9, rel=1e-6)
    assert limit == pytest.approx(0.3 * 100, rel=0.01)
    assert second == pytest.approx(0.3, rel=0.01)


def test_tanh_fit_is_independent_of_sweep_order():
    order = np.random.default_rng(7).permutation(SWEEP.size)
    forward = extract.fit_tanh(SWEEP, tanh_sweep(1e-6, 0.2))
    shuffled = extract.fit_tanh(SWEEP[order], tanh_sweep(1e-6, 0.2)[order])
    assert shuffled == pytest.approx(forward, rel=1e-12)


def test_wrong_sign_does_not_fit():
    with pytest.raises(ExtractError, match="not a positive"):
        extract.fit_tanh(SWEEP, -tanh_sweep(16e-6, 0.05))


def test_curve_beyond_a_square_wave_does_not_fit():
    with pytest.raises(ExtractError, match="no tanh"):
        extract.fit_tanh(SWEEP, 1e-6 * (SWEEP - 30 * SWEEP ** 3))


def test_short_sweep_does_not_fit():
    v = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(ExtractError, match="short of"):
        extract.fit_tanh(v, tanh_sweep(1e-6, 0.2, v))
    with pytest.raises(ExtractError, match="short of"):
        extract.fit_tanh(SWEEP[100:], tanh_sweep(1e-6, 0.2, SWEEP[100:]))


def test_one_sided_sweep_does_not_fit():
    v = np.linspace(0.0, 0.4, 201)
    with pytest.raises(ExtractError, match="straddle"):
        extract.fit_tanh(v, tanh_sweep(1e-6, 0.2, v))


def test_slope_skips_the_rounded_zero_point():
    v = SWEEP.copy()
    v[200] = 3.3e-16
    current = tanh_sweep(1e-6, 0.2, v)
    current[200] = 5e-12
    assert extract.slope_at_zero(v, current) == pytest.approx(1e-6, rel=1e-3)


# -----------------------------------------------------------------------------
# Output conductance
# -----------------------------------------------------------------------------
def test_output_conductance_of_a_line():
    v = np.linspace(-0.35, 0.35, 351)
    assert extract.output_conductance(v, 3e-11 - 1.5e-10 * v) == pytest.approx(1.5e-10, rel=1e-9)


def test_negative_output_conductance_fails():
    v = np.linspace(-0.35, 0.35, 351)
    with pytest.raises(ExtractError, match="below zero"):
        extract.output_conductance(v, 1.5e-10 * v)


def tied_ota_data(gm, vl, go):
    out = np.linspace(-0.35, 0.35, 351)
    return {
        "sweep": {"vin": SWEEP, "iout": tanh_sweep(gm, vl) + go * SWEEP},
        "output": {"vout": out, "iout": -go * out},
        "noise": {"frequency": FREQUENCY, "density": 1e-14 + 1e-12 / FREQUENCY},
    }


def test_tied_ota_takes_go_out_of_the_sweep():
    gm, vl, go = 160e-9, 0.5, 20e-9
    data = tied_ota_data(gm, vl, go)
    found = extract.ota_parameters(1, {"gm": gm, "co": 1e-13}, data, tied=True)
    assert found["go1"] == pytest.approx(go, rel=1e-9)
    assert found["vl1"] == pytest.approx(vl, rel=0.01)
    assert found["gm1"] == gm


def test_band_limited_ota_takes_its_rc_section():
    gm, vl, go = 160e-9, 0.5, 20e-9
    data = tied_ota_data(gm, vl, go)
    found = extract.ota_parameters(1, {"gm": gm, "co": 6e-12, "rf": 19e6, "cf": 1.7e-12}, data, tied=True)
    assert (found["rf1"], found["cf1"]) == (19e6, 1.7e-12)
    with pytest.raises(ExtractError, match="cf1"):
        extract.ota_parameters(1, {"gm": gm, "co": 6e-12, "rf": 19e6, "cf": -1e-12}, data, tied=True)


def test_sweep_that_disagrees_with_ac_fails():
    data = {
        "sweep": {"vin": SWEEP, "iout": tanh_sweep(2e-6, 0.5)},
        "output": {"vout": SWEEP, "iout": -1e-9 * SWEEP},
        "noise": {"frequency": FREQUENCY, "density": 1e-14 + 1e-12 / FREQUENCY},
    }
    with pytest.raises(ExtractError, match="DC sweep"):
        extract.ota_parameters(0, {"gm": 1e-6, "co": 1e-13}, data, tied=False)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
def test_noise_recovers_white_and_flicker():
    sw, sf = extract.fit_noise(FREQUENCY, 1.6e-14 + 4.8e-12 / FREQUENCY)
    assert sw == pytest.approx(1.6e-14, rel=1e-6)
    assert sf == pytest.approx(4.8e-12, rel=1e-6)


def test_noise_white_alone_gives_no_flicker():
    sw, sf = extract.fit_noise(FREQUENCY, np.full_like(FREQUENCY, 2e-14))
    assert sw == pytest.approx(2e-14, rel=1e-6)
    assert sf == pytest.approx(0.0, abs=1e-20)


def test_noise_uses_only_its_band():
    density = 1e-9 + 5e-10 / FREQUENCY
    density[FREQUENCY > 100] *= (FREQUENCY[FREQUENCY > 100] / 100) ** 2
    sw, sf = extract.fit_noise(FREQUENCY, density, (1.0, 100.0))
    assert sw == pytest.approx(1e-9, rel=1e-6)
    assert sf == pytest.approx(5e-10, rel=1e-6)
    with pytest.raises(ExtractError, match="misses"):
        extract.fit_noise(FREQUENCY, density)


def test_noise_with_a_bad_point_fails():
    density = 1e-14 + 1e-12 / FREQUENCY
    density[40] = -1e-15
    with pytest.raises(ExtractError, match="usable"):
        extract.fit_noise(FREQUENCY, density)


# -----------------------------------------------------------------------------
# Input pole
# -----------------------------------------------------------------------------
RP, CP = 2.14e6, 18.6e-12
POLE_FREQUENCY = np.logspace(1, 6, 101)


def pole_data(rp=RP, cp=CP, gm=16e-6):
    omega = 2 * math.pi * POLE_FREQUENCY
    return {"frequency": POLE_FREQUENCY, "gain": gm / (1 + 1j * omega * rp * cp),
            "zin": rp + 1 / (1j * omega * cp)}


def test_input_pole_recovers_rp_and_cp():
    data = pole_data()
    rp, cp = extract.input_pole(data["frequency"], data["gain"], data["zin"])
    assert rp == pytest.approx(RP, rel=1e-6)
    assert cp == pytest.approx(CP, rel=0.01)


def test_input_pole_needs_a_pole_and_a_resistance():
    data = pole_data()
    with pytest.raises(ExtractError, match="never falls"):
        extract.input_pole(data["frequency"], np.full(POLE_FREQUENCY.size, 16e-6), data["zin"])
    with pytest.raises(ExtractError, match="rp"):
        extract.input_pole(data["frequency"], data["gain"], -np.conj(data["zin"]))


def test_gate_noise_takes_out_rp_and_the_pole():
    temp, gate = 27.0, 1.6e-14 + 1e-11 / FREQUENCY
    thermal = 4 * extract.BOLTZMANN * 300.15 * RP
    at_inp = thermal + gate * (1 + (2 * math.pi * FREQUENCY * RP * CP) ** 2)
    assert extract.gate_noise(FREQUENCY, at_inp, RP, CP, temp) == pytest.approx(gate, rel=1e-9)


def ota0_data(rp=RP, density_scale=1.0):
    data = tied_ota_data(16e-6, 0.05, 1e-9)
    data["sweep"]["iout"] = tanh_sweep(16e-6, 0.05)
    thermal = 4 * extract.BOLTZMANN * 300.15 * rp
    gate = 1.6e-14 + 1e-11 / FREQUENCY
    data["noise"]["density"] = (thermal + gate * (1 + (2 * math.pi * FREQUENCY * rp * CP) ** 2)) * density_scale
    data["pole"] = pole_data(rp)
    return data


def test_ota0_noise_is_read_at_its_gate():
    found = extract.ota0_parameters({"gm": 16e-6, "co": 1e-13}, ota0_data(), 27.0)
    assert found["rp"] == pytest.approx(RP, rel=1e-6)
    assert found["cp"] == pytest.approx(CP, rel=0.01)
    assert found["sw0"] == pytest.approx(1.6e-14, rel=0.05)
    assert found["sf0"] == pytest.approx(1e-11, rel=0.05)


def test_ota0_quieter_than_rp_fails():
    with pytest.raises(ExtractError, match="thermal noise"):
        extract.ota0_parameters({"gm": 16e-6, "co": 1e-13}, ota0_data(density_scale=0.5), 27.0)


# -----------------------------------------------------------------------------
# GCT and its fast-restore factor
# -----------------------------------------------------------------------------
GCT = {"gm_mid": 0.31e-9, "gm_fast": 2.7e-9, "r2": 4.8e11, "cint": 31e-12, "gm_low": 0.19e-9, "gm_high": 0.43e-9}


def gct_data():
    return {"sweep": {"vin": SWEEP, "iout": tanh_sweep(0.31e-9, 0.9)},
            "noise": {"frequency": FREQUENCY, "density": 1.7e-9 + 5e-10 / FREQUENCY}}


def test_gct_fast_factor_is_measured():
    assert extract.gct_parameters(GCT, gct_data())["kfast"] == pytest.approx(2.7 / 0.31)


def test_gct_that_is_not_faster_fails():
    with pytest.raises(ExtractError, match="no faster"):
        extract.gct_parameters(dict(GCT, gm_fast=0.2e-9), gct_data())


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------
DETECTOR = {"upper_mv": -93.0, "lower_mv": -690.0, "hold_upper_ms": 3.1, "hold_lower_ms": 2.9,
            "switch_kohm": 1100.0, "sat_us": 81.5, "fast_during": 0.0, "fast_between": 1.0,
            "hold_mode_ms": 9.6}


def test_detector_known_figures():
    found = extract.detector_parameters(DETECTOR)
    assert found["vh"] == pytest.approx(0.093)
    assert found["vl"] == pytest.approx(0.69)
    assert found["thold"] == pytest.approx(3.0e-3)
    assert found["tsat"] == pytest.approx(81.5e-6)
    assert found["tmode"] == pytest.approx(9.6e-3)
    assert found["rsw"] == pytest.approx(1.1e6)


@pytest.mark.parametrize("change, message", [
    ({"upper_mv": 93.0}, "vh"),
    ({"lower_mv": 690.0}, "vl"),
    ({"hold_lower_ms": 6.0}, "apart"),
    ({"hold_upper_ms": -3.0}, "upper trip"),
    ({"switch_kohm": math.nan}, "rsw"),
    ({"sat_us": 0.0}, "tsat"),
    ({"sat_us": -12.0}, "tsat"),
    ({"sat_us": math.nan}, "tsat"),
    ({"fast_during": 1.0}, "not 0 and 1"),
    ({"fast_between": 0.0}, "not 0 and 1"),
    ({"hold_mode_ms": 2.9}, "no longer"),
    ({"hold_mode_ms": -9.6}, "tmode"),
])
def test_detector_wrong_figures_fail(change, message):
    with pytest.raises(ExtractError, match=message):
        extract.detector_parameters(dict(DETECTOR, **change))


@pytest.mark.parametrize("name", ["sat_us", "fast_during", "fast_between", "hold_mode_ms"])
def test_detector_without_mode_figures_fails(name):
    figures = {key: value for key, value in DETECTOR.items() if key != name}
    with pytest.raises(ExtractError, match=f"no {name}"):
        extract.detector_parameters(figures)


DETECTOR_LOG = """Circuit: * model parameters, detector
switch_kohm = 1.102e+03
upper_mv = -9.31e+01
lower_mv = -6.92e+02
hold_upper_ms = 3.02e+00
hold_lower_ms = 2.98e+00
sat_us = 8.17e+01
fast_during = 0.00000e+00
fast_between = 1.00000e+00
hold_mode_ms = 9.71e+00
done = 1
"""


def test_detector_log_gives_its_figures():
    figures = extract.read_log(DETECTOR_LOG, extract.FIGURES["detector"])
    found = extract.detector_parameters(figures)
    assert found["vh"] == pytest.approx(0.0931)
    assert found["tsat"] == pytest.approx(81.7e-6)
    assert found["tmode"] == pytest.approx(9.71e-3)
    with pytest.raises(ExtractError, match="no hold_lower_ms"):
        extract.read_log(DETECTOR_LOG.replace("hold_lower_ms = 2.98e+00\n", ""), extract.FIGURES["detector"])
    with pytest.raises(ExtractError, match="no sat_us"):
        extract.read_log(DETECTOR_LOG.replace("sat_us = 8.17e+01\n", ""), extract.FIGURES["detector"])
    with pytest.raises(ExtractError, match="not a number"):
        extract.read_log(DETECTOR_LOG.replace("-9.31e+01", "-9.31e+0l"), extract.FIGURES["detector"])


# -----------------------------------------------------------------------------
# Buffer
# -----------------------------------------------------------------------------
def test_corner_of_one_pole():
    f = np.logspace(0, 8, 401)
    gain = 0.99997 / np.sqrt(1 + (f / 6.1e5) ** 2)
    assert extract.corner_frequency(f, gain) == pytest.approx(6.1e5, rel=2e-3)


def test_flat_response_has_no_corner():
    with pytest.raises(ExtractError, match="never falls"):
        extract.corner_frequency(FREQUENCY, np.ones_like(FREQUENCY))


def test_output_limit_takes_the_larger_side_in_both_orders():
    assert extract.output_limit(2.4e-5, 2.8e-7) == 2.4e-5
    assert extract.output_limit(2.8e-7, 2.4e-5) == 2.4e-5


def test_output_limit_needs_both_sides():
    for source, sink in ((2.4e-5, -1e-9), (-1e-9, 2.4e-5), (0.0, 1e-6)):
        with pytest.raises(ExtractError):
            extract.output_limit(source, sink)


# -----------------------------------------------------------------------------
# Logs, data files and headers
# -----------------------------------------------------------------------------
GOOD_LOG = """Circuit: * model parameters, ota_gm0
gm = 1.610135e-05
co = 1.267887e-13
done = 1
"""


def test_log_gives_its_figures():
    assert extract.read_log(GOOD_LOG, ("gm", "co")) == {"gm": 1.610135e-05, "co": 1.267887e-13}


@pytest.mark.parametrize("text, message", [
    ("", "before the run finished"),
    (GOOD_LOG.replace("done = 1\n", ""), "before the run finished"),
    (GOOD_LOG.replace("co = 1.267887e-13", "co = 1.26e-13x"), "not a number"),
    (GOOD_LOG.replace("co = 1.267887e-13\n", ""), "no co"),
    (GOOD_LOG + "gm = 1.6e-05\n", "twice"),
    (GOOD_LOG.replace("co = 1.267887e-13", "co = nan"), "not finite"),
    (GOOD_LOG + "Error: no such vector density\n", "ngspice reported"),
    (GOOD_LOG + "Warning from checkvalid: vector cout is not available or has zero length.\n", "ngspice reported"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(ExtractError, match=message):
        extract.read_log(text, ("gm", "co"))


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(ExtractError):
        extract.read_data(tmp_path / "ota_gm0_sweep.dat")
    garbled = tmp_path / "ota_gm0_noise.dat"
    garbled.write_text(" frequency density\n 1.0 2.0e-12\n 1.12 x\n")
    with pytest.raises(ExtractError):
        extract.read_data(garbled)
    cut = tmp_path / "ota_gm0_output.dat"
    cut.write_text(" v-sweep vout iout\n -0.35 -0.35 1e-11\n -0.34 -0.34\n")
    with pytest.raises(ExtractError):
        extract.read_data(cut)


def test_header_needs_one_temperature(tmp_path):
    assert ".temp 70\n" in logs.with_temperature("* tt\n.temp 27\n.param vdd=1.8\n", 70)
    for header in ("* tt\n.param vdd=1.8\n", "* tt\n.temp 27\n.temp 0\n"):
        with pytest.raises(logs.LogError):
            logs.with_temperature(header, 27)
        with pytest.raises(ExtractError, match="single .temp"):
            extract.extract(header, tmp_path / "cells.spice", tmp_path, 27)


def test_every_parameter_prints_with_a_unit():
    lines = [extract.printed(name, 1.0) for name in extract.PARAMETERS]
    assert len(set(lines)) == len(extract.PARAMETERS)
    assert extract.printed("gm0", 16.0123e-6) == "gm0_ns = 16012.3"
    assert extract.printed("cint", 30.3e-12) == "cint_pf = 30.3"
    assert extract.printed("tsat", 81.5e-6) == "tsat_us = 81.5"
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_card_holds_every_parameter_once():
    text = extract.card({name: 1.0 + index for index, name in enumerate(extract.PARAMETERS)})
    model = next(line for line in text.split("\n") if line.startswith(".model card conserv_va "))
    given = dict(word.split("=") for word in model.split()[3:])
    assert list(given) == list(extract.PARAMETERS)
    assert float(given["gm2hi"]) == 1.0 + extract.PARAMETERS.index("gm2hi")
    assert "N1 vdd vss inp vcm out fr ovl trim4 trim3 trim2 trim1 trim0 card" in text


def test_card_ports_follow_the_macro():
    macro = (extract.ROOT / "circuits" / "conserv.sp").read_text()
    ports = next(line for line in macro.split("\n") if line.startswith(".subckt conserv ")).split()[2:]
    text = extract.card({name: 1.0 for name in extract.PARAMETERS})
    wrapper = next(line for line in text.split("\n") if line.startswith(".subckt conserv ")).split()[2:]
    instance = next(line for line in text.split("\n") if line.startswith("N1 ")).split()[1:-1]
    assert wrapper == ports
    assert instance == ports
