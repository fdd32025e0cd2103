#!/usr/bin/env python3
"""Prints the extracted capacitance from every bottom plate of sar_cdac to top and x."""

import collections
import re
import sys

UNITS = {"bm4": 16, "bm3": 8, "bm2": 4, "bm1": 2, "bm0": 1, "be": 1,
         "bl4": 16, "bl3": 8, "bl2": 4, "bl1": 2, "bl0": 1}
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads(text):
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
            if fields and fields[0][0] in "Cc" and len(fields) >= 4:
                caps[frozenset(fields[1:3])] += farads(fields[3])
    return caps


def main(path, unit_ff):
    caps = couplings(path)
    print(f"{'plate':6} {'units':>5} {'to top fF':>10} {'to x fF':>9} {'own side per unit':>18} {'beyond own units fF':>20}")
    worst = 0.0
    for plate, units in UNITS.items():
        own, other = ("top", "x") if plate.startswith("bm") or plate == "be" else ("x", "top")
        to_own = caps[frozenset((plate, own))]
        to_other = caps[frozenset((plate, other))]
        beyond = max(to_own - units * unit_ff, 0.0) if unit_ff else 0.0
        beyond += to_other
        worst = max(worst, beyond)
        to_top, to_x = (to_own, to_other) if own == "top" else (to_other, to_own)
        print(f"{plate:6} {units:5d} {to_top:10.3f} {to_x:9.3f} {to_own / units:18.4f} {beyond:20.3f}")
    print(f"top to x: {caps[frozenset(('top', 'x'))]:.3f} fF")
    print(f"top to VSS: {caps[frozenset(('top', 'VSS'))]:.3f} fF, x to VSS: {caps[frozenset(('x', 'VSS'))]:.3f} fF")
    print(f"worst stray beyond own units: {worst:.3f} fF")


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/sar_cdac.spice"
    unit_ff = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
    main(path, unit_ff)
