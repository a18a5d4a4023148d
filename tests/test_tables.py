# =============================================================================
# test_tables.py           Datasheet tables from a small sign-off run
# =============================================================================
import json
import os
import shutil
from pathlib import Path

import pytest

from conserv import tables

CASE = Path(__file__).parent / "cases" / "tables"
STAMP = 1798113600  # 2026-12-24 12:00 UTC


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    for name in ("conserv", "gct_core", "ota_buf"):
        os.utime(root / "run" / name / "report.json", (STAMP, STAMP))
    return root


def run(root):
    return tables.main(["--root", str(root), "--build", "run"])


def readme_rows(root):
    rows = {}
    for line in (root / "README.md").read_text().splitlines():
        if line.startswith("| "):
            rows.setdefault(line.split(" | ")[0].strip("| "), line)
    return rows


def table_row(root, parameter):
    return [cell.strip() for cell in readme_rows(root)[parameter].strip("|").split("|")]


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------
def test_values_limits_and_date(project):
    assert run(project) == 0
    assert table_row(project, "Midband gain") == [
        "Midband gain", "1 kHz, 1 mV peak input", "39 to 41 dB", "40.00 dB", "38.70 dB", "40.20 dB",
        "39.60 dB", "40.10 dB", "extracted gct_core", "unmet"]
    assert table_row(project, "Trim code picked")[3:8] == ["13", "21", "5", "4", "25"]
    text = (project / "README.md").read_text()
    assert text.startswith("# CONSERV\n\nBefore.\n\n<!-- results: begin -->")
    assert text.endswith("<!-- results: end -->\n\nAfter.\n")
    assert "old table" not in text
    assert "`python3 -m conserv.tables`" in text and "on 2026-12-24" in text
    sheet = (project / "doc" / "characteristics.rst").read_text()
    assert "2026-12-24" in sheet and "python3 -m conserv.tables" in sheet
    assert "     - 38.70 dB" in sheet


def test_temperatures_in_rising_order(project):
    assert run(project) == 0
    assert table_row(project, "vcm level")[3:8] == [
        "1.002 / 0.999 / 0.996 V", "1.016 / 1.012 / 1.009 V", "0.991 / 0.988 / 0.986 V", "not run", "not run"]


def test_netlist_follows_the_drawn_cell(project):
    assert run(project) == 0
    assert table_row(project, "Midband gain")[8] == "extracted gct_core"
    assert table_row(project, "Trim code picked")[8] == "extracted gct_core"
    assert table_row(project, "vcm level")[8] == "schematic"
    assert table_row(project, "Model corner against transistors")[8] == "model"


def test_columns_follow_the_configured_corners(project):
    assert run(project) == 0
    header = next(line for line in (project / "README.md").read_text().splitlines() if line.startswith("| row"))
    assert header == "| row | conditions | limit | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh | netlist | status |"
    sheet = (project / "doc" / "characteristics.rst").read_text()
    assert "     - ss_cold_rlow\n     - ff_hot_rhigh\n     - Netlist" in sheet


def test_every_drawn_block_and_their_total_area(project):
    assert run(project) == 0
    assert table_row(project, "ota_buf area")[3] == "10409 um2"
    assert table_row(project, "gct_core area")[3] == "13892 um2"
    assert table_row(project, "Output buffer offset, sigma")[3] == "0.9 mV"
    assert table_row(project, "Output buffer offset, sigma")[8] == "extracted ota_buf"
    text = (project / "README.md").read_text()
    assert "`signoff run signoff/ota_buf.toml` on 2026-12-24 (SIGNOFF PASS)" in text
    assert "take 24301 um2 in all" in text


def test_drawn_block_without_area_leaves_the_total_unknown(project):
    path = project / "run" / "ota_buf" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["ota_buf.area_um2"]
    path.write_text(json.dumps(report))
    os.utime(path, (STAMP, STAMP))
    assert run(project) == 0
    assert table_row(project, "ota_buf area")[3] == "not run"
    assert table_row(project, "ota_buf area")[9] == "unmet"
    assert "total area is not known" in (project / "README.md").read_text()


# -----------------------------------------------------------------------------
# Seeds in both orders
# -----------------------------------------------------------------------------
def test_seed_range_in_both_orders(project):
    assert run(project) == 0
    first = table_row(project, "Output offset")
    values = project / "run" / "conserv" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    swapped = [line.replace("sample 1", "sample 9") for line in lines]
    values.write_text("\n".join(swapped) + "\n")
    assert run(project) == 0
    second = table_row(project, "Output offset")
    assert first[3:8] == second[3:8] == ["-18.8 to 8.6 mV", "-17.8 to 9.5 mV", "-3.0 to -3.0 mV", "", ""]
    assert first[1] == "untrimmed, 2 mismatch seeds"


# -----------------------------------------------------------------------------
# Rows not met or not run
# -----------------------------------------------------------------------------
def test_pending_model_row_is_unmet_and_not_run(project):
    assert run(project) == 0
    row = table_row(project, "Model corner against transistors")
    assert row[3] == "not run" and row[9] == "unmet"
    assert table_row(project, "Dynamic range (stretch)")[9] == "stretch, unmet"
    model = readme_rows(project)["High-pass corner, code 16"]
    assert model == "| High-pass corner, code 16 | not run | not run |"


def test_model_figures_when_the_model_ran(project):
    folder = project / "run" / "conserv" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("fc_hz = 10.41\nfc_transistor_hz = 10.96\nfc_error_pct = -5.02\n")
    assert run(project) == 0
    assert readme_rows(project)["High-pass corner, code 16"] == "| High-pass corner, code 16 | 10.41 Hz | 10.96 Hz |"
    text = (project / "README.md").read_text()
    assert "| Corner error, model against transistors | -5.02 % |  |" in text
    assert "| Midband gain | not run | not run |" in text


@pytest.mark.parametrize("verdict, status", [("met", "stretch, met"), ("missed", "stretch, unmet")])
def test_stretch_row_follows_the_run_note(project, verdict, status):
    path = project / "run" / "conserv" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"].setdefault("notes", []).append(
        f"stretch row dynamic_range, {verdict} on the schematic: 44.1 dB (at least 45) at tt")
    path.write_text(json.dumps(report))
    os.utime(path, (STAMP, STAMP))
    values = project / "run" / "conserv" / "spec" / "values.csv"
    values.write_text(values.read_text() + "dynamic_range,tt,44.1,dB,schematic\n")
    assert run(project) == 0
    assert table_row(project, "Dynamic range (stretch)")[9] == status


def test_figure_row_read_from_the_log(project):
    assert run(project) == 0
    assert table_row(project, "Wake-up after power-up")[3:8] == ["3.26 s", "", "", "", ""]


def test_figure_row_keeps_every_value_in_order(project):
    folder = project / "run" / "conserv" / "spec" / "startup" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vcm_settle_us = 6.46e+01\niref_ua = 1.05\nvcm_settle_us = 8.15e+01\n")
    assert run(project) == 0
    assert table_row(project, "vcm start-up")[3:8] == ["", "64.6 / 81.5 us", "", "", ""]
    assert table_row(project, "Supply detector trip")[3] == "not run"


def test_figure_row_read_from_a_measure_with_its_position(project):
    folder = project / "run" / "conserv" / "spec" / "psrr" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("out_vdd_peak_db     =  -3.190000e+01 at=  5.011872e+03\n"
                                    "out_vdd_2k_db       =  -3.310000e+01\n")
    assert run(project) == 0
    assert table_row(project, "out/vdd, highest")[4] == "-31.90 dB"


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
def test_missing_report_fails(project):
    (project / "run" / "conserv" / "report.json").unlink()
    before = (project / "README.md").read_text()
    assert run(project) == 1
    assert (project / "README.md").read_text() == before
    assert not (project / "doc" / "characteristics.rst").exists()


def test_missing_drawn_block_report_fails(project):
    (project / "run" / "ota_buf" / "report.json").unlink()
    assert run(project) == 1


def test_garbled_report_fails(project):
    path = project / "run" / "gct_core" / "report.json"
    path.write_text(path.read_text()[:120])
    assert run(project) == 1


def test_report_without_spec_check_fails(project):
    path = project / "run" / "conserv" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    assert run(project) == 1


def test_garbled_values_fail(project):
    path = project / "run" / "conserv" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("40.0013", "40.00x3"))
    assert run(project) == 1


def test_passed_row_without_values_fails(project):
    path = project / "run" / "conserv" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("offset")))
    assert run(project) == 1


def test_value_at_an_unknown_corner_fails(project):
    path = project / "run" / "conserv" / "spec" / "values.csv"
    path.write_text(path.read_text() + "gain_1k,nokit_hot,40.1,dB,schematic\n")
    assert run(project) == 1


def test_configuration_without_corners_fails(project):
    path = project / "signoff" / "conserv.limits.toml"
    text = path.read_text()
    path.write_text(text[text.index("[[spec]]"):])
    assert run(project) == 1


def test_readme_without_markers_fails(project):
    (project / "README.md").write_text("# CONSERV\n")
    assert run(project) == 1
