import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic_bench  # noqa: E402


def test_count_read():
    text = "FAIL at 10.000 ns: done 1, expected 0\nconversions checked: 12\nfailures = 3\n"
    assert logic_bench.read_count(text, "failures") == 3


def test_count_other_name_ignored():
    text = "unknown_outputs = 0\nfailures = 7\n"
    assert logic_bench.read_count(text, "failures") == 7
    assert logic_bench.read_count(text, "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "conversions checked: 12\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_or_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count(text, "failures")


def write_bench(folder, body):
    source = folder / "bench.sv"
    source.write_text(f"module bench;\n    initial begin\n{body}\n    end\nendmodule\n")
    return source


def test_bench_runs(tmp_path):
    source = write_bench(tmp_path, '        $display("failures = 2");\n        $finish;')
    run = logic_bench.Run("small", "bench", [source.name], "failures")
    count, output = logic_bench.run_bench(run, tmp_path, root=tmp_path)
    assert count == 2
    assert "failures = 2" in output


@pytest.mark.parametrize("body", [
    '        $display("failures = 0") oops;',
    '        $display("failures = 0");\n        $fatal(1, "stopped");',
    '        $display("unknown_outputs = 0");',
])
def test_bench_broken(tmp_path, body):
    source = write_bench(tmp_path, body)
    run = logic_bench.Run("small", "bench", [source.name], "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(run, tmp_path, root=tmp_path)


def test_missing_source(tmp_path):
    run = logic_bench.Run("small", "bench", ["absent.sv"], "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(run, tmp_path, root=tmp_path)


def test_missing_routed_netlist(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.write_gate_netlist(tmp_path, root=tmp_path)
