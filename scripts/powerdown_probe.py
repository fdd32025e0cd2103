#!/usr/bin/env python3
"""Rerun a powerdown run deck of signoff with probes, outside the product.

Takes the run folder of one corner (run.sp and cells.spice, written by
`signoff sim ... powerdown`), writes an edited copy into another folder, runs
ngspice there and prints the supply current in the given windows.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

BLOCKS = ("xsample", "xdriver", "xpreamp", "xlatch", "xbias")
PREFIX = {"sar_adc": "v.xadc.", "sar_ctrl_logic": "v.xadc.xctrl."}
LATCH_NODES = ("xadc.xlatch.qi", "xadc.xlatch.qni", "xadc.comp")


class ProbeError(Exception):
    pass


def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def find_init(run_dir):
    for folder in [run_dir, *run_dir.parents]:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice"
    raise ProbeError(f"no spice/.spiceinit above {run_dir}")


def split_supplies(lines):
    """Give every kit cell and analog block its own 0 V source from VDD."""
    out, sources, current = [], [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        instance = words[0] if words else ""
        kit_cell = (current in PREFIX and instance.lower().startswith("x")
                    and words[-1].startswith("sky130_fd_sc_hd__") and " VDD VDD " in line)
        block = current == "sar_adc" and instance in BLOCKS
        if kit_cell or block:
            node = f"vp_{instance}"
            if kit_cell:
                line = line.replace(" VDD VDD ", f" {node} {node} ")
            else:
                line = " ".join(node if word == "VDD" else word for word in words)
            out += [line, f"vs_{instance} VDD {node} 0"]
            sources.append(f"{PREFIX[current]}vs_{instance}")
            continue
        out.append(line)
    return out, sources


def edit_deck(text, args):
    lines = text.splitlines()
    sources = []
    if args.split:
        lines, sources = split_supplies(lines)

    substitutions = [("vin vin_src 0 ", f"vin vin_src 0 {{{args.vin}}}")] if args.vin else []
    for start, text in substitutions + args.sub:
        hits = [k for k, line in enumerate(lines) if line.startswith(start)]
        if len(hits) != 1:
            raise ProbeError(f"the deck has no single line starting '{start}'")
        lines[hits[0]] = text

    if args.method:
        lines = [line for line in lines if not line.lower().startswith(".option method=")]

    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise ProbeError("the deck has no .control section")
    control = lines[start + 1:end]
    tran = [k for k, line in enumerate(control) if line.startswith("tran ")]
    if len(tran) != 1:
        raise ProbeError("the control section has no single tran line")
    words = control[tran[0]].split()
    if args.stop:
        words[2] = args.stop
    stop = seconds(words[2])
    control[tran[0]] = " ".join(words)
    for window in args.window:
        if seconds(window.split(":")[1]) > stop:
            raise ProbeError(f"window {window} ends after the run")

    probes = []
    if args.split or args.nodes_at:
        probes.append("save all")
    else:
        probes.append("save i(vdd) " + " ".join(f"v({node})" for node in LATCH_NODES))

    after = ["write probe.raw"]
    for index, window in enumerate(args.window):
        begin, finish = window.split(":")
        after.append(f"meas tran window{index} avg i(vdd) from={begin} to={finish}")
        for source in sources:
            name = source.split(".")[-1]
            after.append(f"meas tran cell_{name}_{index} avg i({source}) from={begin} to={finish}")

    head = []
    if args.method:
        head.append(f".option method={args.method}")
    head += [f".nodeset {item}" for item in args.nodeset]
    head += [f".ic {item}" for item in args.ic]

    # the deck's own checks still run after the probes
    control = control[:tran[0]] + probes + control[tran[0]:tran[0] + 1] + after + control[tran[0] + 1:]
    lines = lines[:start] + head + [".control"] + control + [".endc"] + lines[end + 1:]
    return "\n".join(lines) + "\n", sources, stop


def read_raw(path):
    data = path.read_bytes()
    marker = b"Binary:\n"
    if marker not in data:
        raise ProbeError(f"{path} is not a binary raw file")
    position = data.index(marker) + len(marker)
    header = data[:position].decode(errors="replace").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [header[first + k].split()[1] for k in range(count)]
    values = np.frombuffer(data[position:position + 8 * count * points], dtype=np.float64)
    if values.size != count * points:
        raise ProbeError(f"{path} is cut short")
    return names, values.reshape(points, count)


def read_subckts(texts):
    """Map each subcircuit to its ports and its instance lines, all in lower case as ngspice
    names its nodes. The top level is under None."""
    subckts, current = {}, None
    for text in texts:
        lines = []
        for line in text.lower().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = [word for word in line.split(" $")[0].split() if "=" not in word]
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                subckts[current] = {"ports": words[2:], "devices": []}
            elif words[0] == ".ends":
                current = None
            elif words[0][0] == "x":
                subckts.setdefault(current, {"ports": [], "devices": []})["devices"].append(words)
    return subckts


def drives_gate(subckts, cell, net, seen=None):
    """True if net of cell reaches a MOS gate, here or in a child subcircuit."""
    seen = seen if seen is not None else set()
    if (cell, net) in seen or cell not in subckts:
        return False
    seen.add((cell, net))
    for words in subckts[cell]["devices"]:
        model, nets = words[-1], words[1:-1]
        if model in subckts:
            ports = subckts[model]["ports"]
            if any(node == net and drives_gate(subckts, model, ports[k], seen)
                   for k, node in enumerate(nets) if k < len(ports)):
                return True
        elif "fet" in model and len(nets) == 4 and nets[1] == net:
            return True
    return False


def owner(subckts, path):
    """Subcircuit and net of a hierarchical node name."""
    parts = path.lower().split(".")
    cell = None
    for instance in parts[:-1]:
        match = [words for words in subckts.get(cell, {}).get("devices", []) if words[0] == instance]
        if not match:
            return None, None
        cell = match[0][-1]
    return cell, parts[-1]


def measures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def report(args, sources, log, raw, subckts):
    values = measures(log)
    print("\n".join(line for line in log.splitlines() if line.startswith(("powerdown:", "current_ua"))))
    names, data = read_raw(raw)
    column = {name: k for k, name in enumerate(names)}
    time, supply = data[:, 0], -data[:, column["i(vdd)"]]

    # windows, signed and rectified
    for index, window in enumerate(args.window):
        begin, finish = (seconds(part) for part in window.split(":"))
        if f"window{index}" not in values:
            raise ProbeError(f"window {window} was not measured")
        mask = (time >= begin) & (time <= finish)
        rectified = np.trapezoid(np.abs(supply[mask]), time[mask]) / (time[mask][-1] - time[mask][0])
        print(f"vdd current {window}: {-values[f'window{index}'] * 1e6:.6g} uA averaged, "
              f"{rectified * 1e6:.6g} uA averaged after abs()")

    # comparator output latch
    for at in [0.0] + [seconds(item) for item in args.latch_at]:
        k = int(np.argmin(abs(time - at)))
        states = ", ".join(f"{node} {data[k, column['v(' + node + ')']]:.4g} V" for node in LATCH_NODES)
        print(f"t = {time[k] * 1e6:.4g} us: {states}, vdd current {supply[k] * 1e6:.5g} uA")

    # current of each cell and block
    for index, window in enumerate(args.window if sources else []):
        missing = [source for source in sources if f"cell_{source.split('.')[-1]}_{index}" not in values]
        if missing:
            raise ProbeError(f"{missing[0]} was not measured in window {window}")
        cells = sorted(((values[f"cell_{source.split('.')[-1]}_{index}"], source) for source in sources), reverse=True)
        groups = {"analog blocks": 0.0, "top-level buffers": 0.0, "logic cells": 0.0}
        for value, source in cells:
            cell = source.split("vs_")[-1]
            group = "logic cells" if source.startswith("v.xadc.xctrl.") else \
                "analog blocks" if cell in BLOCKS else "top-level buffers"
            groups[group] += value
        print(f"window {window}: " + ", ".join(f"{group} {value * 1e6:.4g} uA" for group, value in groups.items()))
        for value, source in cells[:args.top]:
            print(f"  {source.split('vs_')[-1]:10s} {value * 1e9:9.3f} nA")

    # nodes between the rails
    if args.nodes_at and "v(vdd)" not in column:
        raise ProbeError("v(vdd) was not saved")
    for at in (seconds(item) for item in args.nodes_at):
        vdd = float(np.max(data[:, column["v(vdd)"]]))
        k = int(np.argmin(abs(time - at)))
        between = [(name, data[k, index]) for name, index in column.items()
                   if name.startswith("v(") and args.margin < data[k, index] < vdd - args.margin]
        gates = [drives_gate(subckts, *owner(subckts, name[2:-1])) for name, _ in between]
        print(f"t = {time[k] * 1e6:.4g} us: {len(between)} nodes more than {args.margin} V from both rails, "
              f"{sum(gates)} of them on a gate")
        for (name, value), gate in zip(between, gates):
            print(f"  {name:50s} {value:.4f}{'  gate' if gate else ''}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", type=Path, help="signoff run folder of one corner")
    parser.add_argument("out_dir", type=Path, help="folder for the edited copy")
    parser.add_argument("--split", action="store_true", help="one supply source per kit cell and block")
    parser.add_argument("--nodeset", action="append", default=[], help="NODE=VALUE for .nodeset")
    parser.add_argument("--ic", action="append", default=[], help="NODE=VALUE for .ic")
    parser.add_argument("--vin", help="expression for the vin source")
    parser.add_argument("--sub", nargs=2, action="append", default=[], metavar=("START", "LINE"),
                        help="replace the one line that starts with START")
    parser.add_argument("--method", choices=["gear", "trap"], help="integration method")
    parser.add_argument("--stop", help="stop time of the transient")
    parser.add_argument("--window", action="append", default=[], help="FROM:TO for an average")
    parser.add_argument("--latch-at", action="append", default=[], help="time to print the latch at")
    parser.add_argument("--nodes-at", action="append", default=[], help="time to list nodes between the rails")
    parser.add_argument("--margin", type=float, default=0.15, help="distance from a rail in V")
    parser.add_argument("--top", type=int, default=10, help="cells listed a window")
    args = parser.parse_args(argv)

    try:
        run_dir = args.run_dir.resolve()
        deck = run_dir / "run.sp"
        if not deck.is_file() or not (run_dir / "cells.spice").is_file():
            raise ProbeError(f"{run_dir} holds no run.sp and cells.spice")
        text, sources, _ = edit_deck(deck.read_text(), args)

        args.out_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(run_dir / "cells.spice", args.out_dir / "cells.spice")
        (args.out_dir / "run.sp").write_text(text)

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(find_init(run_dir)))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out_dir, env=environment,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (args.out_dir / "run.log").write_text(log)
        if result.returncode != 0:
            raise ProbeError(f"ngspice exited with {result.returncode}, see {args.out_dir / 'run.log'}")

        # the raw file holds every node, so it is removed once read
        raw = args.out_dir / "probe.raw"
        try:
            subckts = read_subckts([text, (run_dir / "cells.spice").read_text()])
            report(args, sources, log, raw, subckts)
        finally:
            raw.unlink(missing_ok=True)
    except (ProbeError, OSError) as error:
        print(f"powerdown_probe: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
