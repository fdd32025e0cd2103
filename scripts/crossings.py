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
    "sample": ["error_lsb"],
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
    ("sample.error_lsb", None, 0.25, "LSB", "The drawn blocks"),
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
RESULT_LINE = re.compile(r"(\S+) (\S+): (.*)")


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

    def margin(self, value, corner):
        """Distance of a value inside this limit at a corner, negative outside it."""
        bounds = [float(corner["vdd"]) if bound == "vdd" else bound
                  for bound in (self.least, self.greatest)]
        return margin(abs(value) if self.magnitude else value, *bounds)

    def limit_text(self):
        greatest = "VDD" if self.greatest == "vdd" else self.greatest
        unit = f" {self.unit}" if self.unit and self.greatest != "vdd" else ""
        if self.magnitude:
            return f"magnitude at most {greatest}{unit}"
        if self.least is not None and greatest is not None:
            return f"{self.least} to {greatest}{unit}"
        if self.least is not None:
            return f"at least {self.least}{unit}"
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


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")


def gather(path, root):
    """Benches and rows of a configuration and of all that it includes."""
    data = read_toml(path)
    benches, rows = gather(Path(root) / data["include"], root) if "include" in data else ([], [])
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
    """Rows (the specification's and the project's own) and limits that bear on these benches."""
    chosen, skipped = [], []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        if "corners" in row:
            skipped.append((row["name"], "held at " + ", ".join(row["corners"]) + " only"))
        elif "samples" in row:
            skipped.append((row["name"], "a mismatch statistic at the typical corner"))
        else:
            chosen.append(Requirement(row["name"], row["figure"], row.get("min"), row.get("max"),
                                      row.get("unit", ""), f"row {row['name']}", from_row=True,
                                      stretch=bool(row.get("stretch", False))))
    for figure, least, greatest, unit, section in ARCHITECTURE:
        if figure.split(".")[0] in benches:
            chosen.append(Requirement(figure, figure, least, greatest, unit,
                                      f"sar_adc architecture, {section}"))
    for figure, greatest, unit, section, reason in MAGNITUDES:
        if figure.split(".")[0] in benches:
            chosen.append(Requirement(figure, figure, None, greatest, unit,
                                      f"sar_adc architecture, {section} ({reason})", magnitude=True))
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
    items = re.sub(r" and \d+ more$", "", body).split(", ")
    matches = [FIGURE_ITEM.fullmatch(item) for item in items]
    if not all(matches):
        return None
    figures = {}
    for name, text in (match.groups() for match in matches):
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
        row, closing, head = (pattern.fullmatch(line) for pattern in (ROW_LINE, CLOSING, RESULT_LINE))
        if not line.strip():
            continue
        if row:
            record.row_verdicts[row.group(1)] = (row.group(2), row.group(3))
            continue
        if closing:
            record.netlists = closing.group(1)
            continue
        if (line.startswith("row ") or not head or head.group(1) not in record.benches
                or head.group(2) not in names):
            record.failures.append(f"line {number} of sim.log is not understood: `{line.strip()}`")
            continue
        bench, corner, body = head.groups()
        if (bench, corner) in record.results:
            record.failures.append(f"{bench} at {corner} has a second result line (line {number})")
            continue
        record.results[(bench, corner)] = {}
        try:
            figures = parse_figures(body)
        except ValueError as error:
            record.failures.append(f"{bench} at {corner}: {error}")
            continue
        if figures is None:
            record.failures.append(f"{bench} at {corner} failed: {body}")
        else:
            record.results[(bench, corner)] = figures
    if not record.netlists:
        record.failures.append("signoff sim printed no closing line naming the netlists it used")


def check_results(record, run):
    for bench in record.benches:
        for corner in (corner["name"] for corner in record.corners):
            if (bench, corner) not in record.results:
                record.failures.append(f"{bench} at {corner} gave no result line (the bench did not run)")
                record.results[(bench, corner)] = {}
            figures = record.results[(bench, corner)]
            if not figures:
                continue
            # a deck leaves run.log, a command bench command.log
            folder = run / "sim" / "spec" / bench / corner
            if not any((folder / log).is_file() for log in ("run.log", "command.log")):
                record.failures.append(f"{bench} at {corner} has no run.log or command.log")
            for figure in FIGURES.get(bench, []):
                value = figures.get(figure, "not printed")
                if value is None:
                    record.failures.append(f"{bench} at {corner}: {figure} has no value")
                elif isinstance(value, str):
                    record.failures.append(f"{bench} at {corner}: {figure} {value}")


def read_values(record, path):
    """Values of the rows by row and corner, from values.csv."""
    rows = {requirement.name for requirement in record.requirements if requirement.from_row}
    if not rows:
        return
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                raise RecordError("no row, where and value columns")
            for number, line in enumerate(reader, 2):
                if line["row"] not in rows:
                    continue
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    record.failures.append(f"line {number} of values.csv has no number for row {line['row']}")
                    continue
                record.row_values.setdefault((line["row"], line["where"]), []).append(value)
    except (OSError, RecordError) as error:
        record.failures.append(f"values.csv cannot be read: {error}")


def margin(value, least, greatest):
    """Distance inside the limit, negative outside it."""
    margins = [] if least is None else [value - least]
    return min(margins + ([] if greatest is None else [greatest - value]))


def worst(values, least, greatest, magnitude=False):
    """The value nearest its limit or farthest outside it; the first on a tie."""
    return min(values, key=lambda value: margin(abs(value) if magnitude else value, least, greatest))


def judge(record):
    """Verdict of each requirement at each crossing: (state, value)."""
    verdicts = {}
    for requirement in record.requirements:
        bench, figure = requirement.figure.split(".")
        for corner in record.corners:
            name = corner["name"]
            if requirement.from_row:
                values = record.row_values.get((requirement.name, name))
            else:
                values = record.results.get((bench, name), {}).get(figure)
                values = values if isinstance(values, list) else None
            if not values:
                verdicts[(requirement.name, name)] = ("not measured", None)
                if requirement.from_row:
                    record.failures.append(f"{requirement.name} ({requirement.figure}) not measured at {name}")
                continue
            value = min(values, key=lambda value: requirement.margin(value, corner))
            if requirement.from_row:
                verdicts[(requirement.name, name)] = ("value", value)
                continue
            met = requirement.margin(value, corner) >= 0
            verdicts[(requirement.name, name)] = ("met" if met else "missed", value)
            if not met and not requirement.stretch:
                unit = f" {requirement.unit}" if requirement.unit else ""
                record.failures.append(f"{requirement.figure} missed at {name}: "
                                       f"{number_text(value)}{unit} against {requirement.limit_text()}")

    # a row of the configuration takes the verdict of signoff sim as it stands
    for requirement in (item for item in record.requirements if item.from_row):
        verdict = record.row_verdicts.get(requirement.name)
        if verdict is None:
            record.failures.append(f"signoff sim printed no verdict for row {requirement.name}")
        elif verdict[0] == "missed" and not requirement.stretch:
            record.failures.append(f"row {requirement.name} missed in signoff sim: {verdict[1]}")
    return verdicts


def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell_text(value):
    if value is None:
        return "no value"
    if isinstance(value, str):
        return "unreadable"
    return " to ".join(number_text(item) for item in value)


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
        ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def requirement_rows(record, verdicts):
    for requirement in record.requirements:
        cells, judged = [], []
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
            _, value, name = min(judged, key=lambda item: item[0])
            worst_cell = f"{number_text(value)} at {name}"
        source = requirement.source + (" (stretch)" if requirement.stretch else "")
        yield [requirement.figure, requirement.limit_text(), source, *cells, worst_cell]


def bench_rows(record, bench):
    figures = FIGURES.get(bench, [])
    for corner in record.corners:
        result = record.results.get((bench, corner["name"]), {})
        cells = [cell_text(result[figure]) if figure in result else "not printed" for figure in figures]
        yield [corner["name"], *(cells if result else ["failed"] * len(figures))]


def write_record(record, verdicts, config_path):
    names = [corner["name"] for corner in record.corners]
    lines = [
        "# Corner crossings",
        "",
        "This file is generated by scripts/crossings.py from `make crossings` and must not be "
        "edited by hand. Run the target again to remake it.",
        "",
        f"The benches {', '.join(record.benches)} are run with `signoff sim` at the crossing "
        f"corners of {config_path} ({', '.join(names)}), which CI does not run. "
        f"Netlists as signoff sim reported them: {record.netlists or 'not reported'}.",
        "",
    ]
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Poly resistors", "MIM"],
                   ([corner["name"], corner["process"], corner["vdd"], corner["temp"],
                     corner.get("res", "typical"), corner.get("cap", "typical")] for corner in record.corners))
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
    lines += table(["Figure", "Limit", "Source", *names, "Worst"], requirement_rows(record, verdicts))
    if record.skipped_rows:
        lines += ["", "Rows that bear on these benches but are not judged at a crossing:", ""]
        lines += [f"- {name}, {reason}" for name, reason in record.skipped_rows]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in record.failures] or \
        ["None. Every bench ran at every crossing, printed its figures and met its rows."]
    lines += [
        "",
        "## Figures",
        "",
        "Only the figures named below are kept. Event times and levels that a bench prints "
        "for its own checks stay in its run.log.",
    ]
    for bench in record.benches:
        lines += ["", f"### {bench} ({record.decks.get(bench, '')})", ""]
        lines += table(["Corner", *FIGURES.get(bench, [])], bench_rows(record, bench))
    return "\n".join(lines) + "\n"


def build_record(config_path, run, benches, root="."):
    corners, decks, rows = load_config(config_path, root)
    unknown = [bench for bench in benches if bench not in decks]
    if unknown:
        raise RecordError(f"{config_path} has no bench {', '.join(unknown)}")
    requirements, skipped = pick_requirements(rows, benches)
    record = Record(corners, list(benches), decks, requirements, skipped)
    run = Path(run)
    try:
        status = int((run / "sim.status").read_text().strip())
        if status != 0:
            record.failures.append(f"signoff sim exited with status {status}")
    except (OSError, ValueError):
        record.failures.append("the exit status of signoff sim was not kept")
    read_log(record, run / "sim.log")
    check_results(record, run)
    read_values(record, run / "sim" / "spec" / "values.csv")
    return record, judge(record)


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
            print(",".join(corner["name"] for corner in load_config(args.config, args.root)[0]))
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
