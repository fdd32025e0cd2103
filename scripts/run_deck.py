#!/usr/bin/env python3
"""Run a plain bench deck from inside a command bench.

The deck goes behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and its own
copies of the netlist's cells are left out, as signoff does for a plain deck.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"${name} is not set; run this from a command bench of signoff")
    return value


def expand(text):
    if "$PDK_ROOT" in text:
        text = text.replace("$PDK_ROOT", environment("PDK_ROOT"))
    return text.replace("$ROOT", str(ROOT))


def defined_cells(path):
    try:
        return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}")


def compose(deck, header, netlist):
    """The deck behind the corner and the cells, with its own cell copies left out."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {deck}: {error}")
    if not lines:
        raise DeckError(f"{deck} is empty")
    cells = defined_cells(netlist)

    body = []
    for line in lines[1:]:
        match = INCLUDE.match(expand(line))
        if match:
            path = match.group(1).strip('"')
            if not Path(path).is_file():
                raise DeckError(f"{deck} includes {path}, which does not exist")
            own = defined_cells(path)
            if own & cells and not own <= cells:
                raise DeckError(f"{path} holds cells of the netlist and others besides")
            if own & cells:
                body.append(f"* left out, its cells come from the netlist: {line.strip()}")
                continue
        body.append(expand(line))

    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    args = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        text = compose(args.deck, header, netlist)
    except DeckError as error:
        print(f"run_deck: {error}", file=sys.stderr)
        return 2

    stem = Path(args.deck).stem
    deck_path = folder / f"{stem}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{stem}.log").write_text(result.stdout)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        print(f"run_deck: ngspice ended with status {result.returncode} on {deck_path}",
              file=sys.stderr)
        return 1
    if re.search(r"^\s*error", result.stdout, re.IGNORECASE | re.MULTILINE):
        print(f"run_deck: ngspice reported an error on {deck_path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
