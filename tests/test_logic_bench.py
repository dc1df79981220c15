"""Output parsing of the logic bench runner."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lunro_logic_bench.py"

spec = importlib.util.spec_from_file_location("lunro_logic_bench", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

END = "unknown_outputs = 0\nend of run\n"


def case_lines(failing=()):
    return "".join(
        f"case {name}: {'FAIL' if name in failing else 'PASS'} ideal 4, codes 4/1 4/1\n"
        for name in runner.CASES
    )


def test_good_log():
    results, unknown = runner.parse_run(case_lines() + END)
    assert unknown == 0
    assert sorted(results) == sorted(runner.CASES)
    assert all(ok for ok, _ in results.values())


def test_failed_case():
    results, _ = runner.parse_run(case_lines(failing={"step"}) + END)
    assert [name for name, (ok, _) in results.items() if not ok] == ["step"]


def test_unknown_count():
    _, unknown = runner.parse_run(case_lines() + "unknown_outputs = 3\nend of run\n")
    assert unknown == 3


def test_missing_case():
    text = case_lines().replace("case stalled_rings: PASS ideal 4, codes 4/1 4/1\n", "") + END
    with pytest.raises(runner.BenchError, match="stalled_rings"):
        runner.parse_run(text)


def test_case_twice():
    text = case_lines() + "case step: PASS again\n" + END
    with pytest.raises(runner.BenchError, match="twice"):
        runner.parse_run(text)


def test_unknown_case():
    text = case_lines() + "case spare: PASS\n" + END
    with pytest.raises(runner.BenchError, match="unknown case"):
        runner.parse_run(text)


@pytest.mark.parametrize("garbled", [
    "case step: PAS codes 4/1",
    "case step PASS",
    "unknown_outputs = many",
    "VCD warning: no dump file",
])
def test_garbled_line(garbled):
    with pytest.raises(runner.BenchError, match="not understood"):
        runner.parse_run(case_lines() + garbled + "\n" + END)


def test_cut_short():
    with pytest.raises(runner.BenchError, match="end line"):
        runner.parse_run(case_lines() + "unknown_outputs = 0\n")


def test_no_unknown_count():
    with pytest.raises(runner.BenchError, match="unknown_outputs"):
        runner.parse_run(case_lines() + "end of run\n")


def test_model_parameters():
    nominal = runner.parameters(48)
    assert nominal["f0_hz"] == pytest.approx(96e6)
    assert nominal["kadc_hz_per_v"] == pytest.approx(266.667e6, rel=1e-5)
    labels = [runner.run_label(counts) for counts in runner.RING_COUNTS]
    assert labels == ["96MHz", "64MHz", "128MHz"]
