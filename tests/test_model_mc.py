import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import adc_metrics  # noqa: E402
import model_bench  # noqa: E402
import model_mc  # noqa: E402

IDEAL = dict(zip(model_bench.PLATES, [512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1]))


def write_sample(run, number, weights, alpha=0.83, carry=0.01):
    folder = run / "spec" / "weights" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    lines = [f"alpha = {alpha}"] + [f"weight_{plate}_lsb = {value}" for plate, value in weights.items()]
    lines += [f"carry_dnl_lsb = {carry}", f"carry_dnl_abs_lsb = {abs(carry)}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text("* run at tt\n.param vref=1.2\n.param vcm=0.6\n")
    return folder


def linearity_with(code, extra):
    levels = np.arange(1, 1024, dtype=float)
    levels[code:] += extra
    return adc_metrics.linearity(levels, 10, 1e-4)


def test_sample_parameters_are_read(tmp_path):
    folder = write_sample(tmp_path, 1, IDEAL | {"bm4": 512.3}, alpha=0.81, carry=0.3)
    weights, alpha, carry, vref = model_mc.sample_parameters(folder)
    assert weights["bm4"] == 512.3
    assert weights["bl0"] == 1
    assert (alpha, carry, vref) == (0.81, 0.3, 1.2)


def test_sample_without_a_weight_fails(tmp_path):
    weights = dict(IDEAL)
    del weights["bl2"]
    folder = write_sample(tmp_path, 1, weights)
    with pytest.raises(model_bench.BenchError):
        model_mc.sample_parameters(folder)


def test_missing_sample_run_fails(tmp_path):
    write_sample(tmp_path, 1, IDEAL)
    write_sample(tmp_path, 3, IDEAL)
    with pytest.raises(model_bench.BenchError, match=r"\[2\]"):
        model_mc.sample_runs(tmp_path, 3)


def test_samples_that_do_not_differ_fail(tmp_path):
    for number in (1, 2):
        write_sample(tmp_path, number, IDEAL)
    assert model_mc.main(["--run", str(tmp_path), "--samples", "2", "--work", str(tmp_path / "work"),
                          "--out", str(tmp_path / "record.md")]) != 0
    assert not (tmp_path / "record.md").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_record_lists_failing_samples_and_the_worst_in_either_order(tmp_path, order):
    results = [linearity_with(511, 0.6), linearity_with(300, 0.1), linearity_with(40, -0.7)][::order]
    path = tmp_path / "record.md"
    model_mc.write_record(path, 3, results, [0.6, 0.1, -0.3])
    text = path.read_text()
    assert "| Passing samples | 1 (33.3%) |" in text
    worst = 3 if order == 1 else 1
    assert f"| Worst sample | {worst}: " in text
    assert "-0.700 LSB at code 40" in text
    failing = [line for line in text.splitlines() if line.startswith("| 1 |") or line.startswith("| 3 |")]
    assert len(failing) == 2
    assert "| 2 |" not in text
