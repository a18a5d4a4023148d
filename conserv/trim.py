# =============================================================================
# trim.py                  Servo trim code search at 27 C
# =============================================================================
"""Pick the trim code that brings the high-pass corner to 10 Hz.

The corner of a first-order high-pass follows from the midband gain and the
gain at one low frequency, fc = f sqrt((Hmid / H(f))^2 - 1); a second, lower
frequency confirms the first-order shape. Both lie near or below the corner,
where the servo's slight peaking above the corner hardly moves the reading.
The corner is proportional to the servo current factor 0.6 + 0.8 code / 31,
so one measurement at the start code predicts the code, and that code and
its neighbours are simulated to pick the closest.
"""

import argparse
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

from conserv import logs

# -----------------------------------------------------------------------------
# Targets and limits
# -----------------------------------------------------------------------------
CODES = range(32)
START_CODE = 16
TARGET_HZ = 10.0
CORNER_TOLERANCE = 0.20
GAIN_DB = 40.0
GAIN_TOLERANCE_DB = 2.0
OFFSET_LIMIT_V = 0.050
TRIM_TEMP = 27.0

MIDBAND_HZ = 200.0    # below the input pole and the band limit, which take 0.3 to 0.8 dB at 1 kHz
LOW_HZ = 10.0
SHAPE_HZ = 5.0
SHAPE_TOLERANCE = 0.15
FIGURES = ("vos_mv", "hmid", "h10", "h5")
DONE_MARK = "trim_done"

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_ac.sp"


class TrimError(Exception):
    """The response cannot be trimmed, or a simulation gave no usable result."""


@dataclasses.dataclass(frozen=True)
class Response:
    """One simulated operating point and .ac response of the channel."""

    vos_mv: float
    hmid: float
    h10: float
    h5: float


def factor(code):
    """Servo current factor of a trim code."""
    if code not in CODES:
        raise TrimError(f"trim code {code} is not a 5-bit code")
    return 0.6 + 0.8 * code / 31


def corner_hz(frequency, gain, midband):
    """Corner of a first-order high-pass from its gain at one low frequency and at MIDBAND_HZ.

    With H(f) = G f / sqrt(f^2 + fc^2) at both frequencies, fc^2 follows exactly, so the midband
    point needs no correction for the corner's own roll-off.
    """
    if not all(map(math.isfinite, (midband, gain))) or gain <= 0:
        raise TrimError(f"gain at {frequency:g} Hz is {gain!r}, midband {midband!r}: not a finite positive response")
    if gain >= midband:
        raise TrimError(f"gain at {frequency:g} Hz ({gain:.5g}) is not below the midband gain ({midband:.5g})")
    ratio = (midband * frequency / (gain * MIDBAND_HZ)) ** 2
    if ratio >= 1:
        raise TrimError(f"gain rises faster than the frequency between {frequency:g} and {MIDBAND_HZ:g} Hz")
    return math.sqrt((frequency ** 2 - ratio * MIDBAND_HZ ** 2) / (ratio - 1))


def check(response):
    """The corner of a response, after checking that it is a settled first-order high-pass."""
    values = dataclasses.astuple(response)
    if not all(map(math.isfinite, values)):
        raise TrimError(f"the response holds a value that is not finite: {response}")
    if abs(response.vos_mv) > OFFSET_LIMIT_V * 1e3:
        raise TrimError(f"out sits {response.vos_mv:.1f} mV from vcm, so the servo is not in its linear range")
    gain_db = 20 * math.log10(response.hmid) if response.hmid > 0 else -math.inf
    if abs(gain_db - GAIN_DB) > GAIN_TOLERANCE_DB:
        raise TrimError(f"midband gain is {gain_db:.2f} dB, not {GAIN_DB:g} dB within {GAIN_TOLERANCE_DB:g} dB")
    low = corner_hz(LOW_HZ, response.h10, response.hmid)
    shape = corner_hz(SHAPE_HZ, response.h5, response.hmid)
    if abs(low - shape) > SHAPE_TOLERANCE * max(low, shape):
        raise TrimError(f"the corner reads {low:.3g} Hz at {LOW_HZ:g} Hz and {shape:.3g} Hz at {SHAPE_HZ:g} Hz, "
                        "so the response is not a first-order high-pass")
    return low


def predicted_code(code, fc):
    """The code whose factor brings a corner fc measured at code to the target, clamped to 0..31."""
    wanted = factor(code) * TARGET_HZ / fc
    return min(max(round((wanted - 0.6) * 31 / 0.8), CODES[0]), CODES[-1])


def closest(candidates):
    """The (code, fc) pair nearest the target; a tie goes to the lower code, whatever the order given."""
    if not candidates:
        raise TrimError("no candidate code was simulated")
    return min(candidates, key=lambda pair: (abs(pair[1] - TARGET_HZ), pair[0]))


def search(measure, start=START_CODE):
    """Run the trim procedure on measure(code) -> Response. Returns (code, fc, {code: fc})."""
    found = {start: check(measure(start))}
    guess = predicted_code(start, found[start])
    for code in (guess - 1, guess, guess + 1):
        if code in CODES and code not in found:
            found[code] = check(measure(code))
    code, fc = closest([(code, fc) for code, fc in found.items() if abs(code - guess) <= 1])
    if abs(fc - TARGET_HZ) > CORNER_TOLERANCE * TARGET_HZ:
        raise TrimError(f"the best code {code} gives {fc:.3g} Hz, outside {TARGET_HZ:g} Hz within {CORNER_TOLERANCE:.0%}")
    return code, fc, found


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
def read_log(text):
    """The figures of one trim run. A missing, repeated or garbled figure or a missing end mark fails."""
    try:
        return Response(**logs.figures(text, FIGURES, DONE_MARK))
    except logs.LogError as error:
        raise TrimError(str(error)) from None


def with_temperature(header, temp):
    """The model header with its temperature set."""
    try:
        return logs.with_temperature(header, temp)
    except logs.LogError as error:
        raise TrimError(str(error)) from None


def simulator(header, netlist, folder):
    """measure(code, temp) running one ngspice .ac deck a call in folder."""
    body = DECK.read_text()
    includes = logs.channel_includes(netlist)

    def measure(code, temp=TRIM_TEMP):
        name = f"trim_code{code}_t{temp:g}"
        deck = folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{with_temperature(header, temp)}{includes}.param code={code}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=1800)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if done.returncode:
            raise TrimError(f"ngspice exited with {done.returncode} on {deck}")
        return read_log(log)

    return measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bench", action="store_true", help="trim at 27 C, then print fc at $SIGNOFF_TEMP")
    parser.add_argument("--codes", type=int, nargs="*", help="print fc at these codes instead of trimming")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, temp, _ = logs.bench_inputs()
    except logs.LogError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    measure = simulator(header, netlist, folder)
    try:
        if args.codes:
            for code in args.codes:
                print(f"fc_code{code}_hz = {check(measure(code, temp)):.6g}")
            return 0
        code, fc, found = search(measure)
        for tried, value in sorted(found.items()):
            print(f"fc_27c_code{tried}_hz = {value:.6g}")
        final = fc if temp == TRIM_TEMP else check(measure(code, temp))
        print(f"code = {code}")
        print(f"fc_hz = {final:.6g}")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
