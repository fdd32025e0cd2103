import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots

CASES = ROOT / "tests/cases/datasheet_plots"


def test_conversions_in_order():
    pairs = datasheet_plots.read_conversions(CASES / "convert_run.log")
    assert pairs[0] == (703, 704)
    assert pairs[2] == (127, 126)
    assert [code - ideal for ideal, code in pairs] == [1, 0, -1, 0, 0, 0, 0, 1]


def test_missing_conversion_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_conversions(CASES / "convert_short.log")


def test_absent_log_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_conversions(tmp_path / "run.log")
