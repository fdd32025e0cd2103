#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

MODEL = [
    "model/sar_model_random.sv",
    "model/sar_sample_model.sv",
    "model/sar_cdac_model.sv",
    "model/sar_comparator_model.sv",
    "model/sar_adc_model.sv",
]

GATE_NETLIST = "sar_ctrl_gates.v"


@dataclass
class Run:
    label: str
    top: str
    sources: list
    count: str
    options: list = field(default_factory=list)


# the kit's functional cell models with a unit delay of 1 ns, so the reset test waits 10 ns
# after each input change before it looks at the outputs
RUNS = [
    Run("logic testbench", "sar_adc_logic_tb", MODEL + ["rtl/sar_ctrl.sv", "tb/sar_adc_logic_tb.sv"], "failures"),
    Run("reset test, RTL", "sar_ctrl_reset_tb", ["rtl/sar_ctrl.sv", "tb/sar_ctrl_reset_tb.sv"], "unknown_outputs"),
    Run("reset test, gate netlist", "sar_ctrl_reset_tb",
        [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", GATE_NETLIST, "tb/sar_ctrl_reset_tb.sv"],
        "unknown_outputs",
        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-Psar_ctrl_reset_tb.SETTLE=10"]),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for line in text.splitlines() if (match := pattern.match(line.strip()))]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the output, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def resolve(source, root, workdir):
    source = Path(source)
    if source.is_absolute():
        return source
    if source.name == GATE_NETLIST:
        return workdir / source
    return root / source


def run_bench(run, workdir, root=ROOT, name=None):
    name = name or run.top
    image = workdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", *run.options, "-s", run.top, "-o", str(image)]
    command += [str(resolve(source, root, workdir)) for source in run.sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} did not compile (exit {compiled.returncode}):\n{compiled.stderr.strip()}")

    # -n turns a $stop into a $finish, so a bench never waits for input
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with exit {ran.returncode}:\n{ran.stdout.strip()}\n{ran.stderr.strip()}")
    return read_count(ran.stdout, run.count), ran.stdout


# the routed netlist of make all, written out as Verilog in the run folder
def write_gate_netlist(workdir, root=ROOT):
    routed = root / "build/sar_ctrl_routed.json"
    if not routed.is_file():
        raise BenchError(f"{routed} is missing, run make all first")
    netlist = workdir / GATE_NETLIST
    script = f"read_json {routed}; write_verilog -noattr {netlist}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys did not write {netlist}:\n{done.stdout.strip()}\n{done.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic testbench and reset tests of sar_ctrl in Icarus")
    parser.add_argument("--out", type=Path, help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    workdir = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if workdir is None:
        print("no run folder: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)

    totals = {}
    broken = set()
    try:
        write_gate_netlist(workdir)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)

    # each count line is printed once, as a total, and only if every run behind it gave one
    for index, run in enumerate(RUNS):
        try:
            count, output = run_bench(run, workdir, name=f"{run.top}_{index}")
        except BenchError as error:
            print(f"error: {run.label}: {error}", file=sys.stderr)
            broken.add(run.count)
            continue
        count_line = re.compile(rf"^\s*{re.escape(run.count)}\s*=")
        for line in output.splitlines():
            if not count_line.match(line):
                print(line)
        print(f"{run.label}: {run.count} {count}")
        totals[run.count] = totals.get(run.count, 0) + count

    for name, total in totals.items():
        if name not in broken:
            print(f"{name} = {total}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
