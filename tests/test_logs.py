# =============================================================================
# test_logs.py             Command bench inputs and log figures
# =============================================================================
import pytest

from conserv import logs


def test_figures_known_answer_and_end_mark():
    text = "gm = 1.6e-05\nco = 1.2e-13\ndone = 1\n"
    assert logs.figures(text, ("gm", "co"), "done") == {"gm": 1.6e-05, "co": 1.2e-13}
    with pytest.raises(logs.LogError, match="before the run finished"):
        logs.figures(text.replace("done = 1\n", ""), ("gm", "co"), "done")


@pytest.mark.parametrize("text, message", [
    ("gm = 1\ngm = 2\n", "twice"),
    ("gm = 1.6e-05x\n", "not a number"),
    ("gm = inf\n", "not finite"),
    ("", "no gm"),
    ("gm = 1\nError: no such vector gm\n", "ngspice reported"),
    ("gm = 1\ndoAnalyses: TRAN:  Timestep too small\n", "ngspice reported"),
])
def test_bad_logs_fail(text, message):
    with pytest.raises(logs.LogError, match=message):
        logs.figures(text, ("gm",))


def test_bench_inputs_need_every_variable(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert logs.bench_inputs()[3:] == (27.0, 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(logs.LogError):
        logs.bench_inputs()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(logs.LogError):
        logs.bench_inputs()
