import re
import sys
from collections import Counter

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def net_capacitance(text):
    """Total wiring capacitance of every net of an extracted subcircuit, in F.

    A capacitor between two nets counts fully to each. Every line must be a comment, a device
    or the subcircuit's own statement, and the subcircuit must be complete.
    """
    totals = Counter()
    opened = closed = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and not opened:
            opened = True
        elif head == ".ends" and opened and not closed:
            closed = True
        elif head[0] in "xmr" and opened and not closed:
            continue
        elif head[0] == "c" and opened and not closed:
            if len(words) < 4:
                raise ValueError(f"line {number}: capacitor without two nets and a value")
            capacitance = value(words[3])
            totals[words[1]] += capacitance
            totals[words[2]] += capacitance
        else:
            raise ValueError(f"line {number}: not read: {line.strip()}")
    if not (opened and closed):
        raise ValueError("no complete subcircuit")
    if not totals:
        raise ValueError("no capacitor")
    return totals


def difference(totals, first, second):
    """Absolute difference of two nets' totals; a net with no capacitor is an error."""
    for net in (first, second):
        if net not in totals:
            raise KeyError(f"no capacitance on {net}")
    return abs(totals[first] - totals[second])


if __name__ == "__main__":
    with open(sys.argv[1]) as netlist:
        found = net_capacitance(netlist.read())
    for net in sys.argv[2:]:
        print(f"{net} = {found[net] * 1e15:.3f} fF")
