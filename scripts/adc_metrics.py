#!/usr/bin/env python3
"""Static and dynamic figures of an ADC from its code-transition levels or a coherent record."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np


class MetricsError(ValueError):
    pass


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    missing: list
    lsb: float

    @property
    def dnl_max(self):
        return float(np.max(self.dnl))

    @property
    def dnl_min(self):
        return float(np.min(self.dnl))

    @property
    def dnl_max_code(self):
        return int(np.argmax(self.dnl)) + 1

    @property
    def dnl_min_code(self):
        return int(np.argmin(self.dnl)) + 1

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))


def linearity(levels, bits, resolution):
    """DNL and INL from the transition levels T[1] .. T[2^bits - 1].

    T[c] is the lowest input that gives a code of c or more. The lsb is the mean width of
    codes 1 to 2^bits - 2, so a gain error does not show as DNL, and the INL is taken
    against the line through the end transitions. A code narrower than twice the search
    resolution is counted as missing, since both of its edges then fall in one search step.
    """
    levels = np.asarray(levels, dtype=float)
    count = 2**bits - 1
    if levels.shape != (count,):
        raise MetricsError(f"expected {count} transition levels, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise MetricsError("transition levels hold a value that is not finite")
    if resolution <= 0:
        raise MetricsError("the search resolution must be positive")
    widths = np.diff(levels)
    if np.any(widths < -2 * resolution):
        raise MetricsError("transition levels are not in order")

    lsb = (levels[-1] - levels[0]) / (count - 1)
    if lsb <= 0:
        raise MetricsError("the transition levels span no range")
    dnl = widths / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(count)
    missing = [int(code) for code in np.nonzero(widths < 2 * resolution)[0] + 1]
    return Linearity(dnl=dnl, inl=inl, missing=missing, lsb=lsb)


def sndr(codes, cycles):
    """SNDR in dB of a coherent record with no window.

    The signal is the single bin at the number of cycles. Everything else but DC counts as
    noise and distortion, so the record must be coherent and cycles prime to its length.
    """
    codes = np.asarray(codes, dtype=float)
    samples = codes.size
    if codes.ndim != 1 or samples < 16:
        raise MetricsError("the record holds too few samples")
    if not np.all(np.isfinite(codes)):
        raise MetricsError("the record holds a value that is not finite")
    if not 0 < cycles < samples // 2:
        raise MetricsError(f"{cycles} cycles do not fit a record of {samples} samples")
    if np.gcd(cycles, samples) != 1:
        raise MetricsError(f"{cycles} cycles in {samples} samples repeat the same phases")

    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:samples // 2]) - signal
    if samples % 2 == 0:
        # the Nyquist bin has no mirror image, so it counts half
        rest += spectrum[samples // 2] / 2
    if signal <= 0:
        raise MetricsError("the signal bin is empty")
    if rest <= 0:
        raise MetricsError("the record holds no noise, so its SNDR is undefined")
    return 10 * np.log10(signal / rest)


def read_transitions(path):
    """Read a transition record: a 'resolution R' line and 'transition C LEVEL' lines."""
    resolution = None
    levels = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise MetricsError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "resolution" and len(fields) == 2:
                resolution = float(fields[1])
                continue
            if fields[0] == "transition" and len(fields) == 3:
                code = int(fields[1])
                if code in levels:
                    raise MetricsError(f"{path}:{number}: code {code} given twice")
                levels[code] = float(fields[2])
                continue
        except ValueError as error:
            raise MetricsError(f"{path}:{number}: cannot read '{line}'") from error
        raise MetricsError(f"{path}:{number}: cannot read '{line}'")
    if resolution is None:
        raise MetricsError(f"{path}: no resolution line")
    if not levels:
        raise MetricsError(f"{path}: no transitions")
    codes = sorted(levels)
    if codes != list(range(1, len(codes) + 1)):
        raise MetricsError(f"{path}: transitions are not codes 1 to {len(codes)} each once")
    return np.array([levels[code] for code in codes]), resolution


def read_codes(path):
    """Read one integer code a line."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MetricsError(f"cannot read {path}: {error}") from error
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            codes.append(int(line))
        except ValueError as error:
            raise MetricsError(f"{path}:{number}: cannot read '{line}'") from error
    if not codes:
        raise MetricsError(f"{path}: no codes")
    return np.array(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transitions", help="transition record")
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--codes", help="coherent record, one code a line")
    parser.add_argument("--cycles", type=int, default=409)
    args = parser.parse_args(argv)
    if not args.transitions and not args.codes:
        parser.error("give --transitions, --codes or both")

    try:
        if args.transitions:
            levels, resolution = read_transitions(args.transitions)
            result = linearity(levels, args.bits, resolution)
            print(f"dnl_max_lsb = {result.dnl_max:.4f}")
            print(f"dnl_min_lsb = {result.dnl_min:.4f}")
            print(f"missing_codes = {len(result.missing)}")
            print(f"inl_max_lsb = {result.inl_max:.4f}")
        if args.codes:
            print(f"sndr_db = {sndr(read_codes(args.codes), args.cycles):.2f}")
    except MetricsError as error:
        print(f"adc_metrics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
