import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """\
* the cells of a bench
.subckt sar_cdac top x VSS
c1 top x 1p
.ends sar_cdac
.subckt sar_sample VIN top VSS
r1 VIN top 1k
.ends sar_sample
"""

DECK = """\
bench title line
.include $ROOT/spice/sar_sample.spice
.include $ROOT/spice/sar_adc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.model ctrl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so"
.control
let tend = 1
echo "tend $&tend"
.endc
.end
"""


@pytest.fixture
def env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/root/sky130A/libs.tech/combined/corners/tt.spice\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2", "SIGNOFF_VCM": "0.6", "SIGNOFF_SEED": ""}


def test_deck_takes_the_header_and_netlist_and_drops_its_own_cells(tmp_path, env, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    lines = model_bench.build_deck(deck, env).splitlines()
    assert lines[0] == "bench title line"
    assert lines[1] == f".include {env['SIGNOFF_HEADER']}"
    assert lines[2] == f".include {env['SIGNOFF_NETLIST']}"
    assert f"* in the netlist: .include {ROOT}/spice/sar_sample.spice" in lines
    assert f".include {ROOT}/spice/sar_adc.spice" in lines
    assert ".include /kit/root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in lines
    assert f'.model ctrl d_cosim simulation="{ROOT}/build/sar_ctrl_cosim.so"' in lines
    assert 'echo "tend $&tend"' in lines


def test_deck_without_a_pdk_root_fails(tmp_path, env, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    Path(env["SIGNOFF_HEADER"]).write_text(".param vdd=1.8\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    with pytest.raises(model_bench.BenchError):
        model_bench.build_deck(deck, env)


def test_figure_must_be_printed_exactly_once():
    text = "alpha = 0.8\nweight_bm4_lsb = 512.5\nweight_bm3_lsb = 1\nweight_bm3_lsb = 2\n"
    assert model_bench.figure(text, "weight_bm4_lsb", "weights") == 512.5
    with pytest.raises(model_bench.BenchError):
        model_bench.figure(text, "weight_bm3_lsb", "weights")
    with pytest.raises(model_bench.BenchError):
        model_bench.figure(text, "weight_bl0_lsb", "weights")


@pytest.mark.parametrize("text", ["input_noise_uv = \n", "input_noise_uv = 1.2.3\n", "input_noise_uv = nan\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.figure(text, "input_noise_uv", "noise")


def test_model_arguments_refer_the_offset_to_the_comparator(env):
    weights = dict(zip(model_bench.PLATES, [512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1]))
    arguments = model_bench.model_arguments(env, weights, 0.8, -0.5, 0.82, noise_uv=150,
                                            sample_cap=4e-12)
    assert "+comparator_offset=-0.00041" in arguments
    assert "+comparator_noise=0.00015" in arguments
    assert "+sample_cap=3.2e-12" in arguments
    assert "+weight_bl0=1" in arguments
    assert "+seed=1" in arguments


def test_convert_inputs_follow_the_deck():
    inputs = model_bench.convert_inputs(ROOT / "benches" / "convert.sp", 1.2)
    codes = [round(level * 1024 / 1.2 - 0.5) for level in inputs]
    assert codes == [703, 4, 127, 256, 511, 512, 1019, 767]


def test_convert_codes_need_all_eight():
    text = "".join(f"conversion {n}: code {n + 10}, ideal {n + 11}\n" for n in range(1, 9))
    codes, ideal = model_bench.convert_codes(text)
    assert codes == list(range(11, 19))
    assert ideal == list(range(12, 20))
    with pytest.raises(model_bench.BenchError):
        model_bench.convert_codes(text.replace("conversion 5:", "conversion 9:"))
    with pytest.raises(model_bench.BenchError):
        model_bench.convert_codes("convert: only 7 of 8 conversions finished\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failing_simulation_fails_the_bench(tmp_path, env, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit/root")
    deck = tmp_path / "fails.sp"
    deck.write_text("failing deck\nr1 a 0 1k\n.control\necho \"stopping\"\nquit 1\n.endc\n.end\n")
    Path(env["SIGNOFF_HEADER"]).write_text("* header\n")
    Path(env["SIGNOFF_NETLIST"]).write_text("* cells\n")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.run_deck("fails", deck, env)
    deck.write_text(deck.read_text().replace("quit 1", "quit 0"))
    assert "stopping" in model_bench.run_deck("fails", deck, env)


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["model"]) != 0


def test_nearest_transition_is_signed_and_picks_the_closer_edge():
    levels = [0.6, 1.4, 2.5, 3.5]
    assert model_bench.nearest_transition(levels, 1.2) == (2, pytest.approx(-0.2))
    assert model_bench.nearest_transition(levels, 0.9) == (1, pytest.approx(0.3))
    assert model_bench.nearest_transition(list(reversed(levels)), 3.3)[1] == pytest.approx(-0.2)


def test_nearest_transition_needs_levels():
    with pytest.raises(model_bench.BenchError):
        model_bench.nearest_transition([], 1.0)
