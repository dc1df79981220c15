#!/usr/bin/env python3
"""Logic bench: lunro_logic on the rings of the real-number model, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    "rtl/lunro_model.sv",
    "rtl/lunro_counters.sv",
    "rtl/lunro_logic.sv",
    "benches/logic_tb.sv",
]

# Count arithmetic of the design
SAMPLE_SECONDS = 500e-9
LSB_VOLTS = 15e-3
COUNTS_PER_LSB = 2
KADC_HZ_PER_V = COUNTS_PER_LSB / (LSB_VOLTS * SAMPLE_SECONDS)

# Ring counts a sample: nominal, then both ends of the ring range
RING_COUNTS = [48, 32, 64]

LEVELS_MV = [-240, -180, -120, -60, 0, 60, 120, 180, 225, -30, 30]
CASES = [
    "power_up",
    *(f"code_{level}mV" for level in LEVELS_MV),
    "fraction_7.5mV",
    "fraction_-22.5mV",
    "fraction_100mV",
    "step",
    "overrange_high",
    "overrange_low",
    "stalled_rings",
    "stalled_ring_a",
    "stalled_ring_b",
    "en_mid_sample",
    "en_pulse_100ns",
    "en_glitch_1ns",
    "reset_mid_run",
    "valid_codes",
]

CASE_LINE = re.compile(r"^case (\S+): (PASS|FAIL)(?: (.*))?$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")
END_LINE = "end of run"


class BenchError(Exception):
    pass


def parameters(ring_counts):
    f0_hz = ring_counts / SAMPLE_SECONDS
    return {
        "f0_hz": f0_hz,
        "supply_per_v": 0.0,
        "kadc_hz_per_v": KADC_HZ_PER_V,
        "offset_v": 0.0,
        "k3_hz_per_v3": 0.0,
    }


def run_label(ring_counts):
    return f"{ring_counts / SAMPLE_SECONDS / 1e6:.0f}MHz"


def parse_run(text):
    """Case verdicts and the unknown-output count of one simulation's output.

    Every line must be a case line, the unknown-output count or the end line,
    and every case must report exactly once.
    """
    results = {}
    unknown = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if ended:
            raise BenchError(f"line {number} after the end line: {line!r}")
        if match := CASE_LINE.match(line):
            name, verdict, detail = match.groups()
            if name not in CASES:
                raise BenchError(f"line {number}: unknown case {name}")
            if name in results:
                raise BenchError(f"line {number}: case {name} reported twice")
            results[name] = (verdict == "PASS", detail or "")
        elif match := UNKNOWN_LINE.match(line):
            if unknown is not None:
                raise BenchError(f"line {number}: unknown_outputs reported twice")
            unknown = int(match.group(1))
        elif line == END_LINE:
            ended = True
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
    if not ended:
        raise BenchError("no end line, so the simulation stopped early")
    if unknown is None:
        raise BenchError("no unknown_outputs line")
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"cases that did not report: {', '.join(missing)}")
    return results, unknown


# The testbench's own watchdog bounds the simulated time, and signoff bounds the run.
def run(command, cwd, what):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done


def bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise BenchError(f"missing source {ROOT / source}")

    compiled = folder / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *SOURCES], ROOT, "iverilog")

    failures = 0
    unknown_outputs = 0
    for ring_counts in RING_COUNTS:
        label = run_label(ring_counts)
        values = parameters(ring_counts)
        params = folder / f"model_{label}.txt"
        params.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
        print(f"run {label}: f0 {values['f0_hz'] / 1e6:g} MHz, "
              f"kadc {values['kadc_hz_per_v'] / 1e6:.3f} MHz/V, offset, k3 and supply terms 0")

        done = run(["vvp", "-n", str(compiled), f"+lunro_params={params}"], folder,
                   f"vvp at {label}")
        (folder / f"logic_{label}.log").write_text(done.stdout + done.stderr)
        if done.stderr.strip():
            raise BenchError(f"vvp at {label} wrote to stderr:\n{done.stderr}")
        try:
            results, unknown = parse_run(done.stdout)
        except BenchError as error:
            raise BenchError(f"output of vvp at {label}: {error}")

        for name in CASES:
            ok, detail = results[name]
            print(f"case {label}/{name}: {'PASS' if ok else 'FAIL'} {detail}".rstrip())
            failures += not ok
        print(f"run {label}: {unknown} unknown outputs")
        unknown_outputs += unknown
    return failures, unknown_outputs


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="lunro_logic_"))
    print(f"run folder {folder}")
    try:
        failures, unknown_outputs = bench(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
