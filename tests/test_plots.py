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
