# =============================================================================
# plots.py                 Typical curves of the datasheet
# =============================================================================
import argparse
import datetime
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from conserv import tables  # noqa: E402
from conserv.measure import MeasureError, read_wrdata, vector  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100


class PlotError(Exception):
    """A run cannot give its plot."""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
class Run:
    """One `signoff sim` run of a bench under the plots folder."""

    def __init__(self, runs, name, bench, netlists):
        self.folder = Path(runs) / name / "spec" / bench
        command = Path(runs) / f"{name}.cmd"
        if not self.folder.is_dir() or not command.is_file():
            raise PlotError(f"no run {name} in {runs}; run `make plots`")
        self.command = command.read_text().strip()
        self.netlist = netlists.get(bench, "schematic")

    def corners(self):
        found = sorted(path.name for path in self.folder.iterdir() if path.is_dir())
        if not found:
            raise PlotError(f"{self.folder} holds no corner")
        return found

    def data(self, corner, file):
        path = self.folder / corner / file
        try:
            return read_wrdata(path), path
        except MeasureError as error:
            raise PlotError(str(error)) from None

    def figure(self, corner, name):
        """A figure that the bench printed as name = value at one corner."""
        for log in ("post.log", "run.log", "command.log"):
            path = self.folder / corner / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = tables.FIGURE_LINE.match(line)
                    if match and match.group(1) == name:
                        return float(match.group(2))
        raise PlotError(f"the run in {self.folder / corner} printed no {name}")

    def caption(self, axes, path):
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        text = f"{self.command}\n{stamp:%Y-%m-%d}, {self.netlist}"
        axes.figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", va="bottom")


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.22)
    axes.grid(True, which="both", color="0.88", linewidth=0.6)
    return figure, axes


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------
def gain(run):
    figure, axes = new_axes()
    corners = sorted(run.corners(), key=lambda name: float(re.search(r"code_([\d.]+)", name).group(1)))
    for corner in corners:
        data, path = run.data(corner, "bode.dat")
        code = int(float(re.search(r"code_([\d.]+)", corner).group(1)))
        fc = run.figure(corner, "fc_hz")
        axes.semilogx(vector(data, "frequency"), vector(data, "gain"), label=f"code {code}, fc {fc:.2f} Hz")
    axes.axhspan(39, 41, color="tab:green", alpha=0.12, label="gain limit, 39 to 41 dB")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="Gain against frequency, tt", ylim=(0, 45))
    axes.legend(fontsize=8, loc="lower right")
    run.caption(axes, path)
    return figure


def noise(run):
    figure, axes = new_axes()
    data, path = run.data("tt", "noise_density.dat")
    total = run.figure("tt", "vin_uvrms")
    axes.loglog(vector(data, "frequency"), vector(data, "vin_nv") * 1e-3, label="input-referred, 1 nF sensor")
    axes.axvspan(10, 1000, color="tab:green", alpha=0.12, label=f"10 Hz to 1 kHz, {total:.1f} uVrms")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set(xlabel="frequency (Hz)", ylabel="noise density (uV/rtHz)", title="Input noise density, tt, code 16")
    axes.legend(fontsize=8)
    run.caption(axes, path)
    return figure


def step(run):
    figure, axes = new_axes()
    data, path = run.data("tt", "step.dat")
    time, out = vector(data, "time"), vector(data, "v(out)")
    settle = run.figure("tt", "settle_ms")
    axes.plot(time * 1e3, out * 1e3, linewidth=1)
    axes.axvline(10, color="0.5", linestyle=":", label="2 mV input step")
    axes.axvline(10 + settle, color="tab:red", linestyle="--", label=f"within 10% after {settle:.1f} ms")
    axes.set(xlabel="time (ms)", ylabel="out (mV)", title="Servo response to a 2 mV input step, tt, code 16")
    axes.legend(fontsize=8)
    run.caption(axes, path)
    return figure


def powerup(run):
    figure, axes = new_axes()
    data, path = run.data("tt", "powerup.dat")
    time, out = vector(data, "time"), vector(data, "v(out)")
    wake = run.figure("tt", "wake_s")
    axes.plot(time, out, linewidth=0.8)
    axes.axvline(wake, color="tab:red", linestyle="--", label=f"within 50 mV of vcm from {wake:.2f} s")
    axes.set(xlabel="time (s)", ylabel="out (V)", title="Power-up from an uncharged sensor, tt, code 16")
    axes.legend(fontsize=8, loc="lower right")
    run.caption(axes, path)
    return figure


def trim(run):
    figure, axes = new_axes()
    path = None
    for corner in run.corners():
        log = run.folder / corner / "command.log"
        if not log.is_file():
            raise PlotError(f"no command.log in {run.folder / corner}")
        path = log
        points = sorted((int(match.group(1)), float(match.group(2))) for match in
                        re.finditer(r"^fc_27c_code(\d+)_hz\s*=\s*([-+0-9.eE]+)", log.read_text(), re.MULTILINE))
        if not points:
            raise PlotError(f"{log} holds no corner frequency")
        code = int(run.figure(corner, "code"))
        codes, fcs = zip(*points)
        line, = axes.plot(codes, fcs, "o-", label=f"{corner.split('_temp')[0]}: code {code}")
        axes.plot([code], [dict(points)[code]], "s", color=line.get_color(), markersize=10, fillstyle="none")
    axes.axhspan(8, 12, color="tab:green", alpha=0.12, label="corner limit, 8 to 12 Hz")
    axes.axhline(10, color="0.5", linestyle=":")
    axes.set(xlabel="trim code", ylabel="corner at 27 C (Hz)", xlim=(-0.5, 31.5),
             title="Codes tried by the trim procedure, picked code boxed")
    axes.legend(fontsize=8)
    run.caption(axes, path)
    return figure


def shock(run):
    figure, axes = new_axes()
    data, path = run.data("tt", "shock_plot.dat")
    since = (vector(data, "time") - 10.01e-3) * 1e3
    after = since > 0.01
    for mode, label in (("high", "fr high"), ("low", "fr low")):
        back = run.figure("tt", f"{mode}_ms")
        axes.semilogx(since[after], vector(data, f"{mode}_away")[after] * 1e3, linewidth=1,
                      label=f"{label}: within 30 mV of vcm from {back:.0f} ms")
    axes.axhspan(-30, 30, color="tab:green", alpha=0.12, label="30 mV of vcm")
    axes.set(xlabel="time after the step (ms)", ylabel="out - vcm (mV)",
             title="Recovery from a 50 mV step at the sensor, tt, code 16")
    axes.legend(fontsize=8, loc="lower left")
    run.caption(axes, path)
    return figure


# Output name: (run folder, bench, curve)
PLOTS = {
    "gain_codes":    ("bode",          "bode",          gain),
    "noise_density": ("noise_density", "noise_density", noise),
    "servo_step":    ("step",          "step",          step),
    "powerup":       ("powerup",       "powerup",       powerup),
    "trim_corners":  ("trim",          "trim",          trim),
    "shock":         ("shock_plot",    "shock_plot",    shock),
}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m conserv.plots", description="Typical curves of the datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--out", default="doc")
    parser.add_argument("names", nargs="*", default=list(PLOTS))
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    status = 0
    try:
        netlists = tables.netlists(root, tables.load_config(root, tables.CHANNEL))
    except tables.TableError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in arguments.names:
        if name not in PLOTS:
            print(f"plots: no plot {name}; the plots are {', '.join(PLOTS)}", file=sys.stderr)
            status = 1
            continue
        folder, bench, curve = PLOTS[name]
        try:
            figure = curve(Run(root / arguments.runs, folder, bench, netlists))
        except (PlotError, MeasureError, ValueError, AttributeError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        target = root / arguments.out / f"{name}.png"
        figure.savefig(target, dpi=DPI)
        plt.close(figure)
        print(f"{target}")
    return status


if __name__ == "__main__":
    sys.exit(main())
