# =============================================================================
# test_plots.py            Typical curves from small runs
# =============================================================================
import shutil
from pathlib import Path

from conserv import plots

CASE = Path(__file__).parent / "cases" / "tables"


def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    (root / "doc").mkdir()
    return root


def step_run(root, data):
    folder = root / "runs" / "step" / "spec" / "step" / "tt"
    folder.mkdir(parents=True)
    (root / "runs" / "step.cmd").write_text("signoff sim signoff/conserv.toml step --corner tt\n")
    (folder / "step.dat").write_text(data)
    (folder / "post.log").write_text("settle_ms = 31.3\nundershoot_pct = 1.1\n")


def test_step_plot_is_written(tmp_path):
    root = project(tmp_path)
    step_run(root, " time v(out)\n 0 1.0\n 0.01 1.0\n 0.0101 1.2\n 0.05 1.01\n 0.16 1.0\n")
    assert plots.main(["--root", str(root), "--runs", "runs", "--out", "doc", "servo_step"]) == 0
    assert (root / "doc" / "servo_step.png").stat().st_size > 1000


def test_missing_run_fails(tmp_path):
    root = project(tmp_path)
    assert plots.main(["--root", str(root), "--runs", "runs", "--out", "doc", "servo_step"]) == 1
    assert not (root / "doc" / "servo_step.png").exists()


def test_garbled_data_fails(tmp_path):
    root = project(tmp_path)
    step_run(root, " time v(out)\n 0 1.0\n 0.01\n")
    assert plots.main(["--root", str(root), "--runs", "runs", "--out", "doc", "servo_step"]) == 1


def test_unknown_plot_fails(tmp_path):
    root = project(tmp_path)
    assert plots.main(["--root", str(root), "--runs", "runs", "--out", "doc", "bode"]) == 1


def shock_run(root, data, figures="high_ms = 38.2\nlow_ms = 861.0\n"):
    folder = root / "runs" / "shock_plot" / "spec" / "shock_plot" / "tt"
    folder.mkdir(parents=True)
    (root / "runs" / "shock_plot.cmd").write_text("signoff sim signoff/conserv.toml shock_plot --corner tt\n")
    (folder / "shock_plot.dat").write_text(data)
    (folder / "run.log").write_text(figures)


SHOCK = (" time high_away v(ovl_high) low_away v(ovl_low) v(vdd)\n"
         " 0 0 0 0 0 1.8\n 0.0101 0.8 1.8 0.8 1.8 1.8\n 0.05 0.01 0 0.6 0 1.8\n 1.0 0 0 0.01 0 1.8\n")


def test_shock_plot_is_written(tmp_path):
    root = project(tmp_path)
    shock_run(root, SHOCK)
    assert plots.main(["--root", str(root), "--runs", "runs", "--out", "doc", "shock"]) == 0
    assert (root / "doc" / "shock.png").stat().st_size > 1000


def test_shock_plot_without_a_figure_fails(tmp_path):
    root = project(tmp_path)
    shock_run(root, SHOCK, figures="high_ms = 38.2\n")
    assert plots.main(["--root", str(root), "--runs", "runs", "--out", "doc", "shock"]) == 1
    assert not (root / "doc" / "shock.png").exists()
