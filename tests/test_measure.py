"""Measurement script checks on synthetic waveform tables."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lunro_measure.py"
CASES = ROOT / "tests" / "cases" / "measure"

spec = importlib.util.spec_from_file_location("lunro_measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

HIGH = 1.8
RAMP = 0.1e-9
PERIOD = 500e-9


# waveform building

def steps(initial, events):
    """Piecewise-linear breakpoints of a signal that ramps to each (time, value) in RAMP."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(events):
        points += [(time - RAMP / 2, level), (time + RAMP / 2, value)]
        level = value
    return points


def square(rises, falls, high=HIGH):
    return steps(0.0, [(t, high) for t in rises] + [(t, 0.0) for t in falls])


def clock_rises(count):
    return (np.arange(count) + 1) * PERIOD


def clock(rises):
    return square(rises, rises + PERIOD / 2)


def ring(edges):
    edges = np.asarray(edges)
    return square(edges, (edges[:-1] + edges[1:]) / 2)


def ring_edges(rises, counts, offset=0.37):
    """Rising edges of a ring whose count over each clock sample is given."""
    counts = np.asarray(counts, dtype=float)
    times = np.concatenate(([rises[0] - PERIOD], rises, [rises[-1] + PERIOD]))
    phase = np.concatenate(([-counts[0]], np.concatenate(([0.0], np.cumsum(counts))), [counts.sum() + counts[-1]]))
    numbers = np.arange(np.ceil(phase[0] - offset), np.floor(phase[-1] - offset) + 1) + offset
    edges = np.interp(numbers, phase, times)
    return edges[edges > 2 * RAMP]


def outputs(rises, codes, valid):
    """CODE bits and VALID, with the code of sample k put out on the CLK fall after rise k + 1."""
    changes = rises[1:len(codes) + 1] + PERIOD / 2
    columns = {}
    for bit in range(5):
        events = [(t, HIGH * ((code >> bit) & 1)) for t, code in zip(changes, codes)]
        columns[f"v(code{bit})"] = steps(0.0, events)
    columns["v(valid)"] = steps(0.0, [(t, HIGH * flag) for t, flag in zip(changes, valid)])
    return columns


def write_table(path, columns, end):
    times = sorted({0.0, end, *(t for points in columns.values() for t, _ in points if 0 < t < end)})
    times = np.array(times)
    data = [times]
    for points in columns.values():
        point_times, point_values = zip(*points)
        data.append(np.interp(times, point_times, point_values))
    with open(path, "w") as stream:
        stream.write(" time " + " ".join(columns) + " \n")
        np.savetxt(stream, np.column_stack(data), fmt="%.12e")
    return path


def run_main(arguments, capsys):
    code = measure.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and not line.startswith("#"):
            values[parts[0]] = float(parts[2])
    return values


def comment(text, prefix):
    for line in text.splitlines():
        if line.startswith(prefix):
            return line[len(prefix):].split()
    raise AssertionError(f"no line starting {prefix!r} in\n{text}")


# edges and phase

def test_edges_interpolated_at_known_fraction():
    time = np.array([0.0, 1.0, 1.3, 2.0, 2.1, 3.0, 4.5])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.6, 0.0, 1.8])
    rising = measure.rising_edges(time, values, 0.9)
    falling = measure.falling_edges(time, values, 0.9)
    assert rising == pytest.approx([1.15, 3.75])
    assert falling == pytest.approx([2.075])
    assert measure.rising_edges(time, values, 0.45) == pytest.approx([1.075, 3.375])


def test_ringing_on_an_edge_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = np.array([0.0, 1.0, 0.85, 1.8, 0.0, 0.0, 1.8])
    assert measure.rising_edges(time, values, 0.9, 0.18) == pytest.approx([0.9, 5.5])
    assert measure.rising_edges(time, values, 0.9).size == 3


def test_high_level_is_weighted_by_time():
    ramp = np.linspace(1.0, 1.3, 200)
    time = np.concatenate((ramp, [2.0, 3.0]))
    values = np.concatenate((np.linspace(0.0, 1.8, 200), [1.8, 1.8]))
    assert measure.high_level(time, values) == pytest.approx(1.8)
    assert measure.high_level(time, values * 0.2) is None


def test_ring_phase_counts_edges_and_fraction():
    edges = np.array([10.0, 20.0, 30.0, 50.0])
    assert measure.ring_phase(edges, [10.0, 15.0, 20.0, 40.0, 50.0]) == pytest.approx([1.0, 1.5, 2.0, 3.5, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.ring_phase(edges, [55.0])


def test_unquantised_code_is_half_the_count_difference():
    rises = clock_rises(4)
    edges_a = np.arange(0.3, 2400) * (PERIOD / 50)
    edges_b = np.arange(0.7, 2400) * (PERIOD / 48)
    codes = measure.unquantised_codes(rises, edges_a, edges_b)
    assert codes == pytest.approx([1.0, 1.0, 1.0])
    assert measure.unquantised_codes(rises, edges_b, edges_a) == pytest.approx([-1.0, -1.0, -1.0])


def test_rounding_half_away_from_zero():
    assert [measure.round_half_away(x) for x in (0.5, -0.5, 1.49, -2.5, 0.0225 / 0.015)] == [1, -1, 1, -3, 2]
    assert measure.ideal_code(-0.0075) == -1
    assert measure.ideal_code(0.0075) == 1
    assert measure.ideal_code(0.300) == 15
    assert measure.ideal_code(-0.240) == -16


# ripple

def ripple_run(path, shifts0, shifts90, swap=False):
    count = 8 + len(shifts0) + len(shifts90)
    rises = clock_rises(count + 1)
    unquantised = np.concatenate((np.full(8, 4.0), 4.0 + np.array(shifts0), 4.0 + np.array(shifts90)))
    edges_a = ring_edges(rises, 48 + 2 * unquantised)
    edges_b = ring_edges(rises, np.full(count, 48.0), offset=0.61)
    names = ("v(ckb)", "v(cka)") if swap else ("v(cka)", "v(ckb)")
    columns = {"v(clk)": clock(rises), names[0]: ring(edges_a), names[1]: ring(edges_b)}
    columns.update(outputs(rises, [4] * count, [1] * count))
    write_table(path, columns, rises[-1] + PERIOD)
    bounds = [rises[0] - 1e-9, rises[8] + 1e-9, rises[8] - 1e-9, rises[8 + len(shifts0)] + 1e-9,
              rises[8 + len(shifts0)] - 1e-9, rises[-1] + 1e-9]
    return ["ripple", "--file", str(path),
            "--reference", *map(str, bounds[0:2]), "--phase0", *map(str, bounds[2:4]), "--phase90", *map(str, bounds[4:6])]


def test_ripple_alternating_shift_reads_040(tmp_path, capsys):
    arguments = ripple_run(tmp_path / "lunro.dat", [0.4, -0.4] * 4, [0.0] * 8)
    code, out, err = run_main(arguments, capsys)
    assert code == 0, err
    assert figures(out)["code_shift_lsb"] == pytest.approx(0.40, abs=0.01)
    assert [float(x) for x in comment(out, "# phase0 shift_lsb")] == pytest.approx([0.4, -0.4] * 4, abs=0.01)
    assert [float(x) for x in comment(out, "# reference mean_lsb")] == pytest.approx([4.0], abs=0.01)
    assert comment(out, "# phase90 codes") == ["4"] * 8
    assert sum(1 for line in out.splitlines() if not line.startswith("#")) == 1


def test_ripple_swapped_rings_flip_signs(tmp_path, capsys):
    shifts0, shifts90 = [0.5, -0.2, 0.1, 0.0], [-0.1, 0.1, 0.0, 0.1]
    _, straight, _ = run_main(ripple_run(tmp_path / "a.dat", shifts0, shifts90), capsys)
    code, swapped, err = run_main(ripple_run(tmp_path / "b.dat", shifts0, shifts90, swap=True), capsys)
    assert code == 0, err

    for prefix in ("# reference unquantised_lsb", "# phase0 shift_lsb", "# phase90 shift_lsb"):
        forward = np.array([float(x) for x in comment(straight, prefix)])
        backward = np.array([float(x) for x in comment(swapped, prefix)])
        assert backward == pytest.approx(-forward, abs=0.002)
    assert [float(x) for x in comment(swapped, "# phase0 shift_lsb")][0] == pytest.approx(-0.5, abs=0.01)
    assert figures(swapped)["code_shift_lsb"] == pytest.approx(np.hypot(0.5, 0.1), abs=0.01)
    assert figures(straight)["code_shift_lsb"] == pytest.approx(np.hypot(0.5, 0.1), abs=0.01)


def test_ripple_worst_is_picked_first_or_last():
    reference = [4.0, 4.0, 4.0]
    flat = [4.0, 4.0, 4.0, 4.0]
    _, _, _, first = measure.ripple_shift(reference, [4.6, 4.1, 3.9, 4.1], flat)
    _, _, _, last = measure.ripple_shift(reference, [4.1, 3.9, 4.1, 4.6], flat)
    _, _, _, negative = measure.ripple_shift(reference, flat, [4.1, 4.0, 3.9, 3.3])
    assert (first, last, negative) == pytest.approx((0.6, 0.6, 0.7))


def test_ripple_pairs_the_two_phases():
    mean, shift0, shift90, worst = measure.ripple_shift([3.0, 5.0], [4.3, 4.0, 4.1], [4.4, 4.2, 3.7])
    assert mean == pytest.approx(4.0)
    assert shift0 == pytest.approx([0.3, 0.0, 0.1])
    assert shift90 == pytest.approx([0.4, 0.2, -0.3])
    assert worst == pytest.approx(0.5)


def test_ripple_sections_must_hold_enough_equal_samples():
    with pytest.raises(measure.MeasureError, match="equal"):
        measure.ripple_shift([4.0, 4.0], [4.0, 4.0, 4.0], [4.0, 4.0])
    with pytest.raises(measure.MeasureError, match="at least 2"):
        measure.ripple_shift([4.0], [4.0, 4.0], [4.0, 4.0])


def test_ripple_window_with_one_sample_fails(tmp_path, capsys):
    arguments = ripple_run(tmp_path / "lunro.dat", [0.1, 0.1], [0.1, 0.1])
    arguments[arguments.index("--phase90") + 2] = str(12 * PERIOD + 1e-9)
    code, out, err = run_main(arguments, capsys)
    assert code != 0 and out == ""
    assert "phase90 section holds 1 samples" in err


# convert

def convert_run(path, codes, steps_at, levels, valid=None, end_sample=None, glitch=None):
    count = len(codes)
    rises = clock_rises(count + 2)
    dv = steps(0.0, [(rises[k + 1] - 100e-9, level) for k, level in zip(steps_at, levels)])
    columns = {"v(clk)": clock(rises), "v(dv)": dv}
    columns.update(outputs(rises, codes, valid or [1] * count))
    if glitch is not None:
        time = rises[glitch + 1] + PERIOD / 2 + 50e-9
        columns["v(code2)"] = sorted(columns["v(code2)"] + [(time - 20e-9, 0.9), (time + 20e-9, 0.9)])
    end = rises[-1] if end_sample is None else rises[end_sample + 1] + PERIOD / 2 + 20e-9
    return write_table(path, columns, end)


CONVERT_CODES = [0, 15, -16, -16, -16, -16, 15, 4, 4, 5, 4, 0]


def test_convert_drops_the_step_sample(tmp_path, capsys):
    path = convert_run(tmp_path / "lunro.dat", CONVERT_CODES, [1, 6], [-0.240, 0.060])
    code, out, err = run_main(["convert", "--file", str(path), "--levels", "2"], capsys)
    assert code == 0, err
    assert out.splitlines() == [
        "# level_mv = -240 codes = -16 -16 -16 -16 mean = -16.00 ideal = -16",
        "# level_mv = 60 codes = 4 4 5 4 mean = 4.25 ideal = 4",
        "code_error_lsb = 0.250",
    ]


def test_convert_worst_level_first(tmp_path, capsys):
    codes = [0, 15, 4, 4, 5, 4, 15, -16, -16, -16, -16, 0]
    path = convert_run(tmp_path / "lunro.dat", codes, [1, 6], [0.060, -0.240])
    code, out, err = run_main(["convert", "--file", str(path)], capsys)
    assert code == 0, err
    assert figures(out)["code_error_lsb"] == pytest.approx(0.25)


def test_convert_fails_on_a_missing_code(tmp_path, capsys):
    short = convert_run(tmp_path / "short.dat", CONVERT_CODES, [1, 6], [-0.240, 0.060], end_sample=10)
    code, _, err = run_main(["convert", "--file", str(short)], capsys)
    assert code != 0 and "has 3 codes" in err

    early = convert_run(tmp_path / "early.dat", CONVERT_CODES, [1, 6, 10], [-0.240, 0.060, 0.0])
    code, _, err = run_main(["convert", "--file", str(early)], capsys)
    assert code != 0 and "level 60 mV" in err and "has 3 codes" in err

    code, _, err = run_main(["convert", "--file", str(tmp_path / "short.dat"), "--levels", "3"], capsys)
    assert code != 0


def test_convert_needs_valid_unless_told(tmp_path, capsys):
    valid = [1] * len(CONVERT_CODES)
    valid[8] = 0
    path = convert_run(tmp_path / "lunro.dat", CONVERT_CODES, [1, 6], [-0.240, 0.060], valid=valid)
    code, out, err = run_main(["convert", "--file", str(path)], capsys)
    assert code != 0 and "VALID is low" in err and out == ""
    code, out, err = run_main(["convert", "--file", str(path), "--no-valid"], capsys)
    assert code == 0 and figures(out)["code_error_lsb"] == pytest.approx(0.25)


def test_convert_fails_on_a_code_between_levels(tmp_path, capsys):
    path = convert_run(tmp_path / "lunro.dat", CONVERT_CODES, [1, 6], [-0.240, 0.060], glitch=3)
    code, _, err = run_main(["convert", "--file", str(path)], capsys)
    assert code != 0 and "clean logic level" in err


def test_convert_reads_code_after_the_falling_edge(tmp_path, capsys):
    path = convert_run(tmp_path / "lunro.dat", CONVERT_CODES, [1, 6], [-0.240, 0.060])
    code, out, _ = run_main(["convert", "--file", str(path), "--delay=-10n"], capsys)
    assert code == 0
    assert comment(out, "# level_mv = 60 codes =")[:4] == ["15", "4", "4", "5"]


# wake

WAKE_CODES = [0, 0, -3, -6, -9, -8, -10, -8, -7, -8, -8, -8, -7, -8, -8, -8, -8, -8, -8, -8, -8, -8]
WAKE_VALID = [0, 0, 1, 1, 1, 1, 0] + [1] * 15


def wake_run(path, codes, valid, end_sample=None):
    count = len(codes)
    rises = clock_rises(count + 2)
    columns = {"v(clk)": clock(rises)}
    columns.update(outputs(rises, codes, valid))
    end = rises[-1] if end_sample is None else rises[end_sample + 1] + PERIOD / 2 + 60e-9
    return write_table(path, columns, end)


def test_wake_times_and_bad_valid_codes(tmp_path, capsys):
    path = wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID)
    code, out, err = run_main(["wake", "--file", str(path), "--enable", "1.01u"], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["wake_us"] == pytest.approx(3.74, abs=1e-6)
    assert values["valid_wake_us"] == pytest.approx(1.24, abs=1e-6)
    assert values["valid_bad_codes"] == 2
    assert comment(out, "# final code") == ["-8"]


def test_wake_figures_direct():
    times = np.arange(30) * 1e-6
    codes = [5, 9, 2, 3, 2, 2, 1] + [2] * 23
    valid = [0, 1, 1, 0, 0, 1, 1] + [1] * 23
    figures = measure.wake_figures(times, codes, valid, 0.5e-6)
    assert figures["final"] == 2
    assert figures["wake_us"] == pytest.approx(1.5)
    assert figures["valid_wake_us"] == pytest.approx(0.5)
    assert figures["valid_bad_codes"] == 1


def test_wake_final_is_the_last_sixteen_codes():
    figures = measure.wake_figures(np.arange(40) * 1e-6, [0] * 24 + [1] * 8 + [2] * 8, [1] * 40, 0.5e-6)
    assert figures["final"] == 2
    assert figures["wake_us"] == pytest.approx(23.5)


def test_wake_until_judges_the_first_wake_up_against_the_final_of_the_run():
    # first wake-up, power-down codes after until, second wake-up that settles
    first = [0, 4, 2, 3, 2, 2]
    down = [0, 0, 0]
    second = [0, 1, 2] + [2] * 20
    codes = first + down + second
    valid = [0, 0, 1, 1, 1, 1] + [0] * 3 + [0, 1, 1] + [1] * 20
    times = (np.arange(len(codes)) + 1) * 0.5e-6
    figures = measure.wake_figures(times, codes, valid, 0.26e-6, until=3.1e-6)
    assert figures["final"] == 2
    assert figures["wake_us"] == pytest.approx(1.5 - 0.26)
    assert figures["valid_bad_codes"] == 0
    assert list(figures["codes"]) == first
    # the same run judged to the end counts the power-down codes as far off
    whole = measure.wake_figures(times, codes, valid, 0.26e-6)
    assert whole["wake_us"] == pytest.approx(5.5 - 0.26)


def test_wake_until_before_any_code_fails():
    times = (np.arange(30) + 1) * 0.5e-6
    with pytest.raises(measure.MeasureError, match="no code"):
        measure.wake_figures(times, [2] * 30, [1] * 30, 1.0e-6, until=1.2e-6)


def test_wake_until_on_the_command_line(tmp_path, capsys):
    path = wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID)
    code, out, err = run_main(["wake", "--file", str(path), "--enable", "1.01u", "--until", "3.3u"], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["valid_bad_codes"] == 2
    assert comment(out, "# final code") == ["-8"]
    assert len(comment(out, "# codes after EN")) < len(WAKE_CODES)


def test_wake_fails_without_settled_codes(tmp_path, capsys):
    path = wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID, end_sample=20)
    code, _, err = run_main(["wake", "--file", str(path), "--enable", "1.01u"], capsys)
    assert code != 0 and "15 codes" in err
    with pytest.raises(measure.MeasureError, match="not within 1 LSB"):
        measure.wake_figures(np.arange(20) * 1e-6, [0] * 10 + [3, -3] * 5, [1] * 20, 0.0)


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run_main(["wake", "--file", str(tmp_path / "none.dat"), "--enable", "1u"], capsys)
    assert code != 0 and out == "" and "no such file" in err


def test_missing_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, err = run_main(["wake", "--enable", "1u"], capsys)
    assert code != 0 and "SIGNOFF_DIR" in err


def test_missing_column_fails(capsys):
    code, out, err = run_main(["convert", "--file", str(CASES / "no_dv.dat")], capsys)
    assert code != 0 and out == "" and "no column v(dv)" in err


def test_garbled_number_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "garbled.dat"), "--enable", "0"], capsys)
    assert code != 0 and out == "" and "line 4, column v(clk)" in err


def test_nan_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "nan.dat"), "--enable", "0"], capsys)
    assert code != 0 and out == "" and "v(code3) holds nan" in err


def test_flat_clock_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "no_clock.dat"), "--enable", "0"], capsys)
    assert code != 0 and out == "" and "clock is missing" in err


def test_one_clock_edge_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "one_edge.dat"), "--enable", "0"], capsys)
    assert code != 0 and out == "" and "1 rising edges" in err


def test_ring_without_edges_fails(tmp_path, capsys):
    arguments = ripple_run(tmp_path / "lunro.dat", [0.1, 0.1], [0.1, 0.1])
    arguments += ["--column", "cka=v(code4)"]
    code, out, err = run_main(arguments, capsys)
    assert code != 0 and out == "" and "v(code4)" in err


def test_command_line_reads_signoff_dir(tmp_path):
    wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "wake", "--enable", "1.01e-6"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "wake_us = 3.7400" in result.stdout.splitlines()

    os.remove(tmp_path / "lunro.dat")
    result = subprocess.run([sys.executable, str(SCRIPT), "wake", "--enable", "1.01e-6"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == "" and "no such file" in result.stderr
