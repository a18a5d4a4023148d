# =============================================================================
# test_benches.py          Bench netlists that must match the macro
# =============================================================================
from pathlib import Path

ROOT = Path(__file__).parent.parent
PROBES = {"load": "amp", "atten": "att", "buf": "out"}


def elements(lines):
    """Element lines as (name, nodes and values) with vss written as 0."""
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.+":
            continue
        found[words[0].lower()] = tuple("0" if word == "vss" else word for word in words[1:])
    return found


def macro():
    lines = (ROOT / "circuits" / "conserv.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt conserv "))
    stop = next(index for index, line in enumerate(lines) if line.startswith(".ends conserv"))
    return elements(lines[start + 1:stop])


def loops_channel():
    lines = (ROOT / "benches" / "loops.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("* The channel"))
    stop = next(index for index, line in enumerate(lines) if line.startswith("* Probes"))
    return elements(lines[start + 1:stop])


def test_loops_bench_copies_the_macro():
    copy = {name: tuple(PROBES.get(word, word) for word in words) for name, words in loops_channel().items()}
    assert macro(), "no element read from the conserv subcircuit"
    assert copy == macro()


def test_loops_bench_opens_only_the_three_loops():
    copy, original = loops_channel(), macro()
    assert {name for name in copy if copy[name] != original.get(name)} == {"xgm1", "xgm4", "xbuf"}
