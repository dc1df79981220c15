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


def printed(text, name):
    """Every value printed under one figure name, in order."""
    return [float(line.split()[2]) for line in text.splitlines() if line.startswith(f"{name} = ")]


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


# edges

def edges_run(path, unquantised, steps_at, levels, swap=False, drop=None):
    """Rings whose count difference over sample k is 2 * unquantised[k], input steps inside samples."""
    count = len(unquantised)
    rises = clock_rises(count + 1)
    dv = steps(0.0, [(rises[k + 1] - 100e-9, level) for k, level in zip(steps_at, levels)])
    edges_a = ring_edges(rises, 48 + 2 * np.asarray(unquantised, dtype=float))
    edges_b = ring_edges(rises, np.full(count, 48.0), offset=0.61)
    names = ("v(ckb)", "v(cka)") if swap else ("v(cka)", "v(ckb)")
    columns = {"v(clk)": clock(rises), "v(dv)": dv, names[0]: ring(edges_a), names[1]: ring(edges_b)}
    if drop is not None:
        del columns[drop]
    return write_table(path, columns, rises[-1] + PERIOD)


EDGE_CODES = [0.0, -1.0, -2.2, -2.2, -2.2, -2.2, 0.5, 1.1, 1.1, 1.1, 1.1, 1.1]


def test_edges_mean_of_four_samples_after_each_step(tmp_path, capsys):
    path = edges_run(tmp_path / "lunro.dat", EDGE_CODES, [1, 6], [-0.030, 0.015])
    code, out, err = run_main(["edges", "--file", str(path), "--levels", "2"], capsys)
    assert code == 0, err
    words = comment(out, "# level_mv = -30 unquantised =")
    assert [float(x) for x in words[:4]] == pytest.approx([-2.2] * 4, abs=0.01)
    assert float(words[words.index("mean") + 2]) == pytest.approx(-2.2, abs=0.01)
    assert words[-1] == "-2"
    assert figures(out)["code_error_lsb"] == pytest.approx(0.2, abs=0.01)


def test_edges_worst_level_first_or_last(tmp_path, capsys):
    later = [0.0, -1.0, -2.1, -2.1, -2.1, -2.1, 0.5, 1.4, 1.4, 1.4, 1.4, 1.4]
    _, first, _ = run_main(["edges", "--file", str(edges_run(tmp_path / "a.dat", EDGE_CODES, [1, 6], [-0.030, 0.015]))], capsys)
    _, last, _ = run_main(["edges", "--file", str(edges_run(tmp_path / "b.dat", later, [1, 6], [-0.030, 0.015]))], capsys)
    assert figures(first)["code_error_lsb"] == pytest.approx(0.2, abs=0.01)
    assert figures(last)["code_error_lsb"] == pytest.approx(0.4, abs=0.01)


def test_edges_swapped_rings_miss_by_the_whole_code(tmp_path, capsys):
    path = edges_run(tmp_path / "lunro.dat", EDGE_CODES, [1, 6], [-0.030, 0.015], swap=True)
    code, out, err = run_main(["edges", "--file", str(path)], capsys)
    assert code == 0, err
    assert figures(out)["code_error_lsb"] == pytest.approx(4.2, abs=0.01)


def test_edges_missing_ring_or_input_fails(tmp_path, capsys):
    for column in ("v(ckb)", "v(dv)"):
        path = edges_run(tmp_path / "lunro.dat", EDGE_CODES, [1, 6], [-0.030, 0.015], drop=column)
        code, out, err = run_main(["edges", "--file", str(path)], capsys)
        assert code != 0 and out == ""
        assert f"no column {column}" in err


def test_edges_level_without_four_samples_fails(tmp_path, capsys):
    path = edges_run(tmp_path / "lunro.dat", EDGE_CODES[:10], [1, 6], [-0.030, 0.015])
    code, out, err = run_main(["edges", "--file", str(path)], capsys)
    assert code != 0 and out == ""
    assert "whole samples, expected 4" in err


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
FINAL_A, FINAL_B = 36.3, 52.1
QUICK = {"A": (2.0, 50e-9), "B": (-2.0, 50e-9)}


def ring_wake_edges(enable, stop, final, excess, tau, offset=0.37):
    """Rising edges of a ring started at EN.

    Its count over [t, t + PERIOD] is final + excess * exp(-(t - EN) / tau),
    so that count is within 0.5 of final from tau * ln(2 * |excess|) on.
    """
    extra = excess / (tau * (1 - np.exp(-PERIOD / tau)))
    time = np.arange(0.0, stop - enable, 0.02e-9)
    phase = final / PERIOD * time + extra * tau * (1 - np.exp(-time / tau))
    numbers = np.arange(0, np.floor(phase[-1] - offset) + 1) + offset
    return enable + np.interp(numbers, phase, time)


def expected_settle(excess, tau):
    return tau * np.log(abs(excess) / 0.5) if abs(excess) > 0.5 else None


def wake_run(path, codes, valid, phases=((1.01e-6, None),), rings=None, end_sample=None,
             swap=False, drop=(), stop_ring=None, finals=None):
    """A run with EN high over each (enable, disable) phase and both rings running while it is.

    rings gives (excess, tau) for rings A and B, one dict a phase or one for all.
    """
    count = len(codes)
    rises = clock_rises(count + 2)
    end = rises[-1] if end_sample is None else rises[end_sample + 1] + PERIOD / 2 + 60e-9
    rings = rings if rings is not None else QUICK
    per_phase = rings if isinstance(rings, (list, tuple)) else [rings] * len(phases)
    finals = finals or [(FINAL_A, FINAL_B)] * len(phases)

    edges = {"A": [], "B": []}
    for number, ((enable, disable), shape, (final_a, final_b)) in enumerate(zip(phases, per_phase, finals)):
        stop = disable if disable is not None else end
        for side, final in (("A", final_a), ("B", final_b)):
            if stop_ring == (side, number):
                continue
            edges[side].append(ring_wake_edges(enable, stop, final, *shape[side]))
    high_at_start = phases[0][0] <= 0
    enable_events = [(t, HIGH) for t, _ in phases if t > 0] + [(t, 0.0) for _, t in phases if t is not None]

    names = ("v(ckb)", "v(cka)") if swap else ("v(cka)", "v(ckb)")
    columns = {"v(clk)": clock(rises), "v(en)": steps(HIGH if high_at_start else 0.0, enable_events)}
    for name, side in zip(names, ("A", "B")):
        columns[name] = ring(np.concatenate(edges[side]))
    columns.update(outputs(rises, codes, valid))
    for name in drop:
        del columns[name]
    return write_table(path, columns, end)


def test_wake_times_and_bad_valid_codes(tmp_path, capsys):
    path = wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID)
    code, out, err = run_main(["wake", "--file", str(path)], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["wake_us"] == pytest.approx(3.74, abs=1e-4)
    assert values["wake1_us"] == pytest.approx(3.74, abs=1e-4)
    assert values["valid_wake_us"] == pytest.approx(1.24, abs=1e-4)
    assert values["valid_bad_codes"] == 2
    assert comment(out, "# wake-up 1 final code")[0] == "-8,"


def test_wake_figures_direct():
    times = np.arange(30) * 1e-6
    codes = [5, 9, 2, 3, 2, 2, 1] + [2] * 23
    valid = [0, 1, 1, 0, 0, 1, 1] + [1] * 23
    figures = measure.wake_figures(times, codes, valid, 0.5e-6, final=2)
    assert figures["wake_us"] == pytest.approx(1.5)
    assert figures["valid_wake_us"] == pytest.approx(0.5)
    assert figures["valid_bad_codes"] == 1


def test_wake_final_is_the_last_four_codes():
    times = np.arange(40) * 1e-6
    assert measure.final_code(times, [0] * 36 + [2] * 4, 0.5e-6) == 2
    assert measure.final_code(times, [0] * 36 + [2] * 4, 34.5e-6) == 2
    assert measure.final_code(times, [0] * 36 + [-2, -3, -3, -2], 0.5e-6) == -3
    with pytest.raises(measure.MeasureError, match="3 codes"):
        measure.final_code(times, [2] * 40, 35.2e-6)


def test_wake_final_stops_at_until():
    times = np.arange(40) * 1e-6
    codes = [5] * 10 + [-6] * 30
    assert measure.final_code(times, codes, 0.5e-6, until=9.5e-6) == 5
    assert measure.final_code(times, codes, 0.5e-6) == -6
    with pytest.raises(measure.MeasureError, match="3 codes"):
        measure.final_code(times, codes, 0.5e-6, until=4.5e-6)


def test_wake_until_judges_the_first_wake_up_against_its_own_final():
    # first wake-up, power-down codes after until, second wake-up at another input
    first = [0, 4, 2, 3, 2, 2, 2, 2]
    down = [0, 0, 0, 0]
    second = [0, -9, -6] + [-7] * 20
    codes = first + down + second
    valid = [0, 0, 1, 1, 1, 1, 1, 1] + [0] * 4 + [0, 1, 1] + [1] * 20
    times = (np.arange(len(codes)) + 1) * 0.5e-6
    final = measure.final_code(times, codes, 0.26e-6, until=4.1e-6)
    figures = measure.wake_figures(times, codes, valid, 0.26e-6, final, until=4.1e-6)
    assert final == 2
    assert figures["wake_us"] == pytest.approx(1.5 - 0.26)
    assert figures["valid_bad_codes"] == 0
    assert list(figures["codes"]) == first
    second_final = measure.final_code(times, codes, 6.2e-6)
    figures = measure.wake_figures(times, codes, valid, 6.2e-6, second_final)
    assert second_final == -7
    assert figures["wake_us"] == pytest.approx(7.5 - 6.2)
    assert figures["valid_bad_codes"] == 1
    # the first wake-up judged to the end meets the second one's codes
    with pytest.raises(measure.MeasureError, match="last code -7"):
        measure.wake_figures(times, codes, valid, 0.26e-6, final)


def test_wake_until_before_any_code_fails():
    times = (np.arange(30) + 1) * 0.5e-6
    with pytest.raises(measure.MeasureError, match="no code"):
        measure.wake_figures(times, [2] * 30, [1] * 30, 1.0e-6, 2, until=1.2e-6)


def test_wake_fails_without_settled_codes(tmp_path, capsys):
    path = wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID, end_sample=4)
    code, _, err = run_main(["wake", "--file", str(path)], capsys)
    assert code != 0 and "2 codes put out" in err
    with pytest.raises(measure.MeasureError, match="not within 1 LSB"):
        measure.wake_figures(np.arange(20) * 1e-6, [0] * 10 + [3, -3] * 5, [1] * 20, 0.0, 0)


# settling from the ring edges

def step_ring(fast_until, fast_period, final_period, end):
    """Edges at fast_period up to fast_until, then at final_period; one edge lies on the change."""
    fast = np.arange(0.0, fast_until + fast_period / 2, fast_period)
    slow = fast_until + np.arange(1, round((end - fast_until) / final_period) + 1) * final_period
    return np.concatenate((fast, slow))


def test_settle_time_of_a_frequency_step():
    # 100 MHz to 80 MHz at 400 ns: a window from t counts 40 + 20 MHz * (400 ns - t)
    edges = step_ring(400e-9, 10e-9, 12.5e-9, 3e-6)
    assert measure.final_count(edges, 1e-6, 3e-6, PERIOD) == pytest.approx(40.0)
    early = step_ring(800e-9, 10e-9, 12.5e-9, 3e-6)
    assert measure.final_count(early, 0.0, 0.8e-6, PERIOD) == pytest.approx(50.0)
    settle, counts = measure.settle_time(edges, -1e-9, 3e-6, PERIOD, 40.0)
    assert settle == pytest.approx(376e-9, abs=1e-12)
    assert counts[0] == pytest.approx(48.0)
    times, counts = measure.sliding_counts(edges, -1e-9, 3e-6, PERIOD)
    assert np.interp(300e-9, times, counts) == pytest.approx(42.0)
    assert np.interp(399e-9, times, counts) == pytest.approx(40.02)

    # the same step from below, 66.7 MHz to 80 MHz, against a tighter tolerance
    edges = step_ring(300e-9, 15e-9, 12.5e-9, 3e-6)
    settle, _ = measure.settle_time(edges, -1e-9, 3e-6, PERIOD, 40.0, tolerance=0.2)
    assert settle == pytest.approx(300e-9 - 0.2 / (80e6 - 80e6 / 1.2) + 1e-9, abs=1e-12)


def test_settle_time_counts_from_the_first_edge_after_enable():
    edges = step_ring(0.0, 10e-9, 12.5e-9, 3e-6) + 40e-9
    settle, counts = measure.settle_time(edges, 10e-9, 3e-6, PERIOD, 40.0)
    assert settle == pytest.approx(30e-9, abs=1e-12)
    assert np.all(np.abs(counts - 40.0) < 1e-9)


def test_settle_time_fails_unsettled_or_short():
    edges = step_ring(2e-6, 10e-9, 12.5e-9, 2.4e-6)
    with pytest.raises(measure.MeasureError, match="still more than 0.5"):
        measure.settle_time(edges, 0.0, 2.4e-6, PERIOD, 40.0)
    with pytest.raises(measure.MeasureError, match="a sliding count needs"):
        measure.settle_time(edges[:30], 0.0, 2.4e-6, PERIOD, 40.0)
    with pytest.raises(measure.MeasureError, match="final count"):
        measure.final_count(edges, 2.3e-6, 2.4e-6, PERIOD)
    with pytest.raises(measure.MeasureError, match="final count"):
        measure.final_count(edges, 0.5e-6, 0.9e-6, PERIOD)


TWO_PHASES = ((0.51e-6, 4.0e-6), (6.49e-6, None))
TWO_CODES = [-8, -8, -7, -8, -8, -8] + [0] * 5 + [0, -4, -9, -8] + [-8] * 18
TWO_VALID = [0, 1, 1, 1, 1, 1] + [0] * 5 + [0, 0, 1, 1] + [1] * 18


def two_phase_run(path, codes=TWO_CODES, rings=None, **options):
    return wake_run(path, codes, TWO_VALID, phases=TWO_PHASES, rings=rings, **options)


def test_wake_settling_from_exponential_rings(tmp_path, capsys):
    first = {"A": (8.0, 100e-9), "B": (-4.0, 150e-9)}
    second = {"A": (6.0, 80e-9), "B": (3.0, 60e-9)}
    path = two_phase_run(tmp_path / "lunro.dat", rings=[first, second])
    code, out, err = run_main(["wake", "--file", str(path), "--phases", "2"], capsys)
    assert code == 0, err
    values = figures(out)

    settle1 = max(expected_settle(*first["A"]), expected_settle(*first["B"]))
    settle2 = max(expected_settle(*second["A"]), expected_settle(*second["B"]))
    assert settle1 == pytest.approx(0.312e-6, abs=1e-9)
    assert printed(out, "settle_us") == pytest.approx([settle1 * 1e6, settle2 * 1e6], abs=2e-3)
    assert float(comment(out, "# wake-up 1 ring A settles")[0]) == pytest.approx(expected_settle(*first["A"]) * 1e6, abs=2e-3)

    assert values["wake1_us"] == pytest.approx(0.74, abs=1e-4)
    assert values["wake2_us"] == pytest.approx(1.26, abs=1e-4)
    assert values["wake_us"] == pytest.approx(settle1 * 1e6 + 1.25, abs=2e-3)
    assert values["valid_bad_codes"] == 0
    final = comment(out, "# wake-up 1 final code")
    assert final[0] == "-8," and final[5] == "A" and final[7] == "B"
    assert float(final[6]) == pytest.approx(FINAL_A, abs=1e-3)
    assert float(final[8]) == pytest.approx(FINAL_B, abs=1e-3)
    assert "10.0 ns after a CLK rise" in out and "10.0 ns before a CLK rise" in out


def test_wake_phases_at_opposite_ends_have_their_own_finals(tmp_path, capsys):
    # the first wake-up at one end of the range, the second at the other
    codes = [-8, -8, -7, -8, -8, -8] + [0] * 5 + [0, 4, 9, 8] + [8] * 18
    rings = [{"A": (8.0, 100e-9), "B": (-4.0, 150e-9)}, {"A": (-3.0, 60e-9), "B": (6.0, 120e-9)}]
    finals = [(FINAL_A, FINAL_B), (FINAL_B, FINAL_A)]
    path = wake_run(tmp_path / "lunro.dat", codes, TWO_VALID, phases=TWO_PHASES, rings=rings, finals=finals)
    code, out, err = run_main(["wake", "--file", str(path), "--phases", "2"], capsys)
    assert code == 0, err

    first, second = comment(out, "# wake-up 1 final code"), comment(out, "# wake-up 2 final code")
    assert first[0] == "-8," and second[0] == "8,"
    assert float(first[6]) == pytest.approx(FINAL_A, abs=1e-3) and float(first[8]) == pytest.approx(FINAL_B, abs=1e-3)
    assert float(second[6]) == pytest.approx(FINAL_B, abs=1e-3) and float(second[8]) == pytest.approx(FINAL_A, abs=1e-3)
    expected = [max(expected_settle(*phase["A"]), expected_settle(*phase["B"])) * 1e6 for phase in rings]
    assert printed(out, "settle_us") == pytest.approx(expected, abs=2e-3)
    values = figures(out)
    assert values["wake2_us"] == pytest.approx(1.26, abs=1e-4)
    assert values["valid_bad_codes"] == 0


def test_wake_settling_worst_ring_in_either_order(tmp_path, capsys):
    rings = {"A": (8.0, 100e-9), "B": (-1.0, 40e-9)}
    code, straight, err = run_main(["wake", "--file", str(two_phase_run(tmp_path / "a.dat", rings=rings))], capsys)
    assert code == 0, err
    code, swapped, err = run_main(["wake", "--file", str(two_phase_run(tmp_path / "b.dat", rings=rings, swap=True))], capsys)
    assert code == 0, err

    slow = expected_settle(*rings["A"]) * 1e6
    assert printed(straight, "settle_us") == pytest.approx([slow, slow], abs=2e-3)
    assert printed(swapped, "settle_us") == pytest.approx([slow, slow], abs=2e-3)
    assert float(comment(straight, "# wake-up 1 ring A settles")[0]) == pytest.approx(slow, abs=2e-3)
    assert float(comment(swapped, "# wake-up 1 ring B settles")[0]) == pytest.approx(slow, abs=2e-3)
    assert float(comment(swapped, "# wake-up 1 final code")[6]) == pytest.approx(FINAL_B, abs=1e-3)


def test_wake_settling_worst_phase_in_either_order(tmp_path, capsys):
    slow = {"A": (8.0, 120e-9), "B": (2.0, 60e-9)}
    quick = {"A": (2.0, 60e-9), "B": (2.0, 60e-9)}
    results = []
    for name, order in (("a.dat", [slow, quick]), ("b.dat", [quick, slow])):
        code, out, err = run_main(["wake", "--file", str(two_phase_run(tmp_path / name, rings=order))], capsys)
        assert code == 0, err
        results.append((figures(out), printed(out, "settle_us")))
    expected = expected_settle(*slow["A"]) * 1e6
    quick_settle = expected_settle(*quick["A"]) * 1e6
    assert results[0][1] == pytest.approx([expected, quick_settle], abs=2e-3)
    assert results[1][1] == pytest.approx([quick_settle, expected], abs=2e-3)
    results = [values for values, _ in results]
    assert results[0]["wake_us"] == pytest.approx(expected + 1.25, abs=2e-3)


def test_wake_is_the_worst_of_phases_and_settling(tmp_path, capsys):
    late_first = [-3, -2, -5, -8] + TWO_CODES[4:]
    late_second = TWO_CODES[:11] + [0, -4, -2, -5, -8] + [-8] * 17
    cases = {"first": (late_first, 2.24), "second": (late_second, 2.26), "neither": (TWO_CODES, None)}
    for name, (codes, expected) in cases.items():
        code, out, err = run_main(["wake", "--file", str(two_phase_run(tmp_path / f"{name}.dat", codes=codes))], capsys)
        assert code == 0, err
        values = figures(out)
        if expected is None:
            expected = max(printed(out, "settle_us")) + 1.25
            assert values["wake_us"] > max(values["wake1_us"], values["wake2_us"])
        assert values["wake_us"] == pytest.approx(expected, abs=1e-4), name


def test_wake_counts_bad_valid_codes_in_both_phases(tmp_path, capsys):
    valid = list(TWO_VALID)
    codes = [-3] + TWO_CODES[1:]
    valid[0] = 1
    valid[12] = 1
    path = wake_run(tmp_path / "lunro.dat", codes, valid, phases=TWO_PHASES)
    code, out, err = run_main(["wake", "--file", str(path)], capsys)
    assert code == 0, err
    assert figures(out)["valid_bad_codes"] == 2
    assert out.count("valid_bad_codes =") == 1 and out.count("\nwake_us =") == 1


def test_wake_fails_on_missing_or_broken_ring_and_enable(tmp_path, capsys):
    cases = {
        "no_en": ({"drop": ["v(en)"]}, "no column v(en)"),
        "no_ckb": ({"drop": ["v(ckb)"]}, "no column v(ckb)"),
        "stopped_first": ({"stop_ring": ("B", 0)}, "wake-up 1 at 5.1e-07 s, ring B: 0 ring edges"),
        "stopped_last": ({"stop_ring": ("A", 1)}, "wake-up 2 at 6.49e-06 s, ring A: 0 ring edges from 7.99e-06 s"),
        "unsettled": ({"rings": {"A": (40.0, 800e-9), "B": (2.0, 50e-9)}}, "still more than 0.5"),
    }
    for name, (options, message) in cases.items():
        path = two_phase_run(tmp_path / f"{name}.dat", **options)
        code, out, err = run_main(["wake", "--file", str(path)], capsys)
        assert code != 0 and out == "" and message in err, name


def test_wake_fails_on_nan_in_a_ring(tmp_path, capsys):
    path = two_phase_run(tmp_path / "lunro.dat")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    fields = lines[len(lines) // 2].split()
    fields[header.index("v(cka)")] = "nan"
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run_main(["wake", "--file", str(path)], capsys)
    assert code != 0 and out == "" and "v(cka) holds nan" in err


def test_wake_needs_settled_power_down_and_long_phases(tmp_path, capsys):
    short = ((0.51e-6, 4.0e-6), (5.49e-6, None))
    path = wake_run(tmp_path / "short.dat", TWO_CODES, TWO_VALID, phases=short)
    code, _, err = run_main(["wake", "--file", str(path)], capsys)
    assert code != 0 and "1.49 us of power-down" in err
    code, out, err = run_main(["wake", "--file", str(path), "--min-powerdown", "1.4u"], capsys)
    assert code == 0, err

    path = wake_run(tmp_path / "high.dat", TWO_CODES, TWO_VALID, phases=((0.0, 3.0e-6), (5.49e-6, None)))
    code, _, err = run_main(["wake", "--file", str(path)], capsys)
    assert code != 0 and "high at the start" in err

    path = wake_run(tmp_path / "brief.dat", TWO_CODES, TWO_VALID, phases=((0.51e-6, 3.0e-6), (6.49e-6, None)))
    code, _, err = run_main(["wake", "--file", str(path)], capsys)
    assert code != 0 and "wake-up 1 at 5.1e-07 s: 2 codes put out" in err

    path = two_phase_run(tmp_path / "two.dat")
    code, _, err = run_main(["wake", "--file", str(path), "--phases", "3"], capsys)
    assert code != 0 and "2 wake-ups, expected 3" in err


# restorer

TAP_PERIOD = 10e-9


def tap_edges(count=31, start=100e-9):
    return start + TAP_PERIOD * np.arange(count)


def test_restored_clock_at_any_lag_has_no_errors():
    taps = tap_edges()
    for lag in (0.3e-9, 3e-9, 9.7e-9):
        missed, extra, periods = measure.clock_edge_errors(taps, taps + lag)
        assert (missed, extra) == (0, 0) and periods >= 28


def test_restored_clock_missed_and_extra_edges_are_counted():
    taps = tap_edges()
    clock = taps + 3e-9
    assert measure.clock_edge_errors(taps, np.delete(clock, [10, 20]))[:2] == (2, 0)
    assert measure.clock_edge_errors(taps, np.sort(np.append(clock, clock[15] + 1e-9)))[:2] == (0, 1)
    missed, extra, periods = measure.clock_edge_errors(taps, np.empty(0))
    assert missed == periods and extra == 0 and periods >= 29


def test_restored_clock_needs_tap_edges():
    with pytest.raises(measure.MeasureError):
        measure.clock_edge_errors(tap_edges(3), tap_edges(3) + 1e-9)


def restorer_run(path, stopped=None):
    """Taps from 0.6 to 1.8 V and clocks 2 ns behind them on a 1.62 V VDDD; stopped names a clock that stops at 1 us."""
    columns, end = {}, 2e-6
    for ring, period in (("a", 9e-9), ("b", 11e-9)):
        taps = np.arange(5e-9, end, period)
        columns[f"v(t{ring}1)"] = [(t, 0.6 + v) for t, v in square(taps, taps + period / 2, high=1.2)]
        clock = taps + 2e-9
        if ring == stopped:
            clock = clock[clock < 1e-6]
        columns[f"v(ck{ring}_r)"] = square(clock, clock + period / 2, high=1.62)
    columns["v(vddd)"] = [(0.0, 1.62), (end, 1.62)]
    write_table(path, columns, end)
    return ["restorer", "--file", str(path), "--window", "-240", "0.4u", "0.9u", "--window", "225", "1.4u", "1.9u"]


def test_restorer_reads_each_ring_at_each_input(tmp_path, capsys):
    code, out, err = run_main(restorer_run(tmp_path / "lunro.dat"), capsys)
    assert code == 0, err
    assert [line for line in out.splitlines() if line.startswith("edge_errors")] == ["edge_errors = 0"] * 4
    assert "clock low and high 0.000 V 1.620 V" in out


@pytest.mark.parametrize("stopped, errors", [("a", ["0", "0", "54", "0"]), ("b", ["0", "0", "0", "45"])])
def test_restorer_stopped_clock_misses_its_ring_edges(tmp_path, capsys, stopped, errors):
    code, out, err = run_main(restorer_run(tmp_path / "lunro.dat", stopped), capsys)
    assert code == 0, err
    assert [line.split()[-1] for line in out.splitlines() if line.startswith("edge_errors")] == errors


def test_restorer_fails_on_a_stopped_ring_or_missing_column(tmp_path, capsys):
    arguments = restorer_run(tmp_path / "lunro.dat") + ["--column", "tap_a=v(vddd)"]
    code, out, err = run_main(arguments, capsys)
    assert code != 0 and out == "" and "ring has stopped" in err
    code, out, err = run_main(restorer_run(tmp_path / "lunro.dat") + ["--column", "clock_b=v(ckc_r)"], capsys)
    assert code != 0 and out == "" and "no column v(ckc_r)" in err


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run_main(["wake", "--file", str(tmp_path / "none.dat")], capsys)
    assert code != 0 and out == "" and "no such file" in err


def test_missing_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, err = run_main(["wake"], capsys)
    assert code != 0 and "SIGNOFF_DIR" in err


def test_missing_column_fails(capsys):
    code, out, err = run_main(["convert", "--file", str(CASES / "no_dv.dat")], capsys)
    assert code != 0 and out == "" and "no column v(dv)" in err


def test_garbled_number_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "garbled.dat")], capsys)
    assert code != 0 and out == "" and "line 4, column v(clk)" in err


def test_nan_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "nan.dat")], capsys)
    assert code != 0 and out == "" and "v(code3) holds nan" in err


def test_flat_clock_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "no_clock.dat")], capsys)
    assert code != 0 and out == "" and "clock is missing" in err


def test_one_clock_edge_fails(capsys):
    code, out, err = run_main(["wake", "--file", str(CASES / "one_edge.dat")], capsys)
    assert code != 0 and out == "" and "1 rising edges" in err


def test_ring_without_edges_fails(tmp_path, capsys):
    arguments = ripple_run(tmp_path / "lunro.dat", [0.1, 0.1], [0.1, 0.1])
    arguments += ["--column", "cka=v(code4)"]
    code, out, err = run_main(arguments, capsys)
    assert code != 0 and out == "" and "v(code4)" in err


def test_command_line_reads_signoff_dir(tmp_path):
    wake_run(tmp_path / "lunro.dat", WAKE_CODES, WAKE_VALID)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "wake"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "wake_us = 3.7400" in result.stdout.splitlines()

    os.remove(tmp_path / "lunro.dat")
    result = subprocess.run([sys.executable, str(SCRIPT), "wake"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == "" and "no such file" in result.stderr
