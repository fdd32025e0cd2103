#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MODEL = [
    "model/sar_model_random.sv",
    "model/sar_sample_model.sv",
    "model/sar_cdac_model.sv",
    "model/sar_comparator_model.sv",
    "model/sar_adc_model.sv",
]

# top module, sources, count line
BENCHES = [
    ("sar_adc_logic_tb", MODEL + ["rtl/sar_ctrl.sv", "tb/sar_adc_logic_tb.sv"], "failures"),
    ("sar_ctrl_reset_tb", ["rtl/sar_ctrl.sv", "tb/sar_ctrl_reset_tb.sv"], "unknown_outputs"),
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


def run_bench(top, sources, count_name, workdir, root=ROOT):
    image = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(root / source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile (exit {compiled.returncode}):\n{compiled.stderr.strip()}")

    # -n turns a $stop into a $finish, so a bench never waits for input
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top} stopped with exit {ran.returncode}:\n{ran.stdout.strip()}\n{ran.stderr.strip()}")
    return read_count(ran.stdout, count_name), ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic testbench and reset test of sar_ctrl in Icarus")
    parser.add_argument("--out", type=Path, help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    workdir = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if workdir is None:
        print("no run folder: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)

    status = 0
    for top, sources, count_name in BENCHES:
        try:
            _, output = run_bench(top, sources, count_name, workdir)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(output, end="" if output.endswith("\n") else "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
