import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import powerdown_probe  # noqa: E402

DECK = """\
powerdown run deck
.subckt sar_adc VIN VDD VSS
xbpd PD VSS VSS VDD VDD pd_i sky130_fd_sc_hd__buf_2
xlatch outp outn latch_clk comp comp_b VDD VSS sar_latch
cw_pd pd_i VSS 10f
.ends sar_adc
.subckt sar_ctrl_logic clk d VDD VSS
x1 clk d VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1
.ends sar_ctrl_logic
vin vin_src 0 {vref/2}
.option method=gear
.control
set num_threads=1
save i(vdd)
tran 1n 6u
meas tran supply_signed avg i(vdd) from=5u to=6u
echo "current_ua = 1"
.endc
.end
"""

CELLS = """\
.subckt stack A B VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u $ pull-up
.ends stack
.subckt top in out VDD VSS
xs in in VSS VSS VDD VDD out stack
.ends top
"""


def options(**values):
    defaults = dict(split=False, nodeset=[], ic=[], vin=None, sub=[], method=None, stop=None,
                    window=[], latch_at=[], nodes_at=[], margin=0.15, top=10)
    defaults.update(values)
    return argparse.Namespace(**defaults)


def test_every_kit_cell_and_block_gets_a_source():
    lines, sources = powerdown_probe.split_supplies(DECK.splitlines())

    assert "xbpd PD VSS VSS vp_xbpd vp_xbpd pd_i sky130_fd_sc_hd__buf_2" in lines
    assert "vs_xbpd VDD vp_xbpd 0" in lines
    assert "xlatch outp outn latch_clk comp comp_b vp_xlatch VSS sar_latch" in lines
    assert "x1 clk d VSS VSS vp_x1 vp_x1 q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "cw_pd pd_i VSS 10f" in lines
    assert sources == ["v.xadc.vs_xbpd", "v.xadc.vs_xlatch", "v.xadc.xctrl.vs_x1"]


def test_the_copy_keeps_the_deck_checks():
    text, sources, stop = powerdown_probe.edit_deck(
        DECK, options(split=True, vin="512.5*lsb", method="trap", window=["5u:6u"],
                      nodeset=["v(xadc.xlatch.qi)=0.83"]))
    lines = text.splitlines()

    assert stop == pytest.approx(6e-6)
    assert "vin vin_src 0 {512.5*lsb}" in lines
    assert ".option method=gear" not in lines
    assert lines.index(".option method=trap") < lines.index(".control")
    assert ".nodeset v(xadc.xlatch.qi)=0.83" in lines
    assert lines.index("save all") < lines.index("tran 1n 6u") < lines.index("write probe.raw")
    assert "meas tran cell_vs_x1_0 avg i(v.xadc.xctrl.vs_x1) from=5u to=6u" in lines
    assert lines.index("write probe.raw") < lines.index('echo "current_ua = 1"')


def test_a_line_is_replaced_once():
    text, _, _ = powerdown_probe.edit_deck(DECK, options(sub=[["tran ", "tran 1n 6u 0 2n"]]))

    assert "tran 1n 6u 0 2n" in text.splitlines()
    with pytest.raises(powerdown_probe.ProbeError, match="no single line starting 'x'"):
        powerdown_probe.edit_deck(DECK, options(sub=[["x", "* gone"]]))


def test_a_window_after_the_run_stops():
    with pytest.raises(powerdown_probe.ProbeError, match="ends after the run"):
        powerdown_probe.edit_deck(DECK, options(window=["5u:7u"]))


def test_a_deck_without_vin_stops():
    with pytest.raises(powerdown_probe.ProbeError, match="no single line starting 'vin vin_src 0 '"):
        powerdown_probe.edit_deck(DECK.replace("vin vin_src", "vsig vin_src"), options(vin="1"))


def test_stack_nodes_reach_no_gate():
    subckts = powerdown_probe.read_subckts([CELLS, "xt a b VDD 0 top\n"])

    assert not powerdown_probe.drives_gate(subckts, "stack", "mid")
    assert powerdown_probe.drives_gate(subckts, "stack", "a")
    assert powerdown_probe.drives_gate(subckts, "top", "in")
    assert not powerdown_probe.drives_gate(subckts, "top", "out")
    assert powerdown_probe.owner(subckts, "xt.xs.mid") == ("stack", "mid")
    assert powerdown_probe.owner(subckts, "xq.mid") == (None, None)


def test_top_level_nodes_are_found_in_any_case():
    subckts = powerdown_probe.read_subckts([CELLS, "xt A B VDD 0 top\n"])

    assert powerdown_probe.owner(subckts, "a") == (None, "a")
    assert powerdown_probe.drives_gate(subckts, *powerdown_probe.owner(subckts, "a"))
    assert not powerdown_probe.drives_gate(subckts, *powerdown_probe.owner(subckts, "b"))


def test_a_short_raw_file_stops(tmp_path):
    raw = tmp_path / "probe.raw"
    header = "Title: t\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\ti(vdd)\tcurrent\nBinary:\n"
    raw.write_bytes(header.encode() + np.zeros(5).tobytes())

    with pytest.raises(powerdown_probe.ProbeError, match="cut short"):
        powerdown_probe.read_raw(raw)

    raw.write_bytes(header.encode() + np.arange(6, dtype=np.float64).tobytes())
    names, values = powerdown_probe.read_raw(raw)
    assert names == ["time", "i(vdd)"]
    assert values[:, 1].tolist() == [1.0, 3.0, 5.0]
