"""The real-number model in Icarus, and the model bench's fit, phase and linearity arithmetic."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lunro_model as bench  # noqa: E402

PARAMETERS = {
    "f0_hz": 98e6,
    "supply_per_v": 0.08,
    "kadc_hz_per_v": 270e6,
    "offset_v": 1.5e-3,
    "k3_hz_per_v3": -2e7,
}


def expected_code(level_mv, parameters=PARAMETERS):
    x = level_mv * 1e-3 - parameters["offset_v"]
    difference = parameters["kadc_hz_per_v"] * x + parameters["k3_hz_per_v3"] * x ** 3
    return difference * bench.SAMPLE_SECONDS / 2


# model in Icarus

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    build = tmp_path_factory.mktemp("model")
    return build, bench.compile_model(build)


def write_parameters(folder, parameters):
    path = folder / "parameters.txt"
    bench.write_parameters(path, parameters, "test")
    return path


def test_model_exact_mean(model_binary):
    build, binary = model_binary
    levels = [-240, -15, 0, 60, 225]
    means, counted = bench.run_model(binary, write_parameters(build, PARAMETERS), levels, 1.8, 4, build, "exact")
    for level, mean, count in zip(levels, means, counted):
        assert mean == pytest.approx(expected_code(level), abs=1e-5)
        # counted edges differ from the exact phase by at most one count a ring
        assert abs(count - mean) <= 2 / 2 / 4 + 1e-9


def test_model_supply_moves_rings_not_code(model_binary):
    build, binary = model_binary
    path = write_parameters(build, PARAMETERS)
    low, _ = bench.run_model(binary, path, [120], 1.62, 4, build, "low")
    high, _ = bench.run_model(binary, path, [120], 1.98, 4, build, "high")
    assert low[0] == pytest.approx(high[0], abs=1e-5)


def test_model_sign_follows_kadc(model_binary):
    build, binary = model_binary
    flipped = dict(PARAMETERS, kadc_hz_per_v=-PARAMETERS["kadc_hz_per_v"], k3_hz_per_v3=0.0)
    means, _ = bench.run_model(binary, write_parameters(build, flipped), [60], 1.8, 4, build, "flipped")
    assert means[0] == pytest.approx(-expected_code(60, dict(PARAMETERS, k3_hz_per_v3=0.0)), abs=1e-5)


def test_model_missing_parameter_fails(model_binary):
    build, binary = model_binary
    path = build / "short.txt"
    path.write_text("f0_hz = 1e8\nkadc_hz_per_v = 2.7e8\n")
    with pytest.raises(bench.BenchError):
        bench.run_model(binary, path, [0], 1.8, 1, build, "short")


# fit

@pytest.mark.parametrize("order", [1, -1])
def test_fit_recovers_parameters(order):
    levels = np.array([-0.150, -0.045, 0.045, 0.150, 0.210])[::order]
    x = levels - PARAMETERS["offset_v"]
    differences = PARAMETERS["kadc_hz_per_v"] * x + PARAMETERS["k3_hz_per_v3"] * x ** 3
    kadc, offset, k3 = bench.fit_difference(levels, differences)
    assert kadc == pytest.approx(PARAMETERS["kadc_hz_per_v"], rel=1e-6)
    assert offset == pytest.approx(PARAMETERS["offset_v"], abs=1e-9)
    assert k3 == pytest.approx(PARAMETERS["k3_hz_per_v3"], rel=1e-4)


def test_fit_needs_three_levels():
    with pytest.raises(bench.BenchError):
        bench.fit_difference([-0.045, 0.045], [-1.2e7, 1.2e7])


# whole-beat frequencies

def ring_edges(frequency, pull, beat, stop):
    """Edges of a ring whose phase wobbles by pull periods at the beat frequency."""
    time = np.linspace(0, stop, 400001)
    phase = frequency * time + pull * np.sin(2 * np.pi * beat * time)
    crossing = np.flatnonzero(np.floor(phase[1:]) > np.floor(phase[:-1]))
    target = np.floor(phase[crossing + 1])
    return time[crossing] + (target - phase[crossing]) / (phase[crossing + 1] - phase[crossing]) * (
        time[crossing + 1] - time[crossing])


def test_frequencies_cancel_the_pull():
    fa, fb = 104e6, 92e6
    beat = fa - fb
    edges = {"a": ring_edges(fa, 0.05, beat, 1.2e-6), "b": ring_edges(fb, -0.05, beat, 1.2e-6)}
    segment = bench.Segment("fit", 45, 0.0, 0.0, 0.3e-6, 1, 0.35e-6)
    measured_a, measured_b = bench.frequencies(segment, edges)
    assert measured_a == pytest.approx(fa, rel=2e-5)
    assert measured_b == pytest.approx(fb, rel=2e-5)


def test_frequencies_under_two_beats_take_the_window_mean():
    edges = {"a": ring_edges(100e6, 0.0, 1, 1.2e-6), "b": ring_edges(99.5e6, 0.0, 1, 1.2e-6)}
    segment = bench.Segment("fit", 2, 0.0, 0.0, 0.3e-6, 1, 0.35e-6)
    measured_a, measured_b = bench.frequencies(segment, edges)
    assert measured_a == pytest.approx(100e6, rel=1e-5)
    assert measured_b == pytest.approx(99.5e6, rel=1e-5)


def test_level_code_of_a_short_window_is_that_of_a_whole_sample():
    # 4 MHz apart: 2 counts of difference in 500 ns, one code, in either order
    edges = {"a": ring_edges(102e6, 0.0, 1, 1.2e-6), "b": ring_edges(98e6, 0.0, 1, 1.2e-6)}
    segment = bench.Segment("level", 60, 0.0, 0.0, 0.3e-6, 1, 0.15e-6)
    assert bench.level_codes(segment, edges) == pytest.approx([1.0], abs=1e-3)
    swapped = {"a": edges["b"], "b": edges["a"]}
    assert bench.level_codes(segment, swapped) == pytest.approx([-1.0], abs=1e-3)


# linearity

def test_inl_of_a_bow():
    levels = np.arange(-240, 226)
    bow = 0.3 * (1 - ((levels + 7.5) / 232.5) ** 2)
    worst, _ = bench.inl(levels, levels / 15 + bow)
    assert worst == pytest.approx(0.3, abs=2e-3)
    assert bench.inl(levels, levels / 15)[0] == pytest.approx(0, abs=1e-12)


def test_transitions_and_dnl():
    levels = np.arange(-60, 61, 0.5)
    # one code twice as wide as the rest: transitions at -52.5, -37.5, ... with code 1 widened
    codes = np.floor(levels / 15 + 0.5)
    codes = np.where((levels >= 7.5) & (levels < 37.5), 1, codes)
    found = bench.transitions(levels, codes)
    assert found[1] == pytest.approx(7.25, abs=0.3)
    assert 2 not in found or found[2] > 37
    codes_list, width, dnl, _ = bench.linearity(found)
    assert max(dnl) > 0.5


def test_transitions_reject_a_falling_code():
    with pytest.raises(bench.BenchError):
        bench.transitions([0, 1, 2, 3], [0.0, 1.0, 0.2, 3.0])


# model output

def test_parse_model_output_needs_every_level():
    text = "level_mv = 0.000 mean_code = 0.1 counted_code = 0.0\n"
    with pytest.raises(bench.BenchError):
        bench.parse_model_output(text, [0, 60])


def test_parse_model_output_rejects_garbled_lines():
    text = "level_mv = 0.000 mean_code = nope counted_code = 0.0\n"
    with pytest.raises(bench.BenchError):
        bench.parse_model_output(text, [0])


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    bench.write_parameters(path, PARAMETERS, "tt")
    assert bench.read_parameters(path) == pytest.approx(PARAMETERS)


def test_a_stopped_ring_counts_nothing():
    edges = np.arange(0, 1e-6, 10e-9)
    phases = bench.phase(edges, [0.5e-6, 2e-6, 3e-6])
    assert phases[0] == pytest.approx(51.0)
    assert phases[1] == phases[2] == edges.size


def test_a_ring_that_never_started_fails():
    with pytest.raises(bench.BenchError):
        bench.phase(np.array([1e-6]), [0.5e-6, 2e-6])


def test_fit_parameters_recover_the_model_from_its_own_rings():
    # rings that follow the model's equations exactly, level by level, at 1.62 V
    vdd = 1.62
    segments = bench.schedule()
    time = np.linspace(0, segments[-1].stop + 50e-9, 2_000_001)
    frequency_a = np.zeros_like(time)
    frequency_b = np.zeros_like(time)
    for segment in segments:
        inside = (time >= segment.start) & (time <= segment.stop + 50e-9)
        x = segment.dv_mv * 1e-3 - PARAMETERS["offset_v"]
        centre = PARAMETERS["f0_hz"] * (1 + PARAMETERS["supply_per_v"] * (vdd + segment.supply_offset - 1.8))
        difference = PARAMETERS["kadc_hz_per_v"] * x + PARAMETERS["k3_hz_per_v3"] * x ** 3
        frequency_a[inside] = centre + difference / 2
        frequency_b[inside] = centre - difference / 2
    edges = {}
    for key, frequency in (("a", frequency_a), ("b", frequency_b)):
        phase = np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(time))])
        crossing = np.flatnonzero(np.floor(phase[1:]) > np.floor(phase[:-1]))
        target = np.floor(phase[crossing + 1])
        edges[key] = time[crossing] + (target - phase[crossing]) / (phase[crossing + 1] - phase[crossing]) * (
            time[crossing + 1] - time[crossing])
    fitted = bench.fit_parameters(segments, edges, vdd)
    assert fitted["f0_hz"] == pytest.approx(PARAMETERS["f0_hz"], rel=1e-4)
    assert fitted["supply_per_v"] == pytest.approx(PARAMETERS["supply_per_v"], rel=2e-2)
    assert fitted["kadc_hz_per_v"] == pytest.approx(PARAMETERS["kadc_hz_per_v"], rel=1e-4)
    assert fitted["offset_v"] == pytest.approx(PARAMETERS["offset_v"], abs=2e-6)
