# =============================================================================
# fingers.py               Magic's extraction with its transistor fingers folded
# =============================================================================
"""One instance for each set of parallel transistor fingers of an extraction.

Magic's netlist of a drawn block holds every finger as its own transistor and
every dummy as a transistor with all four terminals on one rail. The kit's
transistors carry their model cards inside the subcircuit, so ngspice builds
them once for each instance: a channel with every block extracted holds about
750 of them and a shock run of five channels took 3.5 GB.

Fingers in parallel (one model, gate, body, width and length, the same two
nets at drain and source in either order) become one instance with m = k. The
kit scales its mismatch by 1/sqrt(w l mult), so the folded instance also gets
mult = k and keeps the spread of k independent fingers. The diffusion areas
are summed at each net and shared evenly. The kit's BSIM4 cards (permod = 1)
take the gate edge w off each instance's perimeter, and no less than zero, so
the perimeters beyond the gate edge are summed and shared, each instance's
perimeter being w more: the junctions keep the sidewall that Magic's fingers
give. A transistor with all four terminals on one net conducts
nothing and is left out. Every other line (wiring capacitors, resistors, MIM
capacitors) is copied as it stands.

    python3 -m conserv.fingers build/extracted/ota_gm0.spice build/folded/ota_gm0.spice
"""

import argparse
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class FingersError(Exception):
    """The netlist cannot be read or folded."""


def logical_lines(text):
    """Lines of a SPICE file with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingersError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(text, where):
    found = NUMBER.fullmatch(text)
    if not found:
        raise FingersError(f"{where}: '{text}' is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def transistor(line):
    """(name, [d, g, s, b], model, {key: value}) of an X line of a kit transistor, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not TRANSISTOR.fullmatch(words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise FingersError(f"{words[0]}: cannot read '{word}'")
        values[key.lower()] = number(value, words[0])
    for key in ("w", "l"):
        if key not in values:
            raise FingersError(f"{words[0]} has no {key}")
    return words[0], words[1:5], words[5], values


def perimeter(beyond, count, width):
    """Perimeter of each of count instances whose parts beyond the gate edge add up to beyond."""
    return width + beyond / count if beyond > 0 else 0.0


def fold(text):
    """The netlist with parallel fingers folded and all-shorted dummies left out; (text, before, after)."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingersError("the netlist holds no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise FingersError("the netlist holds no .ends")
    groups, order, out, before = {}, [], [], 0
    for line in lines:
        found = transistor(line)
        if found is None:
            if line[:1] in "Xx" and TRANSISTOR.search(line):
                raise FingersError(f"cannot read the transistor line '{line}'")
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, body), model, values = found
        if drain == gate == source == body:
            continue
        sizes = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS + MULTIPLIERS))
        key = (model, gate, body, frozenset((drain, source)), sizes)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model, "sizes": sizes,
                           "count": 0, "at_drain": [0.0, 0.0], "at_source": [0.0, 0.0], "gate": gate, "body": body}
            order.append(key)
            out.append(key)
        group = groups[key]
        copies = values.get("m", 1.0)
        if copies != int(copies) or copies < 1:
            raise FingersError(f"{name} has m = {copies:g}")
        group["count"] += int(copies)
        # Areas and perimeters follow the net, whichever way round the finger lies.
        # The perimeters are kept as the part beyond the gate edge (BSIM4's
        # permod = 1 takes w off each instance's perimeter, and no less than 0).
        near, far = ("at_drain", "at_source") if drain == group["drain"] else ("at_source", "at_drain")
        group[near][0] += values.get("ad", 0.0) * copies
        group[near][1] += max(values.get("pd", 0.0) - values["w"], 0.0) * copies
        group[far][0] += values.get("as", 0.0) * copies
        group[far][1] += max(values.get("ps", 0.0) - values["w"], 0.0) * copies
    text_lines = []
    for item in out:
        if isinstance(item, str):
            text_lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["body"], group["model"]]
        words += [f"{key}={value:.6g}" for key, value in group["sizes"]]
        width = dict(group["sizes"])["w"]
        words += [f"ad={group['at_drain'][0] / count:.6g}", f"pd={perimeter(group['at_drain'][1], count, width):.6g}",
                  f"as={group['at_source'][0] / count:.6g}", f"ps={perimeter(group['at_source'][1], count, width):.6g}"]
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        text_lines.append(" ".join(words))
    return "\n".join(text_lines) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="Magic's extraction, as signoff extract writes it")
    parser.add_argument("target", type=Path, help="the folded netlist")
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        folded, before, after = fold(text)
    except (OSError, FingersError) as error:
        print(f"fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    name = args.source.stem
    head = (f"* {name}: generated by conserv/fingers.py from {args.source.name}, Magic's extraction;\n"
            f"* {before} transistors there, {after} here (parallel fingers folded, all-shorted dummies left out)\n")
    body = "\n".join(line for line in folded.splitlines() if not re.match(rf"\*\s*{re.escape(name)}, extracted by", line))
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(head + body + "\n")
    print(f"{args.target}: {before} transistors folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
