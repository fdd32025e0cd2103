#!/usr/bin/env python3
"""Prints the extracted capacitance from every bottom plate of sar_cdac to top and x.

Run `signoff extract signoff/sar_cdac.toml sar_cdac` first. A plate's stray beyond its own units
is its difference from its units' share of the sub-array's capacitance to its own node, plus all
of its capacitance to the other node.
"""

import collections
import re
import sys

PLATES = {
    "top": {"bm4": 16, "bm3": 8, "bm2": 4, "bm1": 2, "bm0": 1, "be": 1},
    "x": {"bl4": 16, "bl3": 8, "bl2": 4, "bl1": 2, "bl0": 1},
}
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def femtofarads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    value, suffix = match.groups()
    return float(value) * SCALE[suffix] if suffix else float(value) * 1e15


def couplings(path):
    caps = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0][0] in "Cc":
                if len(fields) < 4:
                    raise ValueError(f"short capacitor line: {line.strip()}")
                caps[frozenset(fields[1:3])] += femtofarads(fields[3])
    if not caps:
        raise ValueError(f"no capacitors in {path}")
    return caps


def main(path):
    caps = couplings(path)
    print(f"{'plate':6} {'units':>5} {'to top fF':>10} {'to x fF':>9} {'per unit fF':>12} {'beyond own units fF':>20}")
    worst = 0.0
    for own, plates in PLATES.items():
        other = "x" if own == "top" else "top"
        share = sum(caps[frozenset((plate, own))] for plate in plates) / sum(plates.values())
        for plate, units in plates.items():
            to_own = caps[frozenset((plate, own))]
            to_other = caps[frozenset((plate, other))]
            if to_own == 0.0:
                raise ValueError(f"no capacitance from {plate} to {own}")
            beyond = abs(to_own - units * share) + to_other
            worst = max(worst, beyond)
            to_top, to_x = (to_own, to_other) if own == "top" else (to_other, to_own)
            print(f"{plate:6} {units:5d} {to_top:10.3f} {to_x:9.3f} {to_own / units:12.4f} {beyond:20.3f}")
    for pair in (("top", "x"), ("top", "VSS"), ("x", "VSS")):
        print(f"{pair[0]} to {pair[1]}: {caps[frozenset(pair)]:.3f} fF")
    print(f"worst stray beyond own units: {worst:.3f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/sar_cdac.spice")
