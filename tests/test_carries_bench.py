import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import carries_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "carries"

MODEL = {32: 31.5000366, 33: 32.5000122, 512: 511.4999634, 513: 512.5000122}
STARTS = {32: 31.5, 33: 32.5, 512: 511.5, 513: 512.5}


def known_log():
    return (CASES / "deck_known.log").read_text()


# model record

def test_model_levels_are_read():
    assert carries_bench.read_levels(CASES / "model_known.txt") == MODEL


@pytest.mark.parametrize("case", ["model_garbled.txt", "model_missing.txt", "no_such_record.txt"])
def test_bad_model_record_fails(case):
    with pytest.raises(BenchError):
        carries_bench.read_levels(CASES / case)


def test_coarse_model_record_fails(tmp_path):
    record = tmp_path / "levels.txt"
    record.write_text((CASES / "model_known.txt").read_text().replace("resolution 0.0001", "resolution 0.01"))
    with pytest.raises(BenchError):
        carries_bench.read_levels(record)


# deck

def test_starts_go_into_the_deck():
    text = carries_bench.set_starts((ROOT / carries_bench.DECK).read_text(), MODEL)
    assert ".param start32=31.500037" in text.splitlines()
    assert ".param start513=512.500012" in text.splitlines()
    assert ".param start512=512\n" not in text


def test_deck_without_a_start_fails():
    text = (ROOT / carries_bench.DECK).read_text().replace(".param start33=33", "")
    with pytest.raises(BenchError):
        carries_bench.set_starts(text, MODEL)


def test_known_deck_output():
    levels = carries_bench.transistor_levels(known_log(), STARTS)
    assert levels == {32: 31.475, 33: 32.525, 512: 511.475, 513: 512.375}
    assert carries_bench.bracket(carries_bench.read_conversions(known_log()), 513) == (512.35, 512.4)


@pytest.mark.parametrize("old, new", [
    ("t513_lsb = 512.375\n", ""),
    ("t33_lsb = 32.525", "t33_lsb = 32.5.25"),
    ("t512_lsb = 511.475", "t512_lsb = nan"),
    ("t32_lsb = 31.475", "t32_lsb = 31.575"),
    ("conversions = 10", "conversions = 9"),
    ("conversion 4:", "conversion 5:"),
])
def test_garbled_deck_output_fails(old, new):
    text = known_log()
    assert old in text
    with pytest.raises(BenchError):
        carries_bench.transistor_levels(text.replace(old, new), STARTS)


def test_bracket_wider_than_the_resolution_fails():
    lines = [line for line in known_log().splitlines() if not line.startswith("conversion 10:")]
    text = "\n".join(lines).replace("conversions = 10", "conversions = 9").replace("t513_lsb = 512.375",
                                                                                    "t513_lsb = 512.4")
    with pytest.raises(BenchError, match="T513 bracket"):
        carries_bench.transistor_levels(text, STARTS)


def test_search_from_another_start_fails():
    with pytest.raises(BenchError, match="T512 search began"):
        carries_bench.transistor_levels(known_log(), STARTS | {512: 511.4})


def test_deck_reason_fails():
    with pytest.raises(BenchError, match="no DONE at conversion 2"):
        carries_bench.transistor_levels((CASES / "deck_no_done.log").read_text(), STARTS)


# figures

def test_known_carries():
    transistors = carries_bench.transistor_levels(known_log(), STARTS)
    result = carries_bench.carries(transistors, STARTS)
    assert result.widths[32] == pytest.approx(1.05, abs=1e-9)
    assert result.widths[512] == pytest.approx(0.90, abs=1e-9)
    assert result.dnl_max == pytest.approx(0.10, abs=1e-9)
    assert result.dnl_code == 512
    assert result.diff_max == pytest.approx(0.125, abs=1e-9)
    assert result.diff_transition == 513


@pytest.mark.parametrize("transistors, code, dnl", [
    ({32: 31.0, 33: 32.3, 512: 511.0, 513: 511.9}, 32, 0.3),
    ({32: 31.0, 33: 31.9, 512: 511.0, 513: 512.3}, 512, 0.3),
])
def test_worst_code_width_in_both_orders(transistors, code, dnl):
    result = carries_bench.carries(transistors, transistors)
    assert result.dnl_code == code
    assert result.dnl_max == pytest.approx(dnl, abs=1e-9)
    assert result.diff_max == 0


@pytest.mark.parametrize("model, transition, diff", [
    ({32: 31.3, 33: 32.45, 512: 511.5, 513: 512.45}, 32, 0.2),
    ({32: 31.45, 33: 32.45, 512: 511.5, 513: 512.7}, 513, 0.2),
])
def test_worst_model_difference_in_both_orders(model, transition, diff):
    result = carries_bench.carries(STARTS, model)
    assert result.diff_transition == transition
    assert result.diff_max == pytest.approx(diff, abs=1e-9)


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert carries_bench.main() != 0
