"""Icarus testbench of the conversion logic."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "lunro_counters.sv",
    ROOT / "rtl" / "lunro_logic.sv",
    ROOT / "tests" / "cases" / "logic" / "lunro_logic_tb.sv",
]

CASES = [
    "reset_known_outputs",
    "sign",
    "step_response",
    "saturation",
    "stalled_rings",
    "valid_threshold",
    "en_pulse_100ns",
    "en_glitch_1ns",
    "wake_after_en",
    "fractional_mean",
    "no_unknown_output",
    "stimulus_clear_of_clk",
]

# Cases the RTL is known to miss, each with its reason. A listed case still
# runs and is reported as xfail, so the miss stays visible.
KNOWN_MISSES: dict[str, str] = {}

CASE_LINE = re.compile(r"^case (\S+): (PASS|FAIL)\s*(.*)$")
TOTAL_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, and the logic testbench needs Icarus Verilog")
    for source in SOURCES:
        if not source.is_file():
            pytest.fail(f"missing source {source}")

    build = tmp_path_factory.mktemp("logic")
    compiled = build / "lunro_logic_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=300,
    )
    if compile_run.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    sim_run = subprocess.run(
        ["vvp", "-n", str(compiled)],
        capture_output=True, text=True, timeout=600, cwd=build,
    )
    print(sim_run.stdout)
    if sim_run.returncode != 0:
        pytest.fail(f"vvp exited with {sim_run.returncode}:\n{sim_run.stdout}{sim_run.stderr}")

    results = {}
    totals = None
    for line in sim_run.stdout.splitlines():
        line = line.strip()
        if match := CASE_LINE.match(line):
            name, verdict, detail = match.groups()
            if name in results:
                pytest.fail(f"case {name} reported twice")
            results[name] = (verdict == "PASS", detail)
        elif match := TOTAL_LINE.match(line):
            totals = (int(match.group(1)), int(match.group(2)))
    return results, totals, sim_run.stdout


def test_summary(bench):
    results, totals, output = bench
    assert totals is not None, f"no 'N passed, N failed' line in:\n{output}"
    passed = sum(ok for ok, _ in results.values())
    assert totals == (passed, len(results) - passed), "summary line disagrees with the cases"
    assert sorted(results) == sorted(CASES), "cases reported differ from the list here"


@pytest.mark.parametrize("name", CASES)
def test_case(bench, name):
    results, _, _ = bench
    assert name in results, f"case {name} did not report"
    ok, detail = results[name]
    if name in KNOWN_MISSES:
        if ok:
            pytest.fail(f"{name} now passes: take it off KNOWN_MISSES")
        pytest.xfail(f"{KNOWN_MISSES[name]} ({detail})")
    assert ok, detail
