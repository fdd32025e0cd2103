#!/usr/bin/env python3
"""Command benches of the real-number model: its figures, and its agreement with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import adc_metrics

ROOT = Path(__file__).resolve().parents[1]

MODEL_SOURCES = [
    "model/sar_model_random.sv",
    "rtl/sar_ctrl.sv",
    "model/sar_sample_model.sv",
    "model/sar_cdac_model.sv",
    "model/sar_comparator_model.sv",
    "model/sar_adc_model.sv",
    "model/sar_adc_model_bench.sv",
]

PLATES = ["bm4", "bm3", "bm2", "bm1", "bm0", "be", "bl4", "bl3", "bl2", "bl1", "bl0"]
BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF",
             "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


# decks

def defined_cells(netlist):
    text = Path(netlist).read_text()
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def pdk_root(header):
    if os.environ.get("PDK_ROOT"):
        return os.environ["PDK_ROOT"]
    match = re.search(r"(\S+)/sky130A/libs\.tech/", Path(header).read_text())
    if not match:
        raise BenchError(f"cannot find the PDK root in {header}")
    return match.group(1)


def build_deck(deck, env):
    """The deck with sign-off's header and netlist in place of its own copies of the cells.

    A deck includes the cells it needs from spice/ so that it also runs in the array's own
    configuration, and each of those copies would redefine a cell of the netlist.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    cells = defined_cells(env["SIGNOFF_NETLIST"])
    root = pdk_root(env["SIGNOFF_HEADER"])
    output = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        line = re.sub(r"\$ROOT\b", str(ROOT), line)
        line = re.sub(r"\$PDK_ROOT\b", root, line)
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include and Path(include.group(1)).parent == ROOT / "spice" \
                and Path(include.group(1)).stem.lower() in cells:
            output.append(f"* in the netlist: {line}")
            continue
        output.append(line)
    return "\n".join(output) + "\n"


def run_deck(name, deck, env, edit=None):
    """Run a deck in the run folder, after edit (a function of the built text) when one is given."""
    directory = Path(env["SIGNOFF_DIR"])
    path = directory / f"{name}.sp"
    text = build_deck(ROOT / deck, env)
    path.write_text(edit(text) if edit else text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise BenchError(f"{name}: ngspice reported '{errors[0].strip()}', see {log}")
    return text


def figure(text, name, deck):
    values = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{deck}: {name} printed {len(values)} times, not once")
    value = float(values[0])
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is {values[0]}")
    return value


# model parameters from the decks at this corner

def array_parameters(env):
    text = run_deck("weights", "benches/weights.sp", env)
    weights = {plate: figure(text, f"weight_{plate}_lsb", "weights") for plate in PLATES}
    alpha = figure(text, "alpha", "weights")
    text = run_deck("sample_cap", "benches/sample_cap.sp", env)
    sample_cap = figure(text, "sample_cap_f", "sample_cap")
    return weights, alpha, sample_cap


def offset_parameters(env):
    text = run_deck("offset", "benches/offset.sp", env)
    offset_mv = figure(text, "input_offset_mv", "offset")
    found = re.findall(rf"^alpha ({NUMBER}), ", text, re.M)
    if len(found) != 1:
        raise BenchError("offset: the alpha line is missing")
    return offset_mv, float(found[0])


def noise_parameters(env):
    text = run_deck("noise", "benches/noise.sp", env)
    return figure(text, "input_noise_uv", "noise")


def model_arguments(env, weights, alpha, offset_mv, offset_alpha, noise_uv=0.0, sample_cap=0.0):
    """Plusargs of the model. The offset is the first-decision offset at the comparator input,
    as the offset run measured it before referring it to VIN through its own alpha.

    The top reset leaves a charge noise of kT C_top on the top plate, and C_top is the
    sampling capacitance over alpha, so the noise at VIN is that of kT/C on alpha C_sample.
    """
    arguments = [f"+weight_{plate}={weights[plate]:.9g}" for plate in PLATES]
    arguments += [
        f"+alpha={alpha:.9g}",
        f"+vref={float(env['SIGNOFF_VREF']):.9g}",
        f"+vcm={float(env['SIGNOFF_VCM']):.9g}",
        f"+comparator_offset={offset_mv * offset_alpha * 1e-3:.9g}",
        f"+comparator_noise={noise_uv * 1e-6:.9g}",
        f"+sample_cap={alpha * sample_cap:.9g}",
        f"+temp_c={float(env['SIGNOFF_TEMP']):.9g}",
        f"+seed={int(env['SIGNOFF_SEED'] or 1)}",
    ]
    return arguments


# model runs

def compile_model(directory):
    directory = Path(directory)
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources], cwd=directory,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (directory / "model.vvp").exists():
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")


def run_model(directory, mode, record, arguments):
    directory = Path(directory)
    (directory / record).unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", f"+mode={mode}", f"+record={record}",
                             *arguments], cwd=directory, capture_output=True, text=True)
    (directory / f"{Path(record).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"bench: {mode} done" not in result.stdout:
        raise BenchError(f"model run {mode} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return directory / record


def print_parameters(weights, alpha, offset_mv, offset_alpha, noise_uv, sample_cap, env):
    temperature = float(env["SIGNOFF_TEMP"]) + 273.15
    ktc_uv = 1e6 * math.sqrt(BOLTZMANN * temperature / (alpha * sample_cap)) if sample_cap else 0.0
    print(f"model: alpha {alpha:.5f}, sampling capacitance {sample_cap * 1e12:.4f} pF, "
          f"kT/C {ktc_uv:.1f} uV at VIN, {env['SIGNOFF_TEMP']} C")
    print(f"model: offset {offset_mv:.4f} mV at VIN, {offset_mv * offset_alpha:.4f} mV at the "
          f"comparator (alpha {offset_alpha:.5f} of the offset run)")
    if noise_uv:
        print(f"model: comparator noise {noise_uv:.2f} uV rms at the comparator, "
              f"{noise_uv / alpha:.2f} uV at VIN")
    print("model: weights " + ", ".join(f"{plate} {weights[plate]:.4f}" for plate in PLATES) + " lsb")


def model_bench(env):
    weights, alpha, sample_cap = array_parameters(env)
    offset_mv, offset_alpha = offset_parameters(env)
    noise_uv = noise_parameters(env)
    print_parameters(weights, alpha, offset_mv, offset_alpha, noise_uv, sample_cap, env)
    compile_model(env["SIGNOFF_DIR"])

    # static linearity with the offset alone, because any noise would blur the transitions
    static = model_arguments(env, weights, alpha, offset_mv, offset_alpha)
    record = run_model(env["SIGNOFF_DIR"], "transitions", "transitions.txt", static)
    levels, resolution = adc_metrics.read_transitions(record)
    result = adc_metrics.linearity(levels, 10, resolution)
    missing = ", ".join(map(str, result.missing[:10])) + (", ..." if len(result.missing) > 10 else "")
    print(f"model: widest code {result.dnl_max_code}, narrowest code {result.dnl_min_code}, "
          f"missing {missing or 'none'}, transitions found within {resolution} lsb")
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"missing_codes = {len(result.missing)}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")

    dynamic = model_arguments(env, weights, alpha, offset_mv, offset_alpha, noise_uv, sample_cap)
    codes = adc_metrics.read_codes(run_model(env["SIGNOFF_DIR"], "sine", "sine.txt", dynamic))
    if codes.size != 4096:
        raise BenchError(f"the sine record holds {codes.size} codes, not 4096")
    print(f"sndr_db = {adc_metrics.sndr(codes, 409):.2f}")


# agreement with the convert bench

def convert_inputs(deck, vref):
    """The DC inputs of the convert deck in volts, read from its vin source in order."""
    text = Path(deck).read_text()
    source = re.search(r"^vin\s+vin_src\s+0\s+pwl\((.*?)\)\s*$", text, re.M | re.S | re.I)
    if not source:
        raise BenchError(f"{deck}: no pwl vin source")
    levels = [float(value) for value in re.findall(rf"\{{({NUMBER})\*lsb\}}", source.group(1))]
    inputs = [level for index, level in enumerate(levels) if index == 0 or level != levels[index - 1]]
    if len(inputs) != 8:
        raise BenchError(f"{deck}: {len(inputs)} input levels, not 8")
    return [level * vref / 1024 for level in inputs]


def convert_codes(text):
    found = re.findall(r"^conversion (\d+): code (\d+), ideal (\d+)\s*$", text, re.M)
    if [int(number) for number, _, _ in found] != list(range(1, 9)):
        raise BenchError("convert: the eight conversions were not all printed")
    return [int(code) for _, code, _ in found], [int(ideal) for _, _, ideal in found]


def nearest_transition(levels, level_lsb):
    """The code whose lower transition lies nearest an input, and the input's signed distance
    from it in lsb. levels[c - 1] is the transition into code c."""
    levels = list(levels)
    if not levels:
        raise BenchError("no transition levels to compare with")
    index = min(range(len(levels)), key=lambda i: abs(level_lsb - levels[i]))
    return index + 1, level_lsb - levels[index]


def agreement_bench(env):
    vref = float(env["SIGNOFF_VREF"])
    inputs = convert_inputs(ROOT / "benches/convert.sp", vref)
    transistor, ideal = convert_codes(run_deck("convert", "benches/convert.sp", env))
    expected = [math.floor(1024 * level / vref) for level in inputs]
    if expected != ideal:
        raise BenchError(f"convert: ideal codes {ideal} do not belong to the inputs read, {expected}")

    weights, alpha, sample_cap = array_parameters(env)
    offset_mv, offset_alpha = offset_parameters(env)
    print_parameters(weights, alpha, offset_mv, offset_alpha, 0.0, sample_cap, env)
    compile_model(env["SIGNOFF_DIR"])

    # devices are silent in an ngspice transient, so the model runs without noise as well
    (Path(env["SIGNOFF_DIR"]) / "inputs.txt").write_text("".join(f"{level:.9g}\n" for level in inputs))
    arguments = model_arguments(env, weights, alpha, offset_mv, offset_alpha)
    record = run_model(env["SIGNOFF_DIR"], "dc", "dc.txt", arguments + ["+inputs=inputs.txt"])
    model = adc_metrics.read_codes(record)
    if model.size != 8:
        raise BenchError(f"the model gave {model.size} codes, not 8")

    # an input that lies close to a transition of the model can differ by one code for a
    # small difference between model and transistors, so each distance is shown
    levels, _ = adc_metrics.read_transitions(run_model(env["SIGNOFF_DIR"], "transitions",
                                                       "transitions.txt", arguments))
    for number, (level, code, model_code, ideal_code) in enumerate(zip(inputs, transistor, model, ideal), 1):
        nearest, distance = nearest_transition(levels, 1024 * level / vref)
        print(f"conversion {number}: vin {level:.6f} V, transistors {code}, model {model_code}, "
              f"ideal {ideal_code}, {distance:+.3f} lsb from the model's transition into {nearest}")
    print(f"max_diff_lsb = {max(abs(code - int(m)) for code, m in zip(transistor, model))}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement"])
    args = parser.parse_args(argv)
    try:
        env = environment()
        if args.bench == "model":
            model_bench(env)
        else:
            agreement_bench(env)
    except (BenchError, adc_metrics.MetricsError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
