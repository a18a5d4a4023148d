# =============================================================================
# logs.py                  Command bench inputs and ngspice logs
# =============================================================================
import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "integrator.sp", ROOT / "circuits" / "conserv.sp", ROOT / "benches" / "fixture.sp"]

FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no convergence"
                      r"|no such (vector|plot)|is not available")


class LogError(Exception):
    """The log reports a failure, or does not hold each figure once as a finite number."""


def figures(text, names, done=None):
    """{name: value} of the figures printed as 'name = value', each exactly once, after the mark done if given."""
    if failure := FAILURES.search(text):
        raise LogError(f"ngspice reported '{failure[0].strip()}'")
    wanted = tuple(names) + ((done,) if done else ())
    values = {}
    for name, word in re.findall(rf"(?m)^\s*({'|'.join(map(re.escape, wanted))})\s*=\s*(\S+)\s*$", text):
        if name in values:
            raise LogError(f"{name} is printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise LogError(f"{name} = {word} is not a number") from None
        if not math.isfinite(values[name]):
            raise LogError(f"{name} = {word} is not finite")
    if done and done not in values:
        raise LogError("the log ends before the run finished")
    if missing := [name for name in names if name not in values]:
        raise LogError(f"the log has no {', '.join(missing)}")
    return {name: values[name] for name in names}


def with_temperature(header, temp):
    """The model header with its one .temp line set to temp."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
    if count != 1:
        raise LogError("the model header has no single .temp line")
    return text


def bench_inputs():
    """(header text, netlist path, run folder, temperature, supply) of a command bench under signoff."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, OSError, ValueError) as error:
        raise LogError(f"needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD "
                       f"({error})") from None


def channel_includes(netlist):
    """.include lines of signoff's cells and of the parents and fixture that the channel benches add."""
    return f'.include "{netlist}"\n' + "".join(f'.include "{path}"\n' for path in PARENTS)
