#!/usr/bin/env python3
"""Print the slack, routing violations and power of the routed sar_ctrl from the flow's results."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RUN = Path("build/flow")
RESULTS = RUN / "results/sky130hd/sar_ctrl/base"
LOGS = RUN / "logs/sky130hd/sar_ctrl/base"
REPORTS = RUN / "reports/sky130hd/sar_ctrl/base"
SOURCES = [Path("rtl/sar_ctrl.sv"), Path("flow/config.mk"), Path("flow/constraint.sdc")]
CORNERS = ("slow", "fast")
TYPICAL_LIB = "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def make_variable(text, name):
    """Value of one `export NAME = value` line of the flow's config.mk."""
    values = re.findall(rf"^export\s+{name}\s*\??=\s*(.+?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"config.mk sets {name} {len(values)} times, not once")
    return values[0]


def expand(value):
    def replace(match):
        name = match.group(1)
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
        return os.environ[name]

    path = re.sub(r"\$\((\w+)\)", replace, value)
    if " " in path or not Path(path).is_file():
        raise FlowError(f"Liberty file {path} not found")
    return path


def check_fresh(results, sources):
    """The final database must be newer than every source of the flow."""
    final = Path(results) / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"{final} is missing, run make flow")
    for source in sources:
        if Path(source).stat().st_mtime > final.stat().st_mtime:
            raise FlowError(f"{final} is older than {source}, run make flow")


def route_violations(log_text, report_text):
    """Violations after the last detailed routing iteration, as log and report agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the routing log counts {count} violations, its report lists {listed}")
    return count


def parse_slacks(text):
    """Worst slack over path groups, keyed by (corner, max or min)."""
    slacks = {}
    sections = re.split(r"^slack (\w+) (max|min)$", text, flags=re.MULTILINE)
    for corner, delay, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        lines = [line for line in body.splitlines() if line.strip()]
        if len(lines) < 3 or not lines[0].split() == ["Group", "Slack"] or not set(lines[1]) == {"-"}:
            raise FlowError(f"the {corner} {delay} slack report has no table")
        values = []
        for line in lines[2:]:
            match = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", line.strip())
            if not match:
                raise FlowError(f"unread line in the {corner} {delay} slack report: {line.strip()!r}")
            values.append(float(match.group(2)))
        if not values:
            raise FlowError(f"the {corner} {delay} slack report lists no path group")
        slacks[(corner, delay)] = min(values)
    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in slacks:
                raise FlowError(f"no {delay} slack report for the {corner} corner")
    return slacks


def parse_power(text):
    """Total power in W from the typical report_power table."""
    _, marker, body = text.partition("power typical\n")
    if not marker:
        raise FlowError("no power report")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", body, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError("the power report has no single Total line")
    try:
        total = float(totals[0][3])
    except ValueError:
        raise FlowError(f"unread total power {totals[0][3]!r}")
    if not total > 0:
        raise FlowError(f"total power {total} W is not positive")
    return total


def run_sta(workdir, config_text):
    env = dict(os.environ)
    env["SLOW_LIB"] = expand(make_variable(config_text, "SLOW_LIB_FILES"))
    env["FAST_LIB"] = expand(make_variable(config_text, "FAST_LIB_FILES"))
    env["TYPICAL_LIB"] = expand(TYPICAL_LIB)
    env["FLOW_RESULTS"] = str(RESULTS.resolve())
    env["FLOW_SDC"] = str(Path("flow/constraint.sdc").resolve())
    script = Path("scripts/flow_sta.tcl").resolve()
    log = Path(workdir) / "flow_sta.log"
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        cwd=workdir, env=env, capture_output=True, text=True,
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"openroad failed (exit {result.returncode}), see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        check_fresh(RESULTS, SOURCES)
        violations = route_violations(read_text(LOGS / "5_2_route.log"),
                                      read_text(REPORTS / "5_route_drc.rpt"))
        output = run_sta(args.workdir, read_text("flow/config.mk"))
        slacks = parse_slacks(output.partition("power typical\n")[0])
        power = parse_power(output)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'max')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'min')]:.3f}")
    print(f"setup_slack_ns = {min(slacks[(corner, 'max')] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[(corner, 'min')] for corner in CORNERS):.3f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
