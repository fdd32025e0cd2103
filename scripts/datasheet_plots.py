#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of signoff sim or signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_metrics

CONVERSION = re.compile(r"^conversion (\d+): code (-?\d+), ideal (-?\d+)\s*$")
CYCLES = 409
BITS = 10
WIDTH = 6.4
HEIGHT = 3.2


class PlotError(ValueError):
    pass


def read_conversions(log):
    """(ideal, code) of the eight convert inputs, in the order converted"""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error}") from error
    pairs = {}
    for line in text.splitlines():
        match = CONVERSION.match(line)
        if match:
            pairs[int(match.group(1))] = (int(match.group(3)), int(match.group(2)))
    if sorted(pairs) != list(range(1, 9)):
        raise PlotError(f"{log}: expected conversions 1 to 8, found {sorted(pairs)}")
    return [pairs[n] for n in range(1, 9)]


def corner_folders(spec, bench):
    folders = sorted(path for path in (Path(spec) / bench).iterdir() if path.is_dir())
    if not folders:
        raise PlotError(f"no runs of {bench} under {spec}")
    return folders


def worst_linearity(spec):
    """the corner whose largest |DNL| is greatest, with its linearity"""
    worst = None
    for folder in corner_folders(spec, "model"):
        levels, resolution = adc_metrics.read_transitions(folder / "transitions.txt")
        result = adc_metrics.linearity(levels, BITS, resolution)
        size = max(result.dnl_max, -result.dnl_min)
        if worst is None or size > worst[0]:
            worst = (size, folder.name, result)
    return worst[1], worst[2]


def worst_sndr(spec):
    """the corner with the least SNDR, with its codes"""
    worst = None
    for folder in corner_folders(spec, "model"):
        codes = adc_metrics.read_codes(folder / "sine.txt")
        value = adc_metrics.sndr(codes, CYCLES)
        if worst is None or value < worst[0]:
            worst = (value, folder.name, codes)
    return worst[1], worst[0], worst[2]


def plot_linearity(spec, out):
    corner, result = worst_linearity(spec)
    codes = np.arange(1, 2**BITS - 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH, 1.6 * HEIGHT), sharex=True)
    top.plot(codes, result.dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_ylim(-0.5, 0.5)
    top.set_title(f"model with the weights of the extracted array, {corner}")
    bottom.plot(np.arange(1, 2**BITS), result.inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_ylim(-0.5, 0.5)
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return corner


def plot_spectrum(spec, out):
    corner, value, codes = worst_sndr(spec)
    samples = codes.size
    # a full-scale sine of 512 codes peak gives a bin of 512 N / 2
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    full_scale = (2 ** (BITS - 1) * samples / 2) ** 2
    power = 10 * np.log10(np.maximum(spectrum / full_scale, 1e-30))
    frequency = np.arange(spectrum.size) / samples * 500.0
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(frequency[1:], power[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz) at 500 kS/s")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, 250)
    axis.set_title(f"model, -0.5 dBFS sine, {samples} samples, {corner}, SNDR {value:.1f} dB")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return corner


def plot_conversion(specs, out):
    runs = []
    for spec in specs:
        for folder in corner_folders(spec, "convert"):
            runs.append((folder.name, read_conversions(folder / "run.log")))
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    inputs = [ideal for ideal, _ in runs[0][1]]
    spread = np.linspace(-0.3, 0.3, len(inputs))
    for index, ideal in enumerate(inputs):
        errors = [pairs[index][1] - pairs[index][0] for _, pairs in runs]
        axis.plot(np.arange(len(runs)) + spread[index], errors, marker="o", linestyle="none",
                  markersize=4, label=f"code {ideal}")
    axis.set_xticks(range(len(runs)))
    axis.set_xticklabels([name for name, _ in runs], rotation=30, fontsize=7)
    axis.set_ylabel("code error (LSB)")
    axis.set_ylim(-2.5, 2.5)
    axis.axhline(2, color="black", linewidth=0.6)
    axis.axhline(-2, color="black", linewidth=0.6)
    axis.set_title("convert bench, transistors with the extracted array")
    axis.legend(fontsize=6, ncol=4, loc="lower center")
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return [name for name, _ in runs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, type=Path,
                        help="spec folder of a run that holds the model and convert benches")
    parser.add_argument("--crossings", type=Path, help="spec folder of the crossings run")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        corner = plot_linearity(args.spec, args.out / "dnl_inl.png")
        print(f"dnl_inl.png: {corner}")
        corner = plot_spectrum(args.spec, args.out / "spectrum.png")
        print(f"spectrum.png: {corner}")
        specs = [args.spec] + ([args.crossings] if args.crossings else [])
        corners = plot_conversion(specs, args.out / "conversion_error.png")
        print(f"conversion_error.png: {' '.join(corners)}")
    except (PlotError, adc_metrics.MetricsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
