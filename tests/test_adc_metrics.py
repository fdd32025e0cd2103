import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import adc_metrics  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "adc_metrics"
RESOLUTION = 1e-4


def ideal_levels(bits=10):
    return np.arange(1, 2**bits, dtype=float)


def widen(levels, code, extra):
    # code c spans levels[c - 1] to levels[c]
    changed = levels.copy()
    changed[code:] += extra
    return changed


def coherent_sine(amplitude_dbfs, samples=4096, cycles=409, bits=10):
    full = 2**bits
    amplitude = full / 2 * 10 ** (amplitude_dbfs / 20)
    n = np.arange(samples)
    return full / 2 + amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.3)


def write_transitions(path, levels, resolution=RESOLUTION):
    lines = [f"resolution {resolution}"]
    lines += [f"transition {code} {level}" for code, level in enumerate(levels, 1)]
    path.write_text("\n".join(lines) + "\n")


# linearity

def test_ideal_levels_give_zero_dnl_and_inl():
    result = adc_metrics.linearity(ideal_levels(), 10, RESOLUTION)
    assert result.dnl.size == 1022
    assert np.max(np.abs(result.dnl)) < 1e-12
    assert result.inl_max < 1e-9
    assert result.missing == []


def test_wide_code_gives_positive_dnl_at_that_code():
    result = adc_metrics.linearity(widen(ideal_levels(), 5, 0.3), 10, RESOLUTION)
    assert result.dnl_max == pytest.approx(1.3 / (1 + 0.3 / 1022) - 1, abs=1e-9)
    assert result.dnl_max_code == 5
    assert result.dnl_min < 0
    assert result.dnl_min > -0.001


def test_narrow_code_gives_negative_dnl_and_inl_step():
    result = adc_metrics.linearity(widen(ideal_levels(), 700, -0.4), 10, RESOLUTION)
    assert result.dnl_min == pytest.approx(-0.4, abs=0.002)
    assert result.dnl_min_code == 700
    assert result.missing == []
    # the end-point line spreads the 0.4 lsb step into an inl of about 0.4 x 700/1022 and the rest
    assert result.inl_max == pytest.approx(0.4 * 700 / 1022, abs=0.002)


def test_gain_error_alone_gives_no_dnl():
    result = adc_metrics.linearity(1.02 * ideal_levels() + 3.0, 10, RESOLUTION)
    assert np.max(np.abs(result.dnl)) < 1e-9


@pytest.mark.parametrize("first, last", [(0.35, 0.2), (0.2, 0.35)])
def test_largest_dnl_is_found_first_or_last(first, last):
    levels = widen(widen(ideal_levels(), 1, first), 1022, last)
    result = adc_metrics.linearity(levels, 10, RESOLUTION)
    assert result.dnl_max == pytest.approx(max(first, last), abs=0.002)
    assert result.dnl_max_code == (1 if first > last else 1022)


@pytest.mark.parametrize("first, last", [(-0.35, -0.2), (-0.2, -0.35)])
def test_smallest_dnl_is_found_first_or_last(first, last):
    levels = widen(widen(ideal_levels(), 1, first), 1022, last)
    result = adc_metrics.linearity(levels, 10, RESOLUTION)
    assert result.dnl_min == pytest.approx(min(first, last), abs=0.002)
    assert result.dnl_min_code == (1 if first < last else 1022)


def test_missing_code_counts_and_reads_minus_one():
    levels = ideal_levels()
    levels[10] = levels[9] + RESOLUTION / 2
    levels[11:] = levels[11:] - 1
    result = adc_metrics.linearity(levels, 10, RESOLUTION)
    assert result.missing == [10]
    assert result.dnl_min == pytest.approx(-1, abs=0.005)


def test_narrow_code_wider_than_the_search_step_is_not_missing():
    levels = widen(ideal_levels(), 10, -0.99)
    result = adc_metrics.linearity(levels, 10, RESOLUTION)
    assert result.missing == []


def test_wrong_level_count_fails():
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.linearity(ideal_levels()[:-1], 10, RESOLUTION)


def test_levels_out_of_order_fail():
    levels = ideal_levels()
    levels[[3, 4]] = levels[[4, 3]]
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.linearity(levels, 10, RESOLUTION)


def test_level_that_is_not_finite_fails():
    levels = ideal_levels()
    levels[500] = np.nan
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.linearity(levels, 10, RESOLUTION)


# sndr

def test_ideal_quantiser_gives_textbook_sndr():
    codes = np.clip(np.floor(coherent_sine(-0.5)), 0, 1023)
    # 6.02 x 10 + 1.76 dB at full scale, less the 0.5 dB of the smaller sine
    assert adc_metrics.sndr(codes, 409) == pytest.approx(61.96 - 0.5, abs=0.3)


def test_known_noise_gives_its_snr():
    rng = np.random.default_rng(7)
    sine = coherent_sine(-6.0)
    amplitude = 512 * 10 ** (-6 / 20)
    sigma = amplitude / np.sqrt(2) / 10 ** (40 / 20)
    codes = sine + rng.normal(0, sigma, sine.size)
    assert adc_metrics.sndr(codes, 409) == pytest.approx(40.0, abs=0.3)


def test_harmonic_counts_as_distortion():
    n = np.arange(4096)
    codes = 512 + 400 * np.sin(2 * np.pi * 409 * n / 4096) + 4 * np.sin(2 * np.pi * 818 * n / 4096)
    assert adc_metrics.sndr(codes, 409) == pytest.approx(40.0, abs=0.01)


def test_dc_does_not_count_as_noise():
    n = np.arange(4096)
    sine = 400 * np.sin(2 * np.pi * 409 * n / 4096) + 4 * np.sin(2 * np.pi * 818 * n / 4096)
    assert adc_metrics.sndr(sine + 900, 409) == pytest.approx(adc_metrics.sndr(sine, 409), abs=1e-6)


def test_wrong_signal_bin_reads_low():
    codes = np.floor(coherent_sine(-0.5))
    assert adc_metrics.sndr(codes, 411) < 0


def test_constant_record_fails():
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.sndr(np.full(4096, 512.0), 409)


def test_cycles_not_prime_to_the_record_fail():
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.sndr(np.floor(coherent_sine(-0.5)), 408)


def test_empty_record_fails():
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.sndr(np.array([]), 409)


# records and command line

def test_transition_record_round_trip(tmp_path):
    path = tmp_path / "transitions.txt"
    write_transitions(path, widen(ideal_levels(), 300, 0.25))
    levels, resolution = adc_metrics.read_transitions(path)
    assert resolution == RESOLUTION
    assert adc_metrics.linearity(levels, 10, resolution).dnl_max_code == 300


def test_command_line_prints_figures(tmp_path, capsys):
    path = tmp_path / "transitions.txt"
    write_transitions(path, widen(ideal_levels(), 300, -0.25))
    codes = tmp_path / "codes.txt"
    codes.write_text("\n".join(str(int(c)) for c in np.floor(coherent_sine(-0.5))) + "\n")
    assert adc_metrics.main(["--transitions", str(path), "--codes", str(codes)]) == 0
    printed = capsys.readouterr().out
    assert "dnl_min_lsb = -0.2498" in printed
    assert "missing_codes = 0" in printed
    assert "sndr_db = 61." in printed


@pytest.mark.parametrize("name", ["garbled_transitions.txt", "empty.txt", "no_resolution.txt",
                                  "absent.txt"])
def test_bad_transition_record_fails(name):
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.read_transitions(CASES / name)
    assert adc_metrics.main(["--transitions", str(CASES / name)]) != 0


def test_record_missing_a_code_fails(tmp_path):
    path = tmp_path / "transitions.txt"
    levels = ideal_levels()
    path.write_text(f"resolution {RESOLUTION}\n" + "".join(
        f"transition {code} {level}\n" for code, level in enumerate(levels, 1) if code != 77))
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.read_transitions(path)


@pytest.mark.parametrize("name", ["garbled_codes.txt", "empty.txt", "absent.txt"])
def test_bad_code_record_fails(name):
    with pytest.raises(adc_metrics.MetricsError):
        adc_metrics.read_codes(CASES / name)
    assert adc_metrics.main(["--codes", str(CASES / name)]) != 0
