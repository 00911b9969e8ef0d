import os
import re
import sys
from pathlib import Path

CELL = "licq_comparator"
SOURCES = ("out", "dec", "fin_p", "fin_n")  # the rail-to-rail side and the last differential stage
INPUTS = ("cmpp", "cmpn")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    """The netlist is missing or cannot be read."""


def spice_number(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise NetlistError(f"not a value: {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(path, cell=CELL):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    body = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    if body is None:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def capacitances(lines):
    """{frozenset of two nets: farads} summed over the capacitors between them."""
    totals = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without a value: {line[:60]!r}")
        value = spice_number(words[3].split("=")[-1])
        nets = frozenset(words[1:3])
        totals[nets] = totals.get(nets, 0.0) + value
    return totals


def coupling(path):
    """Capacitance in fF from each source net onto each comparator input."""
    totals = capacitances(subcircuit(path))
    return {(source, target): totals.get(frozenset((source, target)), 0.0) * 1e15 for source in SOURCES for target in INPUTS}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise NetlistError("no netlist named and SIGNOFF_NETLIST is not set")
        figures = coupling(path)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for (source, target), value in figures.items():
        print(f"coupling_{source}_{target}_ff = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
