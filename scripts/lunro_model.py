#!/usr/bin/env python3
"""lunro model bench: fit the real-number model to the transistors at a corner and compare."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lunro_measure import (  # noqa: E402
    LSB_VOLTS, MeasureError, read_table, ring_phase, rising_edges, check_finite)

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_SECONDS = 500e-9
WINDOWS_PER_LEVEL = 4
NINE_LEVELS_MV = (-240, -180, -120, -60, 0, 60, 120, 180, 225)
SWEEP_LEVELS_MV = tuple(range(-240, 226))
VDDA_NOMINAL = 1.8

# transistor run
LEVEL_WINDOW_SECONDS = 0.1e-6
FIT_WINDOW_SECONDS = 0.2e-6
SUPPLY_WINDOW_SECONDS = 0.35e-6
SUPPLY_STEP_VOLTS = 0.05
SUPPLY_LEVEL_MV = 210
SUPPLY_RAMP_SECONDS = 50e-9
STEP_SECONDS = 1e-9
TAIL_SECONDS = 50e-9
MAX_STEP = "0.1n"

# A staircase from the wake-up at -240 mV, each level with its settling time. A
# step settles with the rings' VG time constant (about 0.1 us), and what is left
# of it makes a level read as if it were nearer the level before. Each fit level
# at -x is therefore reached from below and its partner at +x from above, so that
# the lag cancels in the offset. The nine levels are all reached from below.
STAIRCASE = (
    ("level", -240, 1.0e-6), ("level", -180, 0.55e-6), ("fit", -150, 0.5e-6),
    ("level", -120, 0.45e-6), ("level", -60, 0.55e-6), ("fit", -45, 0.45e-6),
    ("level", 0, 0.5e-6), ("level", 60, 0.55e-6), ("fit", 45, 0.45e-6),
    ("level", 120, 0.55e-6), ("level", 180, 0.55e-6), ("fit", 150, 0.5e-6),
    ("level", 225, 0.55e-6), ("fit", SUPPLY_LEVEL_MV, 0.45e-6), ("supply", SUPPLY_LEVEL_MV, 0.3e-6),
)


class BenchError(Exception):
    pass


# schedule

class Segment:
    """One input level: dV and supply offset from start, counted from start + settle."""

    def __init__(self, name, dv_mv, supply_offset, start, settle, windows, window_seconds):
        self.name = name
        self.dv_mv = dv_mv
        self.supply_offset = supply_offset
        self.start = start
        self.window_start = start + settle
        self.window_seconds = window_seconds
        self.windows = windows
        self.stop = self.window_start + windows * window_seconds

    def window_edges(self):
        return self.window_start + self.window_seconds * np.arange(self.windows + 1)


def schedule():
    segments, time = [], 0.0
    for name, dv_mv, settle in STAIRCASE:
        if name == "level":
            window_seconds = LEVEL_WINDOW_SECONDS
        elif name == "supply" or dv_mv == SUPPLY_LEVEL_MV:
            window_seconds = SUPPLY_WINDOW_SECONDS
        else:
            window_seconds = FIT_WINDOW_SECONDS
        supply_offset = SUPPLY_STEP_VOLTS if name == "supply" else 0.0
        segment = Segment(name, dv_mv, supply_offset, time, settle, 1, window_seconds)
        segments.append(segment)
        time = segment.stop
    return segments


def pwl(points):
    return " ".join(f"{time:.4e} {value:.6g}" for time, value in points)


def sources(segments, vdd):
    dv = segments[0].dv_mv * 1e-3
    rail = vdd + segments[0].supply_offset
    dv_points, rail_points = [(0.0, dv)], [(0.0, rail)]
    for segment in segments:
        new_dv = segment.dv_mv * 1e-3
        new_rail = vdd + segment.supply_offset
        if new_dv != dv:
            dv_points += [(segment.start, dv), (segment.start + STEP_SECONDS, new_dv)]
        if new_rail != rail:
            rail_points += [(segment.start, rail), (segment.start + SUPPLY_RAMP_SECONDS, new_rail)]
        dv, rail = new_dv, new_rail
    return pwl(dv_points), pwl(rail_points)


# transistor run

def write_deck(run_dir, header, netlist, segments, vdd):
    dv_source, rail_source = sources(segments, vdd)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
        / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise BenchError(f"no standard-cell netlist {cells}")
    stop = segments[-1].stop + TAIL_SECONDS
    deck = run_dir / "rings.sp"
    deck.write_text(f"""lunro model bench: rings at the fit levels and the nine inputs
.include {header}
.include {netlist}
.include {cells}
.include {ROOT / 'benches' / 'model_rings.spice'}

vrail rail 0 pwl({rail_source})
vdv dv 0 pwl({dv_source})

.tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cka ckb
run
wrdata rings.dat v(cka) v(ckb)
rusage time
.endc
.end
""")
    return deck


def run_ngspice(run_dir, deck):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    log = run_dir / "rings.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"ngspice: {line.strip()} (see {log})")
    for line in text.splitlines():
        if "Total analysis time" in line:
            print(f"# ngspice {line.strip()}")
    return run_dir / "rings.dat"


def ring_edges(path, vddd, stop):
    table = read_table(path)
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {time[-1]:.4g} s, before the run's {stop:.4g} s")
    edges = {}
    for key, column in (("a", "v(cka)"), ("b", "v(ckb)")):
        if column not in table:
            raise BenchError(f"{path} has no column {column}")
        check_finite(path, column, table[column])
        edges[key] = rising_edges(time, table[column], vddd / 2, 0.1 * vddd)
        if edges[key].size and stop - edges[key][-1] > 0.1e-6:
            print(f"# ring {key.upper()} has no edge after {edges[key][-1] * 1e6:.3f} us, and counts as stopped from there")
    return edges


def phase(edges, times):
    """Ring phase in periods; after its last edge a ring has stopped and counts no more.

    The run is known to reach its end, so a restored clock without edges late in
    it is a ring or restorer that stopped, which the counters would read as no
    counts. Before its first edge a ring has not started, and that is an error.
    """
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if edges.size < 2:
        raise BenchError(f"{edges.size} ring edges, at least 2 are needed for a phase")
    late = times > edges[-1]
    result = np.empty(times.size)
    result[late] = edges.size
    if np.any(~late):
        result[~late] = ring_phase(edges, times[~late])
    return result


def segment_phases(segment, edges):
    times = segment.window_edges()
    return phase(edges["a"], times), phase(edges["b"], times)


def frequencies(segment, edges):
    """Both rings' mean frequencies over whole beats of their phase difference.

    If the rings pull each other, their phase difference advances unevenly
    within a beat. Between two whole-beat crossings any such pull cancels.
    """
    start, stop = segment.window_start, segment.stop
    inside = [edges[key][(edges[key] >= start) & (edges[key] <= stop)] for key in ("a", "b")]
    crossing = np.empty(0, dtype=int)
    if min(ring.size for ring in inside) >= 2:
        # Both phases are interpolated between edges of the window only, so that a
        # step after the window does not reach into it.
        first, last = max(ring[0] for ring in inside), min(ring[-1] for ring in inside)
        times = np.sort(np.concatenate(inside))
        times = times[(times >= first) & (times <= last)]
        phase_a, phase_b = phase(edges["a"], times), phase(edges["b"], times)
        difference = phase_a - phase_b
        level = np.floor(difference)
        crossing = np.flatnonzero(level[1:] != level[:-1])
    if crossing.size < 2:
        # Rings that beat less than once in the window are near lock, and the
        # pull no longer averages out, but the plain mean still tells how far.
        print(f"# fit level {segment.dv_mv:g} mV: {crossing.size} beat crossings in its window, "
              "the plain window mean stands in")
        phase_a, phase_b = segment_phases(segment, edges)
        span = segment.stop - segment.window_start
        return (phase_a[-1] - phase_a[0]) / span, (phase_b[-1] - phase_b[0]) / span
    ends = []
    for index in (crossing[0], crossing[-1]):
        target = max(level[index], level[index + 1])
        fraction = (target - difference[index]) / (difference[index + 1] - difference[index])
        ends.append(times[index] + fraction * (times[index + 1] - times[index]))
    span = ends[1] - ends[0]
    advance_a = np.diff(phase(edges["a"], ends))[0]
    advance_b = np.diff(phase(edges["b"], ends))[0]
    return advance_a / span, advance_b / span


def level_codes(segment, edges):
    """Unquantised code of each window, from interpolated ring edges, scaled to a 500 ns sample."""
    phase_a, phase_b = segment_phases(segment, edges)
    return (np.diff(phase_a) - np.diff(phase_b)) / 2 * SAMPLE_SECONDS / segment.window_seconds


# fit

def fit_difference(levels_volts, differences_hz):
    """kadc, offset and third-order term of f_a - f_b = kadc * x + k3 * x^3, x = dV - offset."""
    levels = np.asarray(levels_volts, dtype=float)
    differences = np.asarray(differences_hz, dtype=float)
    if levels.size < 3:
        raise BenchError(f"{levels.size} fit levels, at least 3 are needed")
    near = np.argsort(np.abs(levels))[:2]
    slope = np.diff(differences[near])[0] / np.diff(levels[near])[0]
    if not np.isfinite(slope) or slope == 0:
        raise BenchError("the fit levels give no slope")
    estimate = np.array([slope, float(np.mean(levels[near] - differences[near] / slope)), 0.0])
    for _ in range(20):
        kadc, offset, k3 = estimate
        x = levels - offset
        residual = differences - (kadc * x + k3 * x ** 3)
        jacobian = np.column_stack([x, -(kadc + 3 * k3 * x ** 2), x ** 3])
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        estimate = estimate + step
        if abs(step[1]) < 1e-9:
            break
    else:
        raise BenchError("the fit did not converge in 20 steps")
    kadc, offset, k3 = estimate
    return float(kadc), float(offset), float(k3)


def fit_parameters(segments, edges, vdd):
    fit_levels, fit_differences, centres, supply = [], [], [], {}
    for segment in segments:
        if segment.name not in ("fit", "supply"):
            continue
        frequency_a, frequency_b = frequencies(segment, edges)
        print(f"# {segment.name} dv_mv = {segment.dv_mv:g} supply_v = {vdd + segment.supply_offset:.3f} "
              f"fa_mhz = {frequency_a / 1e6:.4f} fb_mhz = {frequency_b / 1e6:.4f}")
        if segment.dv_mv == SUPPLY_LEVEL_MV:
            supply[segment.supply_offset] = (frequency_a + frequency_b) / 2
        if segment.name == "fit":
            fit_levels.append(segment.dv_mv * 1e-3)
            fit_differences.append(frequency_a - frequency_b)
            if abs(segment.dv_mv) < 100:
                centres.append((frequency_a + frequency_b) / 2)
    if set(supply) != {0.0, SUPPLY_STEP_VOLTS}:
        raise BenchError(f"the supply step has no level at {SUPPLY_LEVEL_MV} mV on both supplies")
    if not centres:
        raise BenchError("no fit level near dV = 0 for the centre frequency")

    kadc, offset, k3 = fit_difference(fit_levels, fit_differences)
    # The model's centre frequency is linear in VDDA: fc = f0 + slope (VDDA - 1.8 V).
    # The slope is taken at 210 mV in proportion to the ring frequency there.
    centre = float(np.mean(centres))
    slope_hz_per_v = centre * (supply[SUPPLY_STEP_VOLTS] / supply[0.0] - 1) / SUPPLY_STEP_VOLTS
    f0 = centre - slope_hz_per_v * (vdd - VDDA_NOMINAL)
    supply_per_v = slope_hz_per_v / f0
    return {
        "f0_hz": f0,
        "supply_per_v": supply_per_v,
        "kadc_hz_per_v": kadc,
        "offset_v": offset,
        "k3_hz_per_v3": k3,
    }


def write_parameters(path, parameters, corner):
    lines = [f"# lunro model parameters at {corner}, written by scripts/lunro_model.py from its fit"]
    lines += [f"{name} = {value:.9e}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, value = line.partition("=")
        parameters[name.strip()] = float(value)
    return parameters


# model runs

def compile_bench(build, name, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    binary = build / f"{name}.vvp"
    sources = [ROOT / "rtl" / file for file in rtl] + [ROOT / "benches" / f"{name}.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def compile_model(build):
    return compile_bench(build, "model_tb", ["lunro_model.sv"])


def compile_model_logic(build):
    return compile_bench(build, "model_logic_tb", ["lunro_model.sv", "lunro_counters.sv", "lunro_logic.sv"])


def run_vvp(binary, plusargs, build, name):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=build)
    (build / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp failed for {name}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def run_model(binary, parameters_path, levels_mv, vdda, windows, run_dir, name):
    levels_path = run_dir / f"{name}_levels.txt"
    levels_path.write_text("".join(f"{level}\n" for level in levels_mv))
    text = run_vvp(binary, [f"+lunro_params={parameters_path}", f"+levels={levels_path}",
                            f"+vdda={vdda}", f"+windows={windows}"], run_dir, name)
    return parse_model_output(text, levels_mv)


def parse_model_output(text, levels_mv):
    means, counted = {}, {}
    for line in text.splitlines():
        if not line.startswith("level_mv"):
            continue
        fields = line.split()
        try:
            level = float(fields[2])
            means[level] = float(fields[5])
            counted[level] = float(fields[8])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable model line: {line!r}") from None
    missing = [level for level in levels_mv if float(level) not in means]
    if missing:
        raise BenchError(f"the model printed no code for {len(missing)} levels, first {missing[0]} mV")
    return (np.array([means[float(level)] for level in levels_mv]),
            np.array([counted[float(level)] for level in levels_mv]))


def inl(levels_mv, codes):
    """Worst distance of the mean code from the line through its end points, in LSB."""
    levels = np.asarray(levels_mv, dtype=float)
    codes = np.asarray(codes, dtype=float)
    line = codes[0] + (codes[-1] - codes[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    return float(np.max(np.abs(codes - line))), codes - line


# bench

def bench(args):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and cells")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD must hold the corner's supply") from None

    segments = schedule()
    deck = write_deck(run_dir, header, netlist, segments, vdd)
    edges = ring_edges(run_ngspice(run_dir, deck), vddd, segments[-1].stop)

    parameters = fit_parameters(segments, edges, vdd)
    parameters_path = run_dir / "model_parameters.txt"
    write_parameters(parameters_path, parameters, corner)

    transistors = {}
    for segment in segments:
        if segment.name == "level":
            codes = level_codes(segment, edges)
            transistors[segment.dv_mv] = float(codes.mean())
            shown = " ".join(f"{code:+.3f}" for code in codes)
            print(f"# transistors level_mv = {segment.dv_mv} windows = {shown} mean = {codes.mean():.4f}")

    binary = compile_model(run_dir)
    model, _ = run_model(binary, parameters_path, NINE_LEVELS_MV, vdd, WINDOWS_PER_LEVEL, run_dir, "nine")
    worst = 0.0
    for level, model_code in zip(NINE_LEVELS_MV, model):
        difference = model_code - transistors[level]
        worst = max(worst, abs(difference))
        print(f"# level_mv = {level} transistors = {transistors[level]:.4f} model = {model_code:.4f} "
              f"model_minus_transistors = {difference:+.4f}")

    sweep, _ = run_model(binary, parameters_path, SWEEP_LEVELS_MV, vdd, WINDOWS_PER_LEVEL, run_dir, "sweep")
    inl_lsb, _ = inl(SWEEP_LEVELS_MV, sweep)

    print(f"agreement_lsb = {worst:.4f}")
    print(f"inl_lsb = {inl_lsb:.4f}")
    print(f"kadc_khz_mv = {parameters['kadc_hz_per_v'] / 1e6:.3f}")
    print(f"f0_mhz = {parameters['f0_hz'] / 1e6:.3f}")
    print(f"offset_mv = {parameters['offset_v'] * 1e3:.3f}")
    print(f"supply_pct_v = {parameters['supply_per_v'] * 100:.3f}")
    print(f"k3_khz_mv3 = {parameters['k3_hz_per_v3'] / 1e12:.6g}")
    return 0


# make inl and make ripple-long: the model with the conversion logic

def transitions(levels_mv, mean_codes):
    """Input of each code transition, where the mean code crosses k - 1/2, in mV."""
    levels = np.asarray(levels_mv, dtype=float)
    codes = np.asarray(mean_codes, dtype=float)
    if np.any(np.diff(codes) < -0.5):
        raise BenchError("the mean code falls by more than half a code between steps")
    found = {}
    for code in range(int(np.ceil(codes[0] + 0.5)), int(np.floor(codes[-1] + 0.5)) + 1):
        target = code - 0.5
        index = int(np.searchsorted(codes, target))
        if 0 < index < codes.size:
            low, high = codes[index - 1], codes[index]
            found[code] = levels[index - 1] + (target - low) * (levels[index] - levels[index - 1]) / (high - low)
    return found


def linearity(found):
    codes = sorted(found)
    if len(codes) < 3:
        raise BenchError(f"{len(codes)} code transitions, at least 3 are needed")
    points = np.array([found[code] for code in codes])
    width = (points[-1] - points[0]) / (len(codes) - 1)
    dnl = np.diff(points) / width - 1
    # a transition that comes early is a code that reads high, as in the exact-mean INL
    inl_codes = ((points[0] + width * np.arange(len(codes))) - points) / width
    return codes, width, dnl, inl_codes


def model_inl(args):
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    binary = compile_model_logic(build)
    exact_binary = compile_model(build)
    summary = []
    for parameters_path in args.params:
        parameters_path = Path(parameters_path).resolve()
        corner = parameters_path.parent.name
        vdda = float(args.vdda[corner]) if corner in args.vdda else VDDA_NOMINAL
        levels_path = build / f"inl_levels_{corner}.txt"
        levels_path.write_text("".join(f"{level}\n" for level in SWEEP_LEVELS_MV))
        text = run_vvp(binary, [f"+lunro_params={parameters_path}", f"+levels={levels_path}",
                                f"+vdda={vdda}", f"+samples={args.samples}"], build, f"inl_{corner}")
        means = {}
        for line in text.splitlines():
            if line.startswith("level_mv"):
                fields = line.split()
                means[float(fields[2])] = np.mean([int(value) for value in fields[5:]])
        if len(means) != len(SWEEP_LEVELS_MV):
            raise BenchError(f"{corner}: {len(means)} levels read of {len(SWEEP_LEVELS_MV)}")
        mean_codes = np.array([means[float(level)] for level in SWEEP_LEVELS_MV])
        found = transitions(SWEEP_LEVELS_MV, mean_codes)
        codes, width, dnl, inl_codes = linearity(found)
        exact, _ = run_model(exact_binary, parameters_path, SWEEP_LEVELS_MV, vdda, WINDOWS_PER_LEVEL,
                             build, f"exact_{corner}")
        exact_inl, exact_error = inl(SWEEP_LEVELS_MV, exact)
        table = build / f"inl_{corner}.txt"
        with open(table, "w") as stream:
            stream.write("# level_mv mean_code exact_code exact_inl_lsb\n")
            for level, mean, code, error in zip(SWEEP_LEVELS_MV, mean_codes, exact, exact_error):
                stream.write(f"{level} {mean:.4f} {code:.5f} {error:+.5f}\n")
            stream.write("# code transition_mv dnl_lsb inl_lsb\n")
            for index, code in enumerate(codes):
                step = f"{dnl[index]:+.4f}" if index < dnl.size else "nan"
                stream.write(f"# {code} {found[code]:.3f} {step} {inl_codes[index]:+.4f}\n")
        line = (f"{corner}: code width {width:.3f} mV, DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, "
                f"INL {inl_codes.min():+.3f} to {inl_codes.max():+.3f} LSB from {args.samples} codes a level; "
                f"exact-mean INL {exact_inl:.4f} LSB ({table})")
        print(line)
        summary.append(line)
    (build / "inl_summary.txt").write_text("\n".join(summary) + "\n")
    return 0


def ripple_long(args):
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    binary = compile_model_logic(build)
    parameters_path = Path(args.params).resolve()
    records = {}
    for name, ripple_mv in (("quiet", 0.0), ("ripple", args.ripple_mv)):
        text = run_vvp(binary, [f"+lunro_params={parameters_path}", f"+vdda={args.vdda}",
                                f"+record_samples={args.samples}", f"+level_mv={args.level_mv}",
                                f"+ripple_mv={ripple_mv}", f"+ripple_hz={args.ripple_hz}"], build, f"ripple_{name}")
        codes = [int(line.split()[-1]) for line in text.splitlines() if line.startswith("sample")]
        if len(codes) != args.samples:
            raise BenchError(f"{name}: {len(codes)} codes read of {args.samples}")
        records[name] = np.array(codes, dtype=float)
        np.savetxt(build / f"ripple_{name}.txt", records[name], fmt="%d",
                   header=f"codes at {args.level_mv} mV, {ripple_mv} mV pp at {args.ripple_hz} Hz on VDDA")
    shift = records["ripple"].mean() - records["quiet"].mean()
    window = np.hanning(args.samples)
    frequencies_hz = np.fft.rfftfreq(args.samples, SAMPLE_SECONDS)
    for name, codes in records.items():
        spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * window)) / window.sum() * 2
        np.savetxt(build / f"spectrum_{name}.txt", np.column_stack([frequencies_hz, spectrum]),
                   header="frequency_hz amplitude_lsb")
        print(f"{name}: mean code {codes.mean():.4f}, rms {codes.std():.4f} LSB, "
              f"largest spectral line {spectrum[1:].max():.4f} LSB at {frequencies_hz[1 + spectrum[1:].argmax()] / 1e3:.1f} kHz")
    print(f"mean code shift under ripple: {shift:+.4f} LSB over {args.samples} samples")
    return 0


def corner_supplies(text):
    supplies = {}
    for item in text.split(",") if text else []:
        corner, _, volts = item.partition("=")
        supplies[corner] = float(volts)
    return supplies


def parser():
    top = argparse.ArgumentParser(description=__doc__)
    kinds = top.add_subparsers(dest="kind", required=True)
    kinds.add_parser("bench", help="the model bench at signoff's corner, in $SIGNOFF_DIR")
    inl_parser = kinds.add_parser("inl", help="466-step sweep of the model through the logic, INL and DNL")
    inl_parser.add_argument("params", nargs="+", help="model_parameters.txt of each corner, in a folder named after it")
    inl_parser.add_argument("--vdda", type=corner_supplies, default={}, help="CORNER=VOLTS,...")
    inl_parser.add_argument("--samples", type=int, default=16)
    inl_parser.add_argument("--build", default="build/model")
    ripple_parser = kinds.add_parser("ripple-long", help="long code record under supply ripple, and its spectrum")
    ripple_parser.add_argument("params")
    ripple_parser.add_argument("--vdda", type=float, default=VDDA_NOMINAL)
    ripple_parser.add_argument("--level-mv", type=float, default=120.0)
    ripple_parser.add_argument("--ripple-mv", type=float, default=100.0)
    ripple_parser.add_argument("--ripple-hz", type=float, default=1e6)
    ripple_parser.add_argument("--samples", type=int, default=4096)
    ripple_parser.add_argument("--build", default="build/model")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.kind == "inl":
            return model_inl(args)
        if args.kind == "ripple-long":
            return ripple_long(args)
        return bench(args)
    except (BenchError, MeasureError) as error:
        print(f"lunro_model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
