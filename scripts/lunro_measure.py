#!/usr/bin/env python3
"""Figures of the lunro benches from the waveform table that ngspice writes with wrdata."""

import argparse
import math
import os
import re
import sys
import warnings

import numpy as np

LSB_VOLTS = 0.015
CODE_MIN = -16
CODE_MAX = 15
CODE_BITS = 5
CODES_PER_LEVEL = 4
FINAL_CODES = 4
SETTLE_SECONDS = 1.5e-6
MIN_POWERDOWN_SECONDS = 2e-6

# Each ring within a quarter LSB of its final count: one LSB is two counts of
# the difference, so half a count a ring.
RING_TOLERANCE_COUNTS = 0.5
WAKE_MARGIN_PERIODS = 2.5

# A tap that swings less than this has a stopped ring behind it.
MIN_TAP_SWING_VOLTS = 0.3

# A digital column whose peak stays below this never went high.
MIN_HIGH_VOLTS = 0.5

# fractions of a column's high level
HYSTERESIS = 0.1
CLEAN_LOW = 0.3
CLEAN_HIGH = 0.7

COLUMNS = {
    "clk": "v(clk)",
    "en": "v(en)",
    "cka": "v(cka)",
    "ckb": "v(ckb)",
    "valid": "v(valid)",
    "dv": "v(dv)",
    "tap_a": "v(ta1)",
    "tap_b": "v(tb1)",
    "clock_a": "v(cka_r)",
    "clock_b": "v(ckb_r)",
    "vddd": "v(vddd)",
    **{f"code{bit}": f"v(code{bit})" for bit in range(CODE_BITS)},
}
CODE_KEYS = [f"code{bit}" for bit in range(CODE_BITS)]
OUTPUT_KEYS = CODE_KEYS + ["valid"]


class MeasureError(Exception):
    pass


# table

def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
    if not header:
        raise MeasureError(f"{path}: empty file, expected a header line of column names")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is '{header[0]}', expected 'time' (set wr_vecnames and wr_singlescale)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise MeasureError(garbled_cell(path, header)) from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} rows of data, expected a transient")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} numbers a row under {len(header)} column names")

    table = {}
    for index, name in enumerate(header):
        table.setdefault(name.lower(), data[:, index])
    check_finite(path, "time", table["time"])
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return table


def garbled_cell(path, header):
    with open(path) as stream:
        next(stream)
        for row, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                return f"{path}: line {row} has {len(fields)} fields under {len(header)} column names"
            for name, field in zip(header, fields):
                try:
                    float(field)
                except ValueError:
                    return f"{path}: line {row}, column {name}: '{field}' is not a number"
    return f"{path}: the table can't be read as numbers"


def check_finite(path, name, values):
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise MeasureError(f"{path}: column {name} holds {values[bad[0]]} at line {bad[0] + 2}")


class Run:
    """Columns of one bench run, looked up by name, with their logic thresholds."""

    def __init__(self, path, names=None, threshold=None):
        self.path = path
        self.table = read_table(path)
        self.names = dict(COLUMNS)
        self.names.update(names or {})
        self.given_threshold = threshold
        self.checked = set()
        self.highs = {}

    @property
    def time(self):
        return self.table["time"]

    def column(self, key):
        name = self.names.get(key, key)
        values = self.table.get(name.lower())
        if values is None:
            shown = " ".join(self.table)
            raise MeasureError(f"{self.path}: no column {name} (columns: {shown})")
        if key not in self.checked:
            check_finite(self.path, name, values)
            self.checked.add(key)
        return values

    def high(self, key):
        """Observed high level, or for an output that never goes high, the highest of its group."""
        if self.given_threshold is not None:
            return 2 * self.given_threshold
        if key not in self.highs:
            self.highs[key] = self.fallback_high(key)
        return self.highs[key]

    def fallback_high(self, key):
        own = high_level(self.time, self.column(key))
        if own is not None:
            return own

        # A CODE bit can sit low for a whole run, so it borrows the level of the other outputs.
        if key in OUTPUT_KEYS:
            for group in ([other for other in OUTPUT_KEYS if other != key], ["clk"]):
                levels = [high_level(self.time, self.column(other)) for other in group if self.has(other)]
                levels = [level for level in levels if level is not None]
                if levels:
                    return max(levels)
        raise MeasureError(f"{self.path}: column {self.names.get(key, key)} never goes high")

    def has(self, key):
        return self.names.get(key, key).lower() in self.table

    def edges(self, key, rising=True):
        high = self.high(key)
        return crossings(self.time, self.column(key), high / 2, rising, HYSTERESIS * high)

    def clock(self):
        name = self.names["clk"]
        values = self.column("clk")
        if self.given_threshold is None and high_level(self.time, values) is None:
            raise MeasureError(f"{self.path}: {name} never goes high, the clock is missing")
        rises = self.edges("clk", rising=True)
        falls = self.edges("clk", rising=False)
        if rises.size < 2:
            raise MeasureError(f"{self.path}: {name} has {rises.size} rising edges, the clock is missing")
        return rises, falls

    def ring(self, key):
        edges = self.edges(key)
        if edges.size < 2:
            raise MeasureError(f"{self.path}: {self.names[key]} has {edges.size} rising edges")
        return edges


def high_level(time, values):
    """Median over time of the upper half of a digital column, or None if it never goes high.

    The median is weighted by time because ngspice crowds its time points onto
    the edges, where a plain median of the points would read low.
    """
    peak = float(np.max(values))
    if peak < MIN_HIGH_VOLTS:
        return None
    return time_median(time, values, values > peak / 2)


def time_median(time, values, chosen):
    """Median over time of the chosen points of a column."""
    levels = values[chosen]
    weights = np.gradient(time)[chosen]
    order = np.argsort(levels, kind="stable")
    cumulative = np.cumsum(weights[order])
    return float(levels[order][np.searchsorted(cumulative, cumulative[-1] / 2)])


# edges and phase

def crossings(time, values, threshold, rising=True, hysteresis=0.0):
    """Threshold crossing times, interpolated between samples.

    After a crossing the signal must return past the threshold by the hysteresis
    before the next one counts, so ringing on a slow edge gives one edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not rising:
        values, threshold = -values, -threshold

    above = values >= threshold
    candidates = np.flatnonzero(~above[:-1] & above[1:])
    if candidates.size == 0:
        return np.empty(0)

    if hysteresis > 0:
        armed = values < threshold - hysteresis
        armed[0] = values[0] < threshold
        last_armed = np.maximum.accumulate(np.where(armed, np.arange(values.size), -1))
        arming = last_armed[candidates]
        first = np.concatenate(([True], arming[1:] != arming[:-1]))
        candidates = candidates[first & (arming >= 0)]

    start, stop = time[candidates], time[candidates + 1]
    low, high = values[candidates], values[candidates + 1]
    return start + (threshold - low) * (stop - start) / (high - low)


def rising_edges(time, values, threshold, hysteresis=0.0):
    return crossings(time, values, threshold, True, hysteresis)


def falling_edges(time, values, threshold, hysteresis=0.0):
    return crossings(time, values, threshold, False, hysteresis)


def ring_phase(edges, times):
    """Rising edges before each time plus the fraction of the period under way."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if edges.size < 2:
        raise MeasureError(f"{edges.size} ring edges, at least 2 are needed for a phase")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise MeasureError(
            f"ring edges from {edges[0]:.6g} s to {edges[-1]:.6g} s don't cover "
            f"{times.min():.6g} s to {times.max():.6g} s")
    last = np.clip(np.searchsorted(edges, times, side="right") - 1, 0, edges.size - 2)
    fraction = (times - edges[last]) / (edges[last + 1] - edges[last])
    return last + 1 + fraction


def unquantised_codes(clock_rises, edges_a, edges_b):
    """Code of each sample between consecutive clock rises, in LSB, before rounding."""
    phase_a = np.diff(ring_phase(edges_a, clock_rises))
    phase_b = np.diff(ring_phase(edges_b, clock_rises))
    return (phase_a - phase_b) / 2


# code read-out

def read_codes(run, rises, falls, delay, valid=False):
    """Code of each sample, read a delay after the CLK falling edge that puts it out.

    Returns a dict of arrays: sample, output_time, code and clean_code, with
    valid and clean_valid when asked for.
    """
    last_rise = np.searchsorted(rises, falls, side="left") - 1
    read_time = falls + delay
    keep = (last_rise >= 1) & (read_time <= run.time[-1])
    falls, last_rise, read_time = falls[keep], last_rise[keep], read_time[keep]

    def read(key):
        high = run.high(key)
        values = np.interp(read_time, run.time, run.column(key))
        clean = (values <= CLEAN_LOW * high) | (values >= CLEAN_HIGH * high)
        return values > high / 2, clean

    code = np.zeros(falls.size, dtype=int)
    clean_code = np.ones(falls.size, dtype=bool)
    for bit, key in enumerate(CODE_KEYS):
        level, clean = read(key)
        code += level.astype(int) << bit
        clean_code &= clean
    code = np.where(code >= 1 << (CODE_BITS - 1), code - (1 << CODE_BITS), code)

    codes = {"sample": last_rise - 1, "output_time": falls, "code": code, "clean_code": clean_code}
    if valid:
        codes["valid"], codes["clean_valid"] = read("valid")
    return codes


def round_half_away(value):
    value = round(float(value), 9)
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def ideal_code(level_volts):
    return min(max(round_half_away(level_volts / LSB_VOLTS), CODE_MIN), CODE_MAX)


# convert

def sample_levels(time, dv, rises, flat_volts):
    """Mean input over each sample, and whether the input stays flat over it."""
    levels = np.empty(rises.size - 1)
    flat = np.empty(rises.size - 1, dtype=bool)
    bounds = np.searchsorted(time, rises, side="right")
    for k in range(rises.size - 1):
        inside = dv[bounds[k]:bounds[k + 1]]
        values = np.concatenate((np.interp(rises[k:k + 2], time, dv), inside))
        flat[k] = values.max() - values.min() <= flat_volts
        levels[k] = values.mean()
    return levels, flat


def convert_levels(levels, flat, flat_volts):
    """The sample that spans each input step, and up to four samples after it."""
    steps = []
    for k in range(levels.size):
        if k > 0 and flat[k] and flat[k - 1] and abs(levels[k] - levels[k - 1]) > flat_volts:
            raise MeasureError(f"the input steps at the CLK rising edge between samples {k - 1} and {k}, so no sample spans it")
        if flat[k] or (k > 0 and not flat[k - 1]):
            continue
        if k + 1 < levels.size and not flat[k + 1]:
            raise MeasureError(f"the input step in sample {k} runs into sample {k + 1}")
        used = []
        for j in range(k + 1, min(k + 1 + CODES_PER_LEVEL, levels.size)):
            if not flat[j]:
                break
            used.append(j)
        steps.append((k, used))
    return steps


def input_steps(run, rises, flat_volts, expected_levels):
    levels, flat = sample_levels(run.time, run.column("dv"), rises, flat_volts)
    steps = convert_levels(levels, flat, flat_volts)
    if not steps:
        raise MeasureError(f"{run.path}: no input step inside a sample, so no level to convert")
    if expected_levels is not None and len(steps) != expected_levels:
        raise MeasureError(f"{run.path}: {len(steps)} input levels, expected {expected_levels}")
    return levels, steps


def convert(run, delay, require_valid, flat_volts, expected_levels):
    rises, falls = run.clock()
    levels, steps = input_steps(run, rises, flat_volts, expected_levels)

    codes = read_codes(run, rises, falls, delay, valid=require_valid)
    by_sample = {sample: index for index, sample in enumerate(codes["sample"])}

    lines, worst = [], 0.0
    for dropped, used in steps:
        level_mv = levels[used[0] if used else dropped] * 1e3
        where = f"level {level_mv:g} mV after the step in sample {dropped}"
        found = [by_sample[k] for k in used if k in by_sample]
        if len(found) < CODES_PER_LEVEL:
            raise MeasureError(f"{run.path}: {where} has {len(found)} codes, expected {CODES_PER_LEVEL}")
        for index in found:
            if not codes["clean_code"][index]:
                raise MeasureError(f"{run.path}: {where}: a CODE bit is not at a clean logic level at {codes['output_time'][index] + delay:.6g} s")
            if require_valid and not codes["clean_valid"][index]:
                raise MeasureError(f"{run.path}: {where}: VALID is not at a clean logic level at {codes['output_time'][index] + delay:.6g} s")
            if require_valid and not codes["valid"][index]:
                raise MeasureError(f"{run.path}: {where}: VALID is low on the code put out at {codes['output_time'][index]:.6g} s")

        values = codes["code"][found]
        level_volts = float(np.mean(levels[used]))
        ideal = ideal_code(level_volts)
        mean = float(values.mean())
        worst = max(worst, abs(mean - ideal))
        shown = " ".join(str(value) for value in values)
        lines.append(f"# level_mv = {round(level_volts * 1e3, 2):g} codes = {shown} mean = {mean:.2f} ideal = {ideal}")

    lines.append(f"code_error_lsb = {worst:.3f}")
    return lines


def edge_codes(run, flat_volts, expected_levels):
    """Mean unquantised code of the four samples after each input step, from the ring edges alone."""
    rises, _ = run.clock()
    levels, steps = input_steps(run, rises, flat_volts, expected_levels)
    edges_a, edges_b = run.ring("cka"), run.ring("ckb")

    lines, worst = [], 0.0
    for dropped, used in steps:
        level_volts = float(np.mean(levels[used])) if used else float(levels[dropped])
        where = f"level {level_volts * 1e3:g} mV after the step in sample {dropped}"
        if len(used) < CODES_PER_LEVEL:
            raise MeasureError(f"{run.path}: {where} has {len(used)} whole samples, expected {CODES_PER_LEVEL}")
        try:
            codes = unquantised_codes(rises[used[0]:used[-1] + 2], edges_a, edges_b)
        except MeasureError as error:
            raise MeasureError(f"{run.path}: {where}: {error}") from None
        ideal = ideal_code(level_volts)
        mean = float(codes.mean())
        worst = max(worst, abs(mean - ideal))
        shown = " ".join(f"{value:+.3f}" for value in codes)
        lines.append(f"# level_mv = {round(level_volts * 1e3, 2):g} unquantised = {shown} mean = {mean:.3f} ideal = {ideal}")

    lines.append(f"code_error_lsb = {worst:.3f}")
    return lines


# ripple

def section_samples(rises, start, stop):
    return np.flatnonzero((rises[:-1] >= start) & (rises[1:] <= stop))


def ripple_shift(reference, phase0, phase90):
    """Per-sample shifts from the reference mean, and the worst combined shift."""
    reference, phase0, phase90 = (np.asarray(values, dtype=float) for values in (reference, phase0, phase90))
    for name, values in (("reference", reference), ("phase0", phase0), ("phase90", phase90)):
        if values.size < 2:
            raise MeasureError(f"the {name} section holds {values.size} samples, at least 2 are needed")
    if phase0.size != phase90.size:
        raise MeasureError(f"the ripple sections hold {phase0.size} and {phase90.size} samples, they must be equal")
    mean = float(reference.mean())
    shift0, shift90 = phase0 - mean, phase90 - mean
    return mean, shift0, shift90, float(np.max(np.hypot(shift0, shift90)))


def ripple(run, delay, windows, by_index):
    rises, falls = run.clock()
    sections = {}
    for name, (start, stop) in windows.items():
        if by_index:
            if start != int(start) or stop != int(stop) or not 0 <= start <= stop <= rises.size - 2:
                raise MeasureError(f"{run.path}: the {name} section {start:g} to {stop:g} is not a range of samples 0 to {rises.size - 2}")
            sections[name] = np.arange(int(start), int(stop) + 1)
        else:
            sections[name] = section_samples(rises, start, stop)

    unquantised = {}
    edges_a, edges_b = run.ring("cka"), run.ring("ckb")
    for name, samples in sections.items():
        if samples.size < 2:
            raise MeasureError(f"{run.path}: the {name} section holds {samples.size} samples, at least 2 are needed")
        try:
            unquantised[name] = unquantised_codes(rises[samples[0]:samples[-1] + 2], edges_a, edges_b)
        except MeasureError as error:
            raise MeasureError(f"{run.path}: {name} section: {error}") from None
    mean, shift0, shift90, worst = ripple_shift(unquantised["reference"], unquantised["phase0"], unquantised["phase90"])

    codes = read_codes(run, rises, falls, delay)
    by_sample = {sample: index for index, sample in enumerate(codes["sample"])}

    def code_text(sample):
        index = by_sample.get(sample)
        if index is None:
            return "-"
        if not codes["clean_code"][index]:
            return "x"
        return str(codes["code"][index])

    lines = []
    for name, samples in sections.items():
        span = f"{rises[samples[0]] * 1e6:.4f} to {rises[samples[-1] + 1] * 1e6:.4f} us"
        lines.append(f"# {name} samples {samples[0]} to {samples[-1]}, {span}")
        lines.append(f"# {name} unquantised_lsb " + " ".join(f"{value:+.3f}" for value in unquantised[name]))
        if name == "reference":
            lines.append(f"# reference mean_lsb {mean:+.4f}")
        else:
            shifts = shift0 if name == "phase0" else shift90
            lines.append(f"# {name} shift_lsb " + " ".join(f"{value:+.3f}" for value in shifts))
        lines.append(f"# {name} codes " + " ".join(code_text(sample) for sample in samples))
    lines.append(f"code_shift_lsb = {worst:.3f}")
    return lines


# wake

def enable_phases(run, min_powerdown, expected=None):
    """Each EN high interval as (enable, until), until None for one that lasts to the end.

    A wake-up must start from a settled power-down: the operating point at the
    start of the run, or EN low for at least min_powerdown.
    """
    name = run.names["en"]
    high = run.high("en")
    if run.column("en")[0] > high / 2:
        raise MeasureError(f"{run.path}: {name} is high at the start of the run, so the first wake-up is not from power-down")
    rises, falls = run.edges("en", rising=True), run.edges("en", rising=False)
    if rises.size == 0:
        raise MeasureError(f"{run.path}: {name} never rises, so the run holds no wake-up")

    phases = []
    for enable in rises:
        before, after = falls[falls < enable], falls[falls > enable]
        if before.size and enable - before[-1] < min_powerdown:
            raise MeasureError(
                f"{run.path}: {name} rises at {enable:.6g} s after {(enable - before[-1]) * 1e6:.4g} us of power-down, "
                f"at least {min_powerdown * 1e6:g} us are needed for a settled power-down")
        phases.append((float(enable), float(after[0]) if after.size else None))
    if expected is not None and len(phases) != expected:
        raise MeasureError(f"{run.path}: {len(phases)} wake-ups, expected {expected}")
    return phases


def final_code(output_times, codes, enable_time, until=None):
    """Rounded mean of the last codes of a wake-up, put out before until."""
    output_times = np.asarray(output_times, dtype=float)
    codes = np.asarray(codes, dtype=int)
    settled = output_times >= enable_time + SETTLE_SECONDS
    if until is not None:
        settled &= output_times <= until
    if settled.sum() < FINAL_CODES:
        raise MeasureError(
            f"{settled.sum()} codes put out from {SETTLE_SECONDS * 1e6:g} us after EN, "
            f"expected at least {FINAL_CODES} for the final code")
    return round_half_away(codes[settled][-FINAL_CODES:].mean())


def wake_figures(output_times, codes, valid, enable_time, final, until=None):
    """Wake time, VALID wake time and bad VALID codes of one wake-up, against the final code."""
    output_times = np.asarray(output_times, dtype=float)
    codes = np.asarray(codes, dtype=int)
    valid = np.asarray(valid, dtype=bool)
    judged = output_times > enable_time
    if until is not None:
        judged &= output_times <= until
    if not judged.any():
        end = "the end" if until is None else f"{until:.6g} s"
        raise MeasureError(f"no code is put out between EN at {enable_time:.6g} s and {end}")
    output_times, codes, valid = output_times[judged], codes[judged], valid[judged]

    far = np.abs(codes - final) > 1
    if far[-1]:
        raise MeasureError(f"the last code {codes[-1]} is not within 1 LSB of the final code {final}")
    first_settled = int(np.flatnonzero(far)[-1]) + 1 if far.any() else 0
    if not valid.any():
        raise MeasureError("VALID is never high on a code after EN")

    return {
        "wake_us": (output_times[first_settled] - enable_time) * 1e6,
        "valid_wake_us": (output_times[np.argmax(valid)] - enable_time) * 1e6,
        "valid_bad_codes": int(np.sum(valid & far)),
        "codes": codes,
        "valid": valid,
    }


def final_count(edges, start, stop, period):
    """Mean ring count per period from start to stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2 or inside[-1] - inside[0] < period:
        raise MeasureError(f"{inside.size} ring edges from {start:.6g} s to {stop:.6g} s, too few for the final count")
    return (inside.size - 1) * period / (inside[-1] - inside[0])


def sliding_counts(edges, start, stop, period):
    """Ring count over [t, t + period] from interpolated edges, at every t where its slope changes.

    The phase is linear between edges, so the count is linear between these
    times and its extremes lie on them. Windows start at the first edge after
    start and end by the last edge before stop.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges <= stop)]
    if inside.size < 2 or inside[-1] - inside[0] < period:
        raise MeasureError(
            f"{inside.size} ring edges from {start:.6g} s to {stop:.6g} s, "
            f"a sliding count needs edges over at least {period * 1e9:g} ns")
    first, last = inside[0], inside[-1] - period
    times = np.concatenate((inside, inside - period))
    times = np.unique(times[(times >= first) & (times <= last)])
    number = np.arange(inside.size, dtype=float)
    counts = np.interp(times + period, inside, number) - np.interp(times, inside, number)
    return times, counts


def settle_time(edges, enable_time, stop, period, final, tolerance=RING_TOLERANCE_COUNTS):
    """Time from EN after which every sliding count stays within tolerance of final."""
    times, counts = sliding_counts(edges, enable_time, stop, period)
    off = np.abs(counts - final) > tolerance
    if off[-1]:
        raise MeasureError(
            f"the count per sample is {counts[-1]:.3f} at {times[-1]:.6g} s, "
            f"still more than {tolerance:g} from the final {final:.3f}")
    if not off.any():
        return times[0] - enable_time, counts

    k = int(np.flatnonzero(off)[-1])
    target = final + math.copysign(tolerance, counts[k] - final)
    fraction = (target - counts[k]) / (counts[k + 1] - counts[k])
    return times[k] + fraction * (times[k + 1] - times[k]) - enable_time, counts


def sample_counts(edges, rises, start, stop):
    """A ring's count over each CLK sample that lies wholly between its edges from start to stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges <= stop)]
    if inside.size < 2:
        return np.empty(0)
    bounds = rises[(rises >= inside[0]) & (rises <= inside[-1])]
    if bounds.size < 2:
        return np.empty(0)
    return np.diff(ring_phase(inside, bounds))


def clock_phase_text(enable_time, rises):
    before, after = rises[rises <= enable_time], rises[rises > enable_time]
    if before.size and (not after.size or enable_time - before[-1] <= after[0] - enable_time):
        return f"{(enable_time - before[-1]) * 1e9:.1f} ns after a CLK rise"
    if after.size:
        return f"{(after[0] - enable_time) * 1e9:.1f} ns before a CLK rise"
    return "with no CLK rise near"


def wake(run, delay, min_powerdown, expected_phases=None):
    rises, falls = run.clock()
    period = float(np.median(np.diff(rises)))
    codes = read_codes(run, rises, falls, delay, valid=True)
    phases = enable_phases(run, min_powerdown, expected_phases)

    output_times = codes["output_time"]
    judged = np.zeros(output_times.size, dtype=bool)
    for enable, until in phases:
        judged |= (output_times > enable) & (output_times <= (until if until is not None else np.inf))
    for label, key in (("a CODE bit", "clean_code"), ("VALID", "clean_valid")):
        unclean = np.flatnonzero(judged & ~codes[key])
        if unclean.size:
            raise MeasureError(f"{run.path}: {label} is not at a clean logic level at {output_times[unclean[0]] + delay:.6g} s")

    # Each wake-up is judged against the code and counts at its own end, since
    # the input may differ between them.
    rings = {"A": run.ring("cka"), "B": run.ring("ckb")}
    lines, wake_times, settle_times, valid_times, bad_codes = [], [], [], [], 0
    for number, (enable, until) in enumerate(phases, start=1):
        stop = until if until is not None else run.time[-1]
        where = f"{run.path}: wake-up {number} at {enable:.6g} s"
        try:
            final = final_code(output_times, codes["code"], enable, until)
            figures = wake_figures(output_times, codes["code"], codes["valid"], enable, final, until)
        except MeasureError as error:
            raise MeasureError(f"{where}: {error}") from None
        finals, settled = {}, {}
        for ring, edges in rings.items():
            try:
                finals[ring] = final_count(edges, enable + SETTLE_SECONDS, stop, period)
                settled[ring], _ = settle_time(edges, enable, stop, period, finals[ring])
            except MeasureError as error:
                raise MeasureError(f"{where}, ring {ring}: {error}") from None

        settle = max(settled.values())
        wake_times.append(figures["wake_us"])
        settle_times.append(settle * 1e6)
        valid_times.append(figures["valid_wake_us"])
        bad_codes += figures["valid_bad_codes"]

        lines.append(f"# wake-up {number}: EN at {enable * 1e6:.4f} us, {clock_phase_text(enable, rises)}, "
                     f"judged to {stop * 1e6:.4f} us")
        lines.append(f"# wake-up {number} final code {final}, final count per sample A {finals['A']:.3f} B {finals['B']:.3f}")
        lines.append(f"# wake-up {number} codes " + " ".join(str(code) for code in figures["codes"]))
        lines.append(f"# wake-up {number} valid " + " ".join(str(int(flag)) for flag in figures["valid"]))
        for ring, edges in rings.items():
            counts = sample_counts(edges, rises, enable, stop)
            lines.append(f"# wake-up {number} ring {ring} counts per sample " + " ".join(f"{count:.2f}" for count in counts))
            lines.append(f"# wake-up {number} ring {ring} settles {settled[ring] * 1e6:.4f} us after EN")
        lines.append(f"wake{number}_us = {figures['wake_us']:.4f}")
        lines.append(f"valid_wake{number}_us = {figures['valid_wake_us']:.4f}")
        lines.append(f"settle_us = {settle * 1e6:.4f}")

    # A code after EN at any other phase to CLK waits at most for the next CLK
    # rise, one sample and half a period to the output edge.
    bound = max(settle_times) + WAKE_MARGIN_PERIODS * period * 1e6
    lines.append(f"# worst settling plus {WAKE_MARGIN_PERIODS * period * 1e6:g} us: {bound:.4f} us")
    lines.append(f"wake_us = {max(max(wake_times), bound):.4f}")
    lines.append(f"valid_wake_us = {max(valid_times):.4f}")
    lines.append(f"valid_bad_codes = {bad_codes}")
    return lines


# restorer

def clock_edge_errors(tap_edges, clock_edges):
    """Missed and extra clock edges over the tap's whole periods, and the number of periods.

    Each tap period, shifted to centre on the clock's mean phase lag, must hold
    exactly one clock edge, so any lag of the restorer is allowed.
    """
    tap_edges = np.asarray(tap_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if tap_edges.size < 4:
        raise MeasureError(f"{tap_edges.size} tap edges, at least 4 are needed")
    clock_edges = clock_edges[(clock_edges >= tap_edges[0]) & (clock_edges <= tap_edges[-1])]
    phases = ring_phase(tap_edges, clock_edges) if clock_edges.size else np.empty(0)
    lag = 0.5
    if phases.size:
        angle = np.angle(np.mean(np.exp(2j * np.pi * phases)))
        lag = (angle / (2 * np.pi)) % 1

    first = int(np.ceil(1.5 - lag))
    last = int(np.floor(tap_edges.size - 0.5 - lag))
    periods = np.arange(first, last + 1)
    counts = np.array([np.sum(np.abs(phases - lag - period) < 0.5) for period in periods])
    missed = int(np.sum(counts == 0))
    extra = int(np.sum(np.maximum(counts - 1, 0)))
    return missed, extra, periods.size


def low_level(time, values, threshold):
    """Median over time of the part of a column below threshold, or None if it never goes there."""
    lower = values < threshold
    if not lower.any():
        return None
    return time_median(time, values, lower)


def restorer(run, windows):
    lines = []
    for label, start, stop in windows:
        inside = (run.time >= start) & (run.time <= stop)
        if inside.sum() < 3:
            raise MeasureError(f"{run.path}: the window {label} from {start:.6g} s to {stop:.6g} s holds no run")
        time = run.time[inside]
        supply = float(np.median(run.column("vddd")[inside]))
        for ring in ("a", "b"):
            tap = run.column(f"tap_{ring}")[inside]
            clock = run.column(f"clock_{ring}")[inside]
            swing = float(tap.max() - tap.min())
            name = f"ring {ring.upper()} at {label}"
            if swing < MIN_TAP_SWING_VOLTS:
                raise MeasureError(f"{run.path}: {name}: the tap swings {swing:.3f} V, so the ring has stopped")
            tap_edges = rising_edges(time, tap, float(tap.min()) + swing / 2, HYSTERESIS * swing)
            clock_edges = rising_edges(time, clock, supply / 2, HYSTERESIS * supply)
            try:
                missed, extra, periods = clock_edge_errors(tap_edges, clock_edges)
            except MeasureError as error:
                raise MeasureError(f"{run.path}: {name}: {error}") from None
            frequency = (tap_edges.size - 1) / (tap_edges[-1] - tap_edges[0])
            low = low_level(time, clock, supply / 2)
            high = high_level(time, clock) if clock.max() > supply / 2 else None
            levels = " ".join(f"{level:.3f} V" if level is not None else "none"
                              for level in (low, high))
            lines.append(f"# {name}: {frequency / 1e6:.2f} MHz, {periods} tap periods, "
                         f"{missed} clock edges missed, {extra} extra, clock low and high {levels}")
            lines.append(f"edge_errors = {missed + extra}")
    return lines


# command line

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?(s|v)?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def column_name(text):
    key, separator, name = text.partition("=")
    if not separator or key not in COLUMNS or not name:
        raise argparse.ArgumentTypeError(f"'{text}' is not KEY=NAME with KEY one of {' '.join(COLUMNS)}")
    return key, name


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--file", help="waveform table (default $SIGNOFF_DIR/lunro.dat)")
    common.add_argument("--threshold", type=spice_number, help="logic threshold in volts for every digital column (default half of each one's high level)")
    common.add_argument("--delay", type=spice_number, default=50e-9, help="read CODE and VALID this long after the CLK falling edge (default 50n)")
    common.add_argument("--column", type=column_name, action="append", default=[], metavar="KEY=NAME", help="column name for clk, en, cka, ckb, valid, code0 to code4 or dv")

    top = argparse.ArgumentParser(prog="lunro_measure.py", description="Figures of a lunro bench run.")
    kinds = top.add_subparsers(dest="kind", required=True)

    convert_parser = kinds.add_parser("convert", parents=[common], help="mean of four codes at each input level against round(dV / 15 mV)")
    convert_parser.add_argument("--no-valid", dest="require_valid", action="store_false", help="accept codes with VALID low")
    convert_parser.add_argument("--levels", type=int, help="fail unless the run holds exactly this many input levels")
    convert_parser.add_argument("--flat", type=spice_number, default=1e-4, help="input change in volts that counts as a step (default 0.1m)")

    edges_parser = kinds.add_parser("edges", parents=[common], help="mean unquantised code of four samples at each input level, from ring edges")
    edges_parser.add_argument("--levels", type=int, help="fail unless the run holds exactly this many input levels")
    edges_parser.add_argument("--flat", type=spice_number, default=1e-4, help="input change in volts that counts as a step (default 0.1m)")

    ripple_parser = kinds.add_parser("ripple", parents=[common], help="worst shift of the unquantised code under supply ripple")
    for name in ("reference", "phase0", "phase90"):
        ripple_parser.add_argument(f"--{name}", type=spice_number, nargs=2, required=True, metavar=("START", "STOP"))
    ripple_parser.add_argument("--by-index", action="store_true", help="read each pair as the first and last sample index")

    wake_parser = kinds.add_parser("wake", parents=[common], help="time from each EN rise to settled codes and ring counts")
    wake_parser.add_argument("--phases", type=int, help="fail unless EN rises exactly this many times")
    wake_parser.add_argument("--min-powerdown", type=spice_number, default=MIN_POWERDOWN_SECONDS, metavar="TIME", help="shortest power-down before a later wake-up (default 2u)")

    restorer_parser = kinds.add_parser("restorer", parents=[common], help="missed and extra restored clock edges against each ring's tap")
    restorer_parser.add_argument("--window", nargs=3, action="append", required=True,
                                 metavar=("LABEL", "START", "STOP"), help="a window to judge, named by its input")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        path = arguments.file
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set and no --file was given")
            path = os.path.join(folder, "lunro.dat")
        run = Run(path, dict(arguments.column), arguments.threshold)

        if arguments.kind == "convert":
            lines = convert(run, arguments.delay, arguments.require_valid, arguments.flat, arguments.levels)
        elif arguments.kind == "edges":
            lines = edge_codes(run, arguments.flat, arguments.levels)
        elif arguments.kind == "ripple":
            windows = {name: getattr(arguments, name) for name in ("reference", "phase0", "phase90")}
            lines = ripple(run, arguments.delay, windows, arguments.by_index)
        elif arguments.kind == "restorer":
            try:
                windows = [(label, spice_number(start), spice_number(stop)) for label, start, stop in arguments.window]
            except argparse.ArgumentTypeError as error:
                raise MeasureError(f"--window: {error}") from None
            lines = restorer(run, windows)
        else:
            lines = wake(run, arguments.delay, arguments.min_powerdown, arguments.phases)
    except MeasureError as error:
        print(f"lunro_measure {arguments.kind}: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
