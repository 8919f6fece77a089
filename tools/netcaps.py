"""Wiring capacitance of an extracted netlist, summed by net pair.

python tools/netcaps.py build/extracted/gs_ota.spice --pair outp outn --to vctl vdd vss
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from restable import table  # noqa: E402

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumakg])?f?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    number, prefix = match.groups()
    return float(number) * SCALE.get((prefix or "").lower(), 1.0)


def lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def couplings(text):
    """Capacitance in farads between each pair of nets, keyed by a sorted tuple; a net's own
    capacitors to itself are dropped."""
    pairs = defaultdict(float)
    count = 0
    for line in lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"short capacitor line: {line}")
        first, second = fields[1], fields[2]
        farads = value(fields[3])
        count += 1
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads
    if not count:
        raise NetlistError("no capacitors in the netlist")
    return dict(pairs)


def nets(pairs):
    return {net for pair in pairs for net in pair}


def total(pairs, net):
    return sum(farads for pair, farads in pairs.items() if net in pair)


def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def rows(pairs, differential, others):
    """A row for each net of each differential pair: its total and its coupling to each of
    the other nets, in fF."""
    known = nets(pairs)
    missing = [net for net in [*sum(map(list, differential), []), *others] if net not in known]
    if missing:
        raise NetlistError("no capacitor touches " + ", ".join(missing))
    result = []
    for pair in differential:
        for net in pair:
            result.append([net, total(pairs, net) * 1e15, *(between(pairs, net, other) * 1e15 for other in others)])
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("P", "N"))
    parser.add_argument("--to", nargs="+", required=True, metavar="NET")
    arguments = parser.parse_args()

    pairs = couplings(arguments.netlist.read_text())
    header = ["Net", "Total (fF)", *arguments.to]
    body = [[row[0], *(f"{figure:.2f}" for figure in row[1:])] for row in rows(pairs, arguments.pair, arguments.to)]
    print("\n".join(table(header, body)))


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"netcaps: {error}")
