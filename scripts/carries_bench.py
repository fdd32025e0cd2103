#!/usr/bin/env python3
"""Command bench of the transition levels at the LSB and MSB carries, transistors against the model."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import model_bench
from model_bench import NUMBER, BenchError

DECK = "benches/carries.sp"

# the two codes above each carry, by their lower and upper transitions
CODES = [32, 512]
TRANSITIONS = [32, 33, 512, 513]

# bracket that the deck closes each level to, in lsb
RESOLUTION = 0.05


@dataclass
class Carries:
    widths: dict
    dnl_max: float
    dnl_code: int
    diff_max: float
    diff_transition: int


# model levels

def read_levels(path):
    """The levels of a +mode=levels record, {code: level in lsb}, for exactly the carry transitions."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    levels = {}
    resolution = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*transition (\d+) ({NUMBER})\s*", line)
        if match and int(match.group(1)) not in levels:
            levels[int(match.group(1))] = float(match.group(2))
            continue
        match = re.fullmatch(rf"\s*resolution ({NUMBER})\s*", line)
        if match and resolution is None:
            resolution = float(match.group(1))
            continue
        raise BenchError(f"{path}:{number}: cannot read '{line}'")
    if resolution is None or not 0 < resolution <= RESOLUTION / 10:
        raise BenchError(f"{path}: the model's resolution {resolution} is missing or coarser than "
                         f"{RESOLUTION / 10} lsb")
    if sorted(levels) != TRANSITIONS:
        raise BenchError(f"{path}: transitions {sorted(levels)}, not {TRANSITIONS}")
    return levels


def model_levels(env):
    weights, alpha, _ = model_bench.array_parameters(env)
    offset_mv, offset_alpha = model_bench.offset_parameters(env)
    model_bench.print_parameters(weights, alpha, offset_mv, offset_alpha, 0.0, 0.0, env)

    # transistors are silent in a transient, so the model runs without noise
    directory = Path(env["SIGNOFF_DIR"])
    model_bench.compile_model(directory)
    (directory / "codes.txt").write_text("".join(f"{code}\n" for code in TRANSITIONS))
    arguments = model_bench.model_arguments(env, weights, alpha, offset_mv, offset_alpha)
    record = model_bench.run_model(directory, "levels", "levels.txt", arguments + ["+codes=codes.txt"])
    return read_levels(record)


# transistor deck

def set_starts(text, levels):
    """The deck with each search starting at the given level."""
    for transition in TRANSITIONS:
        pattern = rf"^(\.param\s+start{transition}\s*=\s*)\S+\s*$"
        text, count = re.subn(pattern, rf"\g<1>{levels[transition]:.6f}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{DECK}: {count} lines set start{transition}, not one")
    return text


def read_conversions(text):
    """Every conversion of the servo as (search, vin in lsb, code), in order."""
    pattern = rf"^conversion (\d+): T(\d+) search, vin ({NUMBER}) lsb, code (\d+)\b"
    found = re.findall(pattern, text, re.M)
    if [int(number) for number, *_ in found] != list(range(1, len(found) + 1)):
        raise BenchError("carries: the conversions are not numbered 1, 2, 3, ... in order")
    return [(int(search), float(vin), int(code)) for _, search, vin, code in found]


def bracket(conversions, transition):
    """The highest vin under the transition and the lowest at or over it, from its own search."""
    probes = [(vin, code) for search, vin, code in conversions if search == transition]
    below = [vin for vin, code in probes if code < transition]
    above = [vin for vin, code in probes if code >= transition]
    if not below or not above:
        raise BenchError(f"carries: T{transition} was never bracketed")
    low, high = max(below), min(above)
    if not 0 < high - low <= RESOLUTION + 2e-3:
        raise BenchError(f"carries: T{transition} bracket {low} to {high} lsb is not within {RESOLUTION} lsb")
    return low, high


def transistor_levels(text, starts):
    """The deck's levels, each checked against the bracket of its search and its first probe."""
    reasons = [line for line in text.splitlines() if line.startswith("carries:")]
    if reasons:
        raise BenchError(reasons[0])
    conversions = read_conversions(text)
    levels = {}
    for transition in TRANSITIONS:
        level = model_bench.figure(text, f"t{transition}_lsb", "carries")
        first = next((vin for search, vin, _ in conversions if search == transition), None)
        if first is None or abs(first - starts[transition]) > 1e-3:
            raise BenchError(f"carries: T{transition} search began at {first} lsb, not at {starts[transition]:.4f}")
        low, high = bracket(conversions, transition)
        if abs(level - (low + high) / 2) > 2e-3:
            raise BenchError(f"carries: T{transition} printed as {level} lsb, outside its bracket {low} to {high}")
        levels[transition] = level
    count = model_bench.figure(text, "conversions", "carries")
    if count != len(conversions):
        raise BenchError(f"carries: {int(count)} conversions counted, {len(conversions)} printed")
    return levels


# figures

def carries(transistors, model):
    """Widths of codes 32 and 512 on transistors, their worst DNL, and the worst difference from the model."""
    widths = {code: transistors[code + 1] - transistors[code] for code in CODES}
    dnl_code = max(CODES, key=lambda code: abs(widths[code] - 1))
    diff_transition = max(TRANSITIONS, key=lambda code: abs(transistors[code] - model[code]))
    return Carries(widths=widths, dnl_max=abs(widths[dnl_code] - 1), dnl_code=dnl_code,
                   diff_max=abs(transistors[diff_transition] - model[diff_transition]),
                   diff_transition=diff_transition)


def report(transistors, model, result, count):
    for transition in TRANSITIONS:
        print(f"T{transition}: transistors {transistors[transition]:.4f} lsb, model {model[transition]:.4f} lsb, "
              f"difference {transistors[transition] - model[transition]:+.4f} lsb")
    for code in CODES:
        model_width = model[code + 1] - model[code]
        print(f"code {code}: {result.widths[code]:.4f} lsb wide on transistors, {model_width:.4f} in the model")
    print(f"carries: widest error at code {result.dnl_code}, largest difference at T{result.diff_transition}, "
          f"{count} conversions, levels within {RESOLUTION / 2} lsb")
    for transition in TRANSITIONS:
        print(f"t{transition}_lsb = {transistors[transition]:.4f}")
        print(f"model_t{transition}_lsb = {model[transition]:.4f}")
    for code in CODES:
        print(f"width_{code}_lsb = {result.widths[code]:.4f}")
    print(f"carry_dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"carry_model_diff_max_lsb = {result.diff_max:.4f}")
    print(f"conversions = {count}")


def main():
    try:
        env = model_bench.environment()
        model = model_levels(env)
        text = model_bench.run_deck("carries", DECK, env, edit=lambda deck: set_starts(deck, model))
        transistors = transistor_levels(text, model)
        report(transistors, model, carries(transistors, model), len(read_conversions(text)))
    except (BenchError, OSError) as error:
        print(f"carries: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
