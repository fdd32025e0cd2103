import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_deck"


def test_cells_come_from_the_netlist():
    text = run_deck.compose(CASES / "deck.sp", "/corner/header.spice", CASES / "netlist.spice")
    lines = text.splitlines()

    assert lines[0] == "two resistors in series"
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == f".include {CASES / 'netlist.spice'}"
    assert lines[3].startswith("* left out, its cells come from the netlist:")
    assert lines[4] == f".include {ROOT}/tests/cases/run_deck/helper.spice"
    assert "$ROOT" not in "\n".join(lines[4:])
    assert lines[-1] == ".end"


def test_a_file_mixing_cells_and_others_stops():
    with pytest.raises(run_deck.DeckError, match="holds cells of the netlist and others"):
        run_deck.compose(CASES / "mixed.sp", "header.spice", CASES / "netlist.spice")


def test_a_missing_include_stops(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("title\n.include $ROOT/tests/cases/run_deck/absent.spice\n.end\n")
    with pytest.raises(run_deck.DeckError, match="does not exist"):
        run_deck.compose(deck, "header.spice", CASES / "netlist.spice")


def test_outside_a_command_bench_it_stops(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert run_deck.main([str(CASES / "deck.sp")]) == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
