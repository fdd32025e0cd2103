#!/usr/bin/env python3
"""Write doc/crossings.md from a `make crossings` run of signoff sim.

Every line of sim.log must be understood, and anything that cannot be read is
listed as a failure rather than left blank.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FIGURES = {
    "preamp": ["gain", "tau_ns"],
    "recovery": ["recovery_error_uv", "wrong_decisions"],
    "latch": ["decision_ns"],
    "bias": ["settle_ns", "kick_mv", "tail_margin_mv", "core_margin_mv"],
    "leakage": ["preamp_ua", "latch_ua", "bias_ua", "leakage_ua"],
    "startup": ["ibias_ratio"],
    "convert": ["max_error_lsb", "top_min_v", "top_max_v"],
    "drivers": ["settle_max_lsb"],
    "carries": ["carry_dnl_max_lsb", "carry_model_diff_max_lsb"],
    "modes": ["top_min_v", "top_max_v", "x_min_v", "x_max_v"],
}

# limits of the architecture that a bench figure measures directly
# (figure, least, greatest, unit, section); "vdd" is the corner's supply
ARCHITECTURE = [
    ("preamp.gain", 10, None, "", "Blocks"),
    ("preamp.tau_ns", None, 4, "ns", "Blocks"),
    ("latch.decision_ns", None, 30, "ns", "Blocks"),
    ("bias.settle_ns", None, 500, "ns", "Blocks"),
    ("recovery.wrong_decisions", None, 0, "", "Conversion timing"),
    ("bias.tail_margin_mv", 100, None, "mV", "Budgets"),
    ("bias.core_margin_mv", 100, None, "mV", "Budgets"),
    ("convert.top_min_v", 0, None, "V", "Sampling and the split array"),
    ("convert.top_max_v", None, "vdd", "V", "Sampling and the split array"),
]

# limits on the size of a signed figure, either sign, with the reason for the number
# (figure, greatest, unit, section, reason)
MAGNITUDES = [
    # 0.25 LSB at VIN is 293 uV, and the least alpha (0.821 at ff_hot_lv, noise bench on the
    # schematic) brings it to 240 uV at the preamplifier input, where the recovery bench measures
    ("recovery.recovery_error_uv", 240, "uV", "Conversion timing",
     "0.25 LSB times the least alpha"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_ITEM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)")
RANGE = re.compile(rf"({NUMBER})\.\.({NUMBER})")
CLOSING = re.compile(r"Not a sign-off\. (.+); runs in (\S+)")
ROW_LINE = re.compile(r"row (\S+), (met|missed)\b[^:]*: (.+)")


class RecordError(Exception):
    pass


@dataclass
class Requirement:
    name: str
    figure: str
    least: object
    greatest: object
    unit: str
    source: str
    from_row: bool = False
    stretch: bool = False
    magnitude: bool = False

    def bounds(self, corner):
        def resolve(bound):
            if bound == "vdd":
                return float(corner["vdd"])
            return None if bound is None else float(bound)

        return resolve(self.least), resolve(self.greatest)

    def margin(self, value, corner):
        """Distance of a value inside this limit at a corner, negative outside it."""
        least, greatest = self.bounds(corner)
        return margin(abs(value) if self.magnitude else value, least, greatest)

    def limit_text(self):
        least = self.least
        greatest = "VDD" if self.greatest == "vdd" else self.greatest
        unit = f" {self.unit}" if self.unit and self.greatest != "vdd" else ""
        if self.magnitude:
            return f"magnitude at most {greatest}{unit}"
        if least is not None and greatest is not None:
            return f"{least} to {greatest}{unit}"
        if least is not None:
            return f"at least {least}{unit}"
        return f"at most {greatest}{unit}"


@dataclass
class Record:
    corners: list
    benches: list
    decks: dict
    requirements: list
    skipped_rows: list
    results: dict = field(default_factory=dict)
    row_values: dict = field(default_factory=dict)
    row_verdicts: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    netlists: str = ""
    status: object = None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")


def gather(path, root):
    """Benches and rows of a configuration and of all that it includes."""
    data = read_toml(path)
    benches = []
    rows = []
    if "include" in data:
        benches, rows = gather(Path(root) / data["include"], root)
    return benches + data.get("bench", []), rows + data.get("spec", [])


def load_config(path, root):
    """The crossing corners (those of the file itself), bench decks and rows."""
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise RecordError(f"{path} defines no corner of its own")
    benches, rows = gather(path, root)
    decks = {bench["name"]: bench.get("deck", bench.get("command", "")) for bench in benches}
    return corners, decks, rows


def pick_requirements(rows, benches):
    """Rows (the specification's and the project's own) that bear on these benches at a crossing."""
    chosen = []
    skipped = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        if "corners" in row:
            skipped.append((row["name"], "held at " + ", ".join(row["corners"]) + " only"))
            continue
        if "samples" in row:
            skipped.append((row["name"], "a mismatch statistic at the typical corner"))
            continue
        chosen.append(Requirement(
            name=row["name"],
            figure=row["figure"],
            least=row.get("min"),
            greatest=row.get("max"),
            unit=row.get("unit", ""),
            source=f"row {row['name']}",
            from_row=True,
            stretch=bool(row.get("stretch", False)),
        ))
    for figure, least, greatest, unit, section in ARCHITECTURE:
        if figure.split(".")[0] in benches:
            chosen.append(Requirement(
                name=figure,
                figure=figure,
                least=least,
                greatest=greatest,
                unit=unit,
                source=f"sar_adc architecture, {section}",
            ))
    for figure, greatest, unit, section, reason in MAGNITUDES:
        if figure.split(".")[0] in benches:
            chosen.append(Requirement(
                name=figure,
                figure=figure,
                least=None,
                greatest=greatest,
                unit=unit,
                source=f"sar_adc architecture, {section} ({reason})",
                magnitude=True,
            ))
    return chosen, skipped


def parse_value(text):
    """A printed figure: a list of its values, or None when it has none."""
    if text == "none":
        return None
    match = RANGE.fullmatch(text)
    if match:
        values = [float(match.group(1)), float(match.group(2))]
    elif re.fullmatch(NUMBER, text):
        values = [float(text)]
    else:
        raise ValueError(f"'{text}' is not a number")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"'{text}' is not finite")
    return values


def parse_figures(body):
    """Figures of a result line, or None when the line is a message."""
    # signoff sim cuts a long line short with "and N more"; the figures before it stand
    body = re.sub(r" and \d+ more$", "", body)
    items = body.split(", ")
    if not all(FIGURE_ITEM.fullmatch(item) for item in items):
        return None
    figures = {}
    for item in items:
        name, text = FIGURE_ITEM.fullmatch(item).groups()
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        try:
            figures[name] = parse_value(text)
        except ValueError as error:
            figures[name] = str(error)
    return figures


def read_log(record, log_path):
    """Result lines of signoff sim, one for each bench and corner."""
    names = {corner["name"] for corner in record.corners}
    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError as error:
        record.failures.append(f"signoff sim left no log: {error}")
        return
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if line.startswith("row "):
            row = ROW_LINE.fullmatch(line)
            if row:
                record.row_verdicts[row.group(1)] = (row.group(2), row.group(3))
            else:
                record.failures.append(f"line {number} of sim.log is not understood: `{line.strip()}`")
            continue
        closing = CLOSING.fullmatch(line)
        if closing:
            record.netlists = closing.group(1)
            continue
        head = re.fullmatch(r"(\S+) (\S+): (.*)", line)
        if not head or head.group(1) not in record.benches or head.group(2) not in names:
            record.failures.append(f"line {number} of sim.log is not understood: `{line.strip()}`")
            continue
        bench, corner, body = head.groups()
        if (bench, corner) in record.results:
            record.failures.append(f"{bench} at {corner} has a second result line (line {number})")
            continue
        try:
            figures = parse_figures(body)
        except ValueError as error:
            record.results[(bench, corner)] = {}
            record.failures.append(f"{bench} at {corner}: {error}")
            continue
        if figures is None:
            record.results[(bench, corner)] = {}
            record.failures.append(f"{bench} at {corner} failed: {body}")
        else:
            record.results[(bench, corner)] = figures
    if not record.netlists:
        record.failures.append("signoff sim printed no closing line naming the netlists it used")


def check_results(record, run):
    for bench in record.benches:
        for corner in record.corners:
            name = corner["name"]
            if (bench, name) not in record.results:
                record.failures.append(f"{bench} at {name} gave no result line (the bench did not run)")
                record.results[(bench, name)] = {}
                continue
            figures = record.results[(bench, name)]
            if not figures:
                continue
            # a deck leaves run.log, a command bench command.log
            folder = run / "sim" / "spec" / bench / name
            if not ((folder / "run.log").is_file() or (folder / "command.log").is_file()):
                record.failures.append(f"{bench} at {name} has no run.log or command.log")
            for figure in FIGURES.get(bench, []):
                value = figures.get(figure, "not printed")
                if value is None:
                    record.failures.append(f"{bench} at {name}: {figure} has no value")
                elif isinstance(value, str):
                    record.failures.append(f"{bench} at {name}: {figure} {value}")


def read_values(record, path):
    """Values of the rows by row and corner, from values.csv."""
    rows = {requirement.name for requirement in record.requirements
            if requirement.from_row}
    if not rows:
        return
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RecordError("no row, where and value columns")
            for number, line in enumerate(reader, 2):
                if line["row"] not in rows:
                    continue
                try:
                    value = float(line["value"])
                    if not math.isfinite(value):
                        raise ValueError
                except (TypeError, ValueError):
                    record.failures.append(
                        f"line {number} of values.csv has no number for row {line['row']}")
                    continue
                record.row_values.setdefault((line["row"], line["where"]), []).append(value)
    except (OSError, RecordError) as error:
        record.failures.append(f"values.csv cannot be read: {error}")


def margin(value, least, greatest):
    """Distance inside the limit, negative outside it."""
    margins = []
    if least is not None:
        margins.append(value - least)
    if greatest is not None:
        margins.append(greatest - value)
    return min(margins)


def worst(values, least, greatest, magnitude=False):
    """The value nearest its limit or farthest outside it; the first on a tie."""
    def distance(value):
        return margin(abs(value) if magnitude else value, least, greatest)

    chosen = None
    for value in values:
        if chosen is None or distance(value) < distance(chosen):
            chosen = value
    return chosen


def judge(record):
    """Verdict of each requirement at each crossing: (state, value)."""
    verdicts = {}
    for requirement in record.requirements:
        bench, figure = requirement.figure.split(".")
        for corner in record.corners:
            name = corner["name"]
            least, greatest = requirement.bounds(corner)
            if requirement.from_row:
                values = record.row_values.get((requirement.name, name))
            else:
                values = record.results.get((bench, name), {}).get(figure)
                if not isinstance(values, list):
                    values = None
            if not values:
                verdicts[(requirement.name, name)] = ("not measured", None)
                if requirement.from_row:
                    record.failures.append(
                        f"{requirement.name} ({requirement.figure}) not measured at {name}")
                continue
            value = worst(values, least, greatest, requirement.magnitude)
            if requirement.from_row:
                verdicts[(requirement.name, name)] = ("value", value)
                continue
            if requirement.margin(value, corner) >= 0:
                verdicts[(requirement.name, name)] = ("met", value)
                continue
            verdicts[(requirement.name, name)] = ("missed", value)
            if requirement.stretch:
                continue
            unit = f" {requirement.unit}" if requirement.unit else ""
            label = requirement.figure
            if requirement.name != requirement.figure:
                label = f"{requirement.name} ({requirement.figure})"
            record.failures.append(
                f"{label} missed at {name}: "
                f"{number_text(value)}{unit} against {requirement.limit_text()}")
    for requirement in record.requirements:
        if requirement.from_row:
            judge_row(record, requirement)
    return verdicts


def judge_row(record, requirement):
    """A row of the configuration is judged by signoff sim, whose row line is taken as it stands."""
    verdict = record.row_verdicts.get(requirement.name)
    if verdict is None:
        record.failures.append(f"signoff sim printed no verdict for row {requirement.name}")
    elif verdict[0] == "missed" and not requirement.stretch:
        record.failures.append(f"row {requirement.name} missed in signoff sim: {verdict[1]}")


def number_text(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell_text(value):
    if value is None:
        return "no value"
    if isinstance(value, str):
        return "unreadable"
    if len(value) == 2:
        return f"{number_text(value[0])} to {number_text(value[1])}"
    return number_text(value[0])


def corner_table(corners):
    lines = [
        "| Corner | Process | VDD (V) | Temperature (C) | Poly resistors | MIM |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        res = corner.get("res", "typical")
        cap = corner.get("cap", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} "
                     f"| {corner['temp']} | {res} | {cap} |")
    return lines


def requirement_table(record, verdicts):
    names = [corner["name"] for corner in record.corners]
    lines = [
        "| Figure | Limit | Source | " + " | ".join(names) + " | Worst |",
        "|---|---|---|" + "---|" * len(names) + "---|",
    ]
    for requirement in record.requirements:
        cells = []
        judged = []
        for corner in record.corners:
            state, value = verdicts[(requirement.name, corner["name"])]
            if value is None:
                cells.append(state)
            elif state == "value":
                cells.append(number_text(value))
            else:
                cells.append(f"{state} {number_text(value)}")
                judged.append((requirement.margin(value, corner), value, corner["name"]))
        worst_cell = ""
        if requirement.from_row:
            verdict = record.row_verdicts.get(requirement.name)
            worst_cell = f"{verdict[0]}: {verdict[1]}" if verdict else "no verdict from signoff sim"
        elif judged:
            lowest = min(judged, key=lambda item: item[0])
            worst_cell = f"{number_text(lowest[1])} at {lowest[2]}"
        source = requirement.source + (" (stretch)" if requirement.stretch else "")
        lines.append(f"| {requirement.figure} | {requirement.limit_text()} "
                     f"| {source} | " + " | ".join(cells) + f" | {worst_cell} |")
    return lines


def bench_table(record, bench):
    figures = FIGURES.get(bench, [])
    lines = [
        "| Corner | " + " | ".join(figures) + " |",
        "|---|" + "---|" * len(figures),
    ]
    for corner in record.corners:
        result = record.results.get((bench, corner["name"]), {})
        if not result:
            cells = ["failed"] * len(figures)
        else:
            cells = [cell_text(result.get(figure, "")) if figure in result else "not printed"
                     for figure in figures]
        lines.append(f"| {corner['name']} | " + " | ".join(cells) + " |")
    return lines


def write_record(record, verdicts, config_path):
    names = ", ".join(corner["name"] for corner in record.corners)
    netlists = record.netlists or "not reported"
    lines = [
        "# Corner crossings",
        "",
        "This file is generated by scripts/crossings.py from `make crossings` and must not be "
        "edited by hand. Run the target again to remake it.",
        "",
        f"The benches {', '.join(record.benches)} are run with `signoff sim` at the crossing "
        f"corners of {config_path} ({names}), which CI does not run. "
        f"Netlists as signoff sim reported them: {netlists}.",
        "",
    ]
    lines += corner_table(record.corners)
    lines += [
        "",
        "## Requirements",
        "",
        "A row of the configuration (the specification's or the project's own) shows its value at "
        "each crossing from values.csv of the run, and in the last column the verdict that "
        "signoff sim printed for it. A limit of the architecture is judged here from the result "
        "lines of the benches, and each cell gives its verdict and worst value at that crossing.",
        "",
    ]
    lines += requirement_table(record, verdicts)
    if record.skipped_rows:
        lines += ["", "Rows that bear on these benches but are not judged at a crossing:", ""]
        lines += [f"- {name}, {reason}" for name, reason in record.skipped_rows]
    lines += ["", "## Failures", ""]
    if record.failures:
        lines += [f"- {failure}" for failure in record.failures]
    else:
        lines.append("None. Every bench ran at every crossing, printed its figures and met its rows.")
    lines += [
        "",
        "## Figures",
        "",
        "Only the figures named below are kept. Event times and levels that a bench prints "
        "for its own checks stay in its run.log.",
    ]
    for bench in record.benches:
        deck = record.decks.get(bench, "")
        lines += ["", f"### {bench} ({deck})", ""]
        lines += bench_table(record, bench)
    return "\n".join(lines) + "\n"


def read_status(record, path):
    try:
        text = Path(path).read_text().strip()
        record.status = int(text)
    except (OSError, ValueError):
        record.failures.append("the exit status of signoff sim was not kept")
        return
    if record.status != 0:
        record.failures.append(f"signoff sim exited with status {record.status}")


def build_record(config_path, run, benches, root="."):
    corners, decks, rows = load_config(config_path, root)
    unknown = [bench for bench in benches if bench not in decks]
    if unknown:
        raise RecordError(f"{config_path} has no bench {', '.join(unknown)}")
    requirements, skipped = pick_requirements(rows, benches)
    record = Record(corners=corners, benches=list(benches), decks=decks,
                    requirements=requirements, skipped_rows=skipped)
    run = Path(run)
    read_status(record, run / "sim.status")
    read_log(record, run / "sim.log")
    check_results(record, run)
    read_values(record, run / "sim" / "spec" / "values.csv")
    verdicts = judge(record)
    return record, verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--list-corners", action="store_true",
                        help="print the crossing corners, with commas between them, and stop")
    parser.add_argument("--run", help="folder of the make target")
    parser.add_argument("--benches", nargs="+")
    parser.add_argument("--out")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        if args.list_corners:
            corners, _, _ = load_config(args.config, args.root)
            print(",".join(corner["name"] for corner in corners))
            return 0
        if not (args.run and args.benches and args.out):
            parser.error("--run, --benches and --out are needed")
        record, verdicts = build_record(args.config, args.run, args.benches, args.root)
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    Path(args.out).write_text(write_record(record, verdicts, args.config))
    print(f"{args.out}: {len(record.failures)} failures")
    for failure in record.failures:
        print(f"  {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
