import cmath
import itertools
import math
import os
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import pa_evm  # noqa: E402
from pa_model_run import ModelError, write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FRAMES = 2
SYMBOLS = 6
MODULATIONS = ("16qam", "64qam")


@pytest.fixture(scope="module", params=MODULATIONS)
def source(request):
    return pa_evm.ofdm_source(FRAMES, SYMBOLS, request.param)


def decibels(value):
    return 20 * math.log10(max(value, 1e-300))


def data_symbol_gain(source, gain):
    """The samples with gain[frame, symbol] on each data symbol and the preamble left alone."""
    length = pa_evm.frame_length(SYMBOLS)
    factor = np.ones((FRAMES, length), dtype=complex)
    factor[:, pa_evm.PREAMBLE_LENGTH:] = np.repeat(gain, pa_evm.SYMBOL_LENGTH, axis=1)
    return source["samples"] * factor.ravel()


def axis_levels(points, modulation):
    return np.round(points.real / pa_evm.NORM[modulation]).astype(int)


# receiver

@pytest.mark.parametrize("gain", [0.37 * cmath.exp(1j * math.radians(25)), 1.8 * cmath.exp(-1j * math.radians(160))])
def test_fixed_gain_and_rotation_give_no_error(source, gain):
    result = pa_evm.measure(gain * source["samples"], source)
    assert decibels(result["standard"]) < -100
    assert decibels(result["fit"]) < -100
    assert result["gain"] == pytest.approx(gain, rel=1e-12)


# Taps at 160 MHz give carrier k the channel H_k = sum h_n exp(-2 pi j k n / 512). The guard interval
# holds the echo, so the standard receiver divides H_k out exactly, while one fitted gain g leaves
# (H_k / g - 1) S on each data carrier.
@pytest.mark.parametrize("taps", [[1.0, 0.0, 0.3 * cmath.exp(0.7j), 0.0, 0.0, -0.15],
                                  [0.6j, 0.25, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1]])
def test_multipath_is_taken_out_by_the_channel_estimate_and_not_by_the_fit(source, taps):
    received = np.convolve(source["samples"], taps)[:source["samples"].size]
    result = pa_evm.measure(received, source)
    assert decibels(result["standard"]) < -100

    delays = np.arange(len(taps))
    channel = np.exp(-2j * np.pi * np.outer(pa_evm.USED, delays) / pa_evm.POINTS) @ np.array(taps)
    carriers = source["carriers"]
    gain = np.sum(channel * np.abs(carriers) ** 2) / np.sum(np.abs(carriers) ** 2)
    data = carriers[..., pa_evm.DATA_INDEX]
    error = (channel[pa_evm.DATA_INDEX] / gain - 1) * data
    expected = math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(data) ** 2))
    assert result["fit"] == pytest.approx(expected, rel=1e-9)
    assert decibels(result["fit"]) > -25


# a phase that steps by 4 deg from one data symbol to the next, up or down, is turned back exactly
@pytest.mark.parametrize("step_deg", [4.0, -4.0])
def test_phase_steps_over_the_symbols_are_tracked_by_the_pilots(source, step_deg):
    turns = np.radians(step_deg) * np.arange(1, SYMBOLS + 1)
    received = data_symbol_gain(source, np.tile(np.exp(1j * turns), (FRAMES, 1)))
    result = pa_evm.measure(received, source)
    assert decibels(result["standard"]) < -100
    assert decibels(result["fit"]) > -20


# 10 deg in a frame of 40 us is a frequency offset of 0.7 kHz, 0.2 % of the carrier spacing, whose
# leakage between carriers is near -47 dB, while the phase left after the long training symbols
# reaches 10 deg
def test_slow_phase_drift_is_tracked_by_the_pilots(source):
    length = pa_evm.frame_length(SYMBOLS)
    drift = np.radians(10.0) * np.arange(FRAMES * length) / length
    result = pa_evm.measure(source["samples"] * np.exp(1j * drift), source)
    assert decibels(result["standard"]) < -42
    assert decibels(result["fit"]) > -22


def with_error(source, error):
    carriers = source["carriers"].copy()
    carriers[..., pa_evm.DATA_INDEX] += error
    return pa_evm.frame_samples(carriers)


# an error inside half the point spacing on both axes is decided to the sent point
@pytest.mark.parametrize("size", [0.6, -0.9])
def test_error_inside_half_the_spacing_gives_its_size(source, size):
    error = size * pa_evm.NORM[source["modulation"]] * cmath.exp(0.5j)
    result = pa_evm.measure(with_error(source, error), source)
    assert result["standard"] == pytest.approx(abs(error), rel=1e-9)


# 1.3 times the half spacing moves every point to its neighbour, which leaves 0.7 of it, except on
# the outer column where the error points outwards and the point stays
@pytest.mark.parametrize("sign", [1, -1])
def test_error_beyond_half_the_spacing_is_decided_to_the_neighbour(source, sign):
    modulation = source["modulation"]
    norm = pa_evm.NORM[modulation]
    error = sign * 1.3 * norm
    edge = max(pa_evm.AXIS_LEVELS[modulation].values())
    levels = axis_levels(source["carriers"][..., pa_evm.DATA_INDEX], modulation)
    outer = levels == sign * edge
    expected = math.sqrt(np.mean(np.where(outer, 1.3 ** 2, 0.7 ** 2))) * norm
    result = pa_evm.measure(with_error(source, error), source)
    assert result["standard"] == pytest.approx(expected, rel=1e-9)
    assert result["standard"] < 0.75 * abs(error)


@pytest.mark.parametrize("modulation", MODULATIONS)
def test_decision_is_the_nearest_point(modulation):
    patterns = np.array(list(itertools.product([0, 1], repeat=pa_evm.bits_per_carrier(modulation))))
    points = pa_evm.qam(patterns, modulation)
    rng = np.random.default_rng(3)
    received = rng.normal(scale=0.8, size=500) + 1j * rng.normal(scale=0.8, size=500)
    nearest = points[np.argmin(np.abs(received[:, None] - points), axis=1)]
    assert np.allclose(pa_evm.decide(received, modulation), nearest, atol=1e-12)


# constellations

@pytest.mark.parametrize("modulation, count, norm",
                         [("16qam", 16, 1 / math.sqrt(10)), ("64qam", 64, 1 / math.sqrt(42))])
def test_constellation_has_distinct_points_unit_power_and_gray_neighbours(modulation, count, norm):
    patterns = np.array(list(itertools.product([0, 1], repeat=pa_evm.bits_per_carrier(modulation))))
    points = pa_evm.qam(patterns, modulation)
    assert len(points) == count
    assert len(set(np.round(points, 9))) == count
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=1e-12)
    neighbours = 0
    for first, second in itertools.combinations(range(count), 2):
        if abs(points[first] - points[second]) == pytest.approx(2 * norm):
            neighbours += 1
            assert np.sum(patterns[first] != patterns[second]) == 1
    side = int(math.sqrt(count))
    assert neighbours == 2 * side * (side - 1)


def test_64qam_points_of_the_standard():
    bits = [[0, 0, 0, 0, 0, 0], [1, 0, 0, 0, 1, 1], [0, 1, 0, 1, 1, 0], [1, 1, 1, 1, 0, 1], [0, 0, 1, 1, 0, 0]]
    expected = np.array([-7 - 7j, 7 - 3j, -1 + 1j, 3 + 5j, -5 + 7j]) / math.sqrt(42)
    assert np.allclose(pa_evm.qam(np.array(bits), "64qam"), expected, atol=1e-12)


def test_16qam_points_of_the_standard():
    bits = [[0, 0, 0, 0], [1, 0, 0, 1], [1, 1, 1, 0]]
    expected = np.array([-3 - 3j, 3 - 1j, 1 + 3j]) / math.sqrt(10)
    assert np.allclose(pa_evm.qam(np.array(bits), "16qam"), expected, atol=1e-12)


# training symbols

def test_short_training_repeats_every_16_samples_at_20_mhz():
    short = pa_evm.preamble()[:pa_evm.SHORT_LENGTH]
    assert pa_evm.SHORT_LENGTH == 1280
    assert np.allclose(short[128:], short[:-128], atol=1e-12)
    assert not np.allclose(short[64:], short[:-64], atol=1e-3)
    spectrum = np.fft.fft(short[:pa_evm.POINTS])
    filled = np.flatnonzero(np.abs(spectrum) > 1e-9)
    assert sorted((filled + 26) % pa_evm.POINTS - 26) == [-24, -20, -16, -12, -8, -4, 4, 8, 12, 16, 20, 24]
    assert np.mean(np.abs(short) ** 2) == pytest.approx(1.0, rel=1e-12)


def test_long_training_holds_the_sequence_of_the_standard():
    long = pa_evm.preamble()[pa_evm.SHORT_LENGTH:]
    assert long.size == 1280 and pa_evm.LONG_PREFIX == 256
    body = long[256:768]
    assert np.allclose(long[768:], body, atol=1e-12)
    assert np.allclose(long[:256], body[-256:], atol=1e-12)
    values = np.fft.fft(body)[pa_evm.CARRIERS % pa_evm.POINTS] / pa_evm.SCALE
    assert np.allclose(values.imag, 0, atol=1e-12)
    assert np.allclose(values.real[:4], [1, 1, -1, -1]) and np.allclose(values.real[-4:], [1, 1, 1, 1])
    assert np.allclose(values.real[26:31], [0, 1, -1, -1, 1])
    assert np.allclose(np.abs(values.real[pa_evm.USED + 26]), 1)
    assert np.mean(np.abs(long) ** 2) == pytest.approx(1.0, rel=1e-12)


# the first samples at 20 MHz of the worked example of IEEE 802.11a, Annex G, before windowing,
# where the IFFT is scaled by 1/64
def test_training_samples_match_the_worked_example_of_the_standard():
    preamble = pa_evm.preamble() * math.sqrt(52) / 64
    short = [0.046 + 0.046j, -0.132 + 0.002j, -0.013 - 0.079j, 0.143 - 0.013j, 0.092 + 0.000j]
    long = [0.156 + 0.000j, -0.005 - 0.120j, 0.040 - 0.111j, 0.097 + 0.083j]
    start = pa_evm.SHORT_LENGTH + pa_evm.LONG_PREFIX
    for samples, expected in ((preamble[0:40:8], short), (preamble[start:start + 32:8], long)):
        assert np.allclose(samples.real, np.real(expected), rtol=0, atol=5.01e-4)
        assert np.allclose(samples.imag, np.imag(expected), rtol=0, atol=5.01e-4)


# source

def test_frame_is_preamble_then_data_symbols_on_the_used_carriers(source):
    framed = source["samples"].reshape(FRAMES, pa_evm.frame_length(SYMBOLS))
    assert pa_evm.frame_length(16) == 12800 and pa_evm.FRAMES * pa_evm.frame_length(pa_evm.DATA_SYMBOLS) == 256000
    assert np.array_equal(framed[0, :pa_evm.PREAMBLE_LENGTH], framed[1, :pa_evm.PREAMBLE_LENGTH])
    symbols = framed[:, pa_evm.PREAMBLE_LENGTH:].reshape(FRAMES, SYMBOLS, pa_evm.SYMBOL_LENGTH)
    assert np.array_equal(symbols[..., :128], symbols[..., -128:])
    spectrum = np.fft.fft(symbols[..., 128:], axis=-1)
    filled = np.flatnonzero(np.max(np.abs(spectrum), axis=(0, 1)) > 1e-9 * np.max(np.abs(spectrum)))
    assert np.array_equal(filled, np.sort(pa_evm.USED % pa_evm.POINTS))
    assert np.allclose(spectrum[..., pa_evm.USED % pa_evm.POINTS] / pa_evm.SCALE, source["carriers"], atol=1e-12)


def test_pilots_follow_the_polarity_sequence_from_p1_in_every_frame(source):
    # p0 to p16 of the pilot polarity sequence of IEEE 802.11a, section 17.3.5.9
    start = [1, 1, 1, 1, -1, -1, -1, 1, -1, -1, -1, -1, 1, 1, -1, 1, -1]
    assert np.array_equal(pa_evm.pilot_polarity(17), start)
    pilots = source["carriers"][..., pa_evm.PILOT_INDEX]
    for frame in range(FRAMES):
        assert np.array_equal(pilots[frame], np.outer(start[1:SYMBOLS + 1], [1, 1, 1, -1]))


def test_data_decodes_back_exactly(source):
    modulation = source["modulation"]
    patterns = np.array(list(itertools.product([0, 1], repeat=pa_evm.bits_per_carrier(modulation))))
    points = pa_evm.qam(patterns, modulation)
    training, data = pa_evm.demodulate(source["samples"], FRAMES, SYMBOLS)
    received = pa_evm.equalize(training, data)
    nearest = np.argmin(np.abs(received[..., None] - points), axis=-1)
    assert np.array_equal(patterns[nearest], source["bits"])


def test_source_is_fixed_by_its_seed():
    first = pa_evm.ofdm_source(1, 2, seed=1)["samples"]
    assert np.array_equal(first, pa_evm.ofdm_source(1, 2, seed=1)["samples"])
    assert not np.allclose(first, pa_evm.ofdm_source(1, 2, seed=2)["samples"])


def test_envelope_of_known_samples_with_and_without_offset():
    magnitude = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    angle_deg = np.array([0.0, 120.0, -45.0, -170.0, 60.0])
    samples = magnitude * np.exp(1j * np.radians(angle_deg))
    rms = math.sqrt(np.mean(magnitude ** 2))
    clip_db = 20 * math.log10(1.6 / rms)
    venv, phase_deg, levels = pa_evm.envelope(samples, clip_db)
    assert venv == pytest.approx(1.1 * np.minimum(magnitude / 1.6, 1.0), abs=1e-12)
    assert phase_deg == pytest.approx(angle_deg, abs=1e-9)
    assert levels["rms_v"] == pytest.approx(1.1 * rms / 1.6, rel=1e-12)
    assert levels["clipped_fraction"] == pytest.approx(0.2)
    assert levels["below_0p5_fraction"] == pytest.approx(0.4)
    shifted, _, _ = pa_evm.envelope(samples, clip_db, 0.3)
    assert shifted == pytest.approx([0.3, 0.55, 0.8, 1.05, 1.1], abs=1e-12)


# affine search

def test_best_offset_is_the_lower_figure_in_either_order():
    assert pa_evm.best_of([(0.1, -20.0), (0.3, -25.0)]) == (0.3, -25.0)
    assert pa_evm.best_of([(0.3, -25.0), (0.1, -20.0)]) == (0.3, -25.0)
    assert pa_evm.best_of([(0.0, 0.02), (0.2, 0.05)]) == (0.0, 0.02)
    assert pa_evm.best_of([(0.2, 0.05), (0.0, 0.02)]) == (0.0, 0.02)


# after six evaluations the bracket is 0.4 * 0.618^5 = 0.036 V wide
@pytest.mark.parametrize("lowest", [0.07, 0.33])
def test_golden_search_finds_a_minimum_on_either_side(lowest):
    calls = []

    def figure(offset_v):
        calls.append(offset_v)
        return (offset_v - lowest) ** 2

    evaluated = pa_evm.golden_search(figure, 0.0, 0.4, 6)
    assert [x for x, _ in evaluated] == calls and len(calls) == 6
    best, _ = pa_evm.best_of(evaluated)
    assert best == pytest.approx(lowest, abs=0.018)


# refusals

@pytest.mark.parametrize("cut", [1, -1])
def test_short_or_long_stream_is_refused(source, cut):
    samples = source["samples"][:-1] if cut > 0 else np.concatenate([source["samples"], [0]])
    with pytest.raises(pa_evm.EvmError, match="samples where"):
        pa_evm.demodulate(samples, FRAMES, SYMBOLS)


def test_garbled_stream_is_refused(source):
    samples = source["samples"].copy()
    samples[pa_evm.PREAMBLE_LENGTH + 5] = np.nan
    with pytest.raises(pa_evm.EvmError, match="nan"):
        pa_evm.measure(samples, source)
    with pytest.raises(pa_evm.EvmError, match="without signal"):
        pa_evm.measure(np.zeros_like(source["samples"]), source)


@pytest.mark.parametrize("keywords", [dict(frames=0), dict(data_symbols=0), dict(frames=1.5), dict(data_symbols=True),
                                      dict(modulation="256qam"), dict(jobs=0), dict(affine_runs=1),
                                      dict(clip_db=float("nan"))])
def test_bad_settings_are_refused(tmp_path, keywords):
    with pytest.raises(pa_evm.EvmError):
        pa_evm.evm_figures(os.path.join(CASES, "evm_made_up.txt"), str(tmp_path), **keywords)


@pytest.mark.parametrize("table", ["evm_missing.txt", "evm_garbled.txt"])
def test_missing_or_garbled_table_is_refused(tmp_path, table):
    path = os.path.join(CASES, table)
    with pytest.raises(ModelError):
        pa_evm.evm_figures(path, str(tmp_path / "direct"), frames=1, data_symbols=1)
    result = subprocess.run(
        [sys.executable, os.path.join(TOOLS, "pa_evm.py"), path, "--out", str(tmp_path / "command"),
         "--frames", "1", "--data-symbols", "1"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "evm_db" not in result.stdout
    assert table in result.stderr


# term tables

def test_term_tables_hold_one_impairment_each(tmp_path):
    paths = pa_evm.term_tables(os.path.join(CASES, "evm_made_up.txt"), str(tmp_path))
    measured = pa_evm.read_table(paths["full"])
    line = measured["amplitude"][-1] * measured["vdd"] / measured["vdd"][-1]
    flat = np.full(len(line), measured["phase_deg"][-1])
    expected = {
        "am": (measured["amplitude"], flat, 0.0),
        "pm": (line, measured["phase_deg"], 0.0),
        "delay": (line, flat, measured["envelope_delay_s"]),
        "clip": (line, flat, 0.0),
    }
    assert measured["envelope_delay_s"] == pytest.approx(400e-12)
    for term, (amplitude, phase_deg, delay_s) in expected.items():
        table = pa_evm.read_table(paths[term])
        assert table["amplitude"] == pytest.approx(amplitude, abs=1e-6), term
        assert table["phase_deg"] == pytest.approx(phase_deg, abs=1e-6), term
        assert table["envelope_delay_s"] == pytest.approx(delay_s, abs=1e-18), term
        assert np.array_equal(table["supply_a"], measured["supply_a"]), term


def test_predistortion_inverts_a_known_table(tmp_path):
    path = str(tmp_path / "bent.txt")
    write_table(path, [0.0, 0.5, 1.1], [0.1, 0.3, 0.9], [-100.0, -90.0, -80.0], [0.0, 0.01, 0.02], 0.0, 0.0)
    mapped, turned = pa_evm.predistorted(path, np.array([0.55, 0.0, 1.1]), np.array([10.0, 10.0, -5.0]))
    # 0.55 V wants 0.45 V of output, which the table gives at 0.65 V, where its phase is -87.5 deg
    assert mapped == pytest.approx([0.65, 0.0, 1.1])
    assert turned == pytest.approx([17.5, 30.0, -5.0])


# through the model in Icarus, on one frame of four data symbols

RUN_FRAMES = 1
RUN_SYMBOLS = 4
RUN_CLIP_DB = 6.0


def clip_only(modulation, frames=RUN_FRAMES, data_symbols=RUN_SYMBOLS, clip_db=RUN_CLIP_DB):
    """Standard and fitted EVM in dB of the clipped baseband, received directly, and its gain per volt of clip."""
    source = pa_evm.ofdm_source(frames, data_symbols, modulation)
    samples = source["samples"]
    clip = math.sqrt(np.mean(np.abs(samples) ** 2)) * 10 ** (clip_db / 20)
    clipped = samples * np.minimum(1.0, clip / np.maximum(np.abs(samples), 1e-300))
    result = pa_evm.measure(clipped, source)
    return decibels(result["standard"]), decibels(result["fit"]), result["gain"] / clip


def write_line(path, full_scale, phase_deg):
    vdd = np.round(np.arange(12) * 0.1, 2)
    write_table(path, vdd, full_scale * vdd / 1.1, np.full(12, phase_deg), 0.01 * vdd / 1.1, 0.0, 0.0)


@pytest.fixture(scope="module")
def line_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("evm_line")
    path = str(folder / "line.txt")
    write_line(path, 0.45, 30.0)
    return path, pa_evm.evm_figures(path, str(folder / "run"), frames=RUN_FRAMES, data_symbols=RUN_SYMBOLS,
                                    clip_db=RUN_CLIP_DB)


TERM_NAMES = ("evm_db", "evm_am_db", "evm_pm_db", "evm_delay_db", "evm_clip_db", "evm_predistorted_db", "evm_affine_db")


def test_straight_table_gives_the_clip_only_figure(line_figures):
    _, figures = line_figures
    standard, fit, gain = clip_only("16qam")
    assert -40 < standard < -20
    for name in TERM_NAMES:
        assert figures[name] == pytest.approx(standard, abs=0.05), name
    assert figures["evm_fit_db"] == pytest.approx(fit, abs=0.05)
    assert figures["affine_offset_v"] == 0.0
    assert figures["gain_v"] == pytest.approx(0.45 * abs(gain), rel=1e-3)
    assert figures["gain_phase_deg"] == pytest.approx(30.0, abs=0.05)
    assert figures["frames"] == RUN_FRAMES and figures["data_symbols"] == RUN_SYMBOLS
    assert figures["modulation"] == "16qam" and figures["clip_db"] == RUN_CLIP_DB
    assert figures["rms_v"] == pytest.approx(1.1 * 10 ** (-RUN_CLIP_DB / 20), rel=1e-9)
    assert 0.005 < figures["clipped_fraction"] < 0.03


def test_runs_at_once_give_the_same_figures(line_figures, tmp_path):
    path, alone = line_figures
    together = pa_evm.evm_figures(path, str(tmp_path), frames=RUN_FRAMES, data_symbols=RUN_SYMBOLS,
                                  clip_db=RUN_CLIP_DB, jobs=2)
    assert together == alone


# A line from 0.25 V is straight behind the map from V0 = 0.25 V, which the search must find to
# within its final bracket, and the plain map loses every envelope below it. The 0.1 mV at 0.25 V
# keeps the amplitude rising for the predistortion.
def test_affine_search_finds_the_knee_of_a_line(tmp_path):
    path = str(tmp_path / "knee.txt")
    vdd = np.concatenate([[0.0, 0.25], np.round(np.arange(3, 12) * 0.1, 2)])
    amplitude = np.concatenate([[0.0], 1e-4 + 0.9 * (vdd[1:] - 0.25) / 0.85])
    write_table(path, vdd, amplitude, np.zeros(len(vdd)), 0.01 * vdd, 0.0, 0.0)
    figures = pa_evm.evm_figures(path, str(tmp_path / "run"), frames=RUN_FRAMES, data_symbols=RUN_SYMBOLS,
                                 clip_db=RUN_CLIP_DB)
    standard, _, _ = clip_only("16qam")
    assert figures["affine_offset_v"] == pytest.approx(0.25, abs=0.02)
    assert figures["evm_db"] > standard + 10
    assert figures["evm_affine_db"] < figures["evm_db"] - 8
    assert figures["evm_clip_db"] == pytest.approx(standard, abs=0.05)


def test_predistortion_of_a_bent_table_gives_the_clip_only_figure(tmp_path):
    vdd = np.round(np.arange(12) * 0.1, 2)
    path = str(tmp_path / "bent.txt")
    write_table(path, vdd, 0.05 + 0.85 * (vdd / 1.1) ** 1.5, -80.0 + 40.0 * (1.1 - vdd) ** 2, 0.01 * vdd, 0.0, 0.0)
    figures = pa_evm.evm_figures(path, str(tmp_path / "run"), frames=RUN_FRAMES, data_symbols=RUN_SYMBOLS,
                                 clip_db=RUN_CLIP_DB, affine_runs=2)
    standard, _, _ = clip_only("16qam")
    assert figures["evm_db"] > standard + 5
    assert figures["evm_predistorted_db"] == pytest.approx(standard, abs=0.05)


def test_command_prints_every_figure_for_64qam(tmp_path):
    path = str(tmp_path / "line.txt")
    write_line(path, 0.9, 0.0)
    result = subprocess.run(
        [sys.executable, os.path.join(TOOLS, "pa_evm.py"), path, "--out", str(tmp_path / "run"),
         "--modulation", "64qam", "--frames", "1", "--data-symbols", "2", "--jobs", "1"],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert list(printed) == [name for name, _ in pa_evm.PRINTED]
    assert printed["modulation"] == "64qam"
    assert printed["frames"] == "1" and printed["data_symbols"] == "2"
    standard, fit, _ = clip_only("64qam", data_symbols=2)
    assert float(printed["evm_db"]) == pytest.approx(standard, abs=0.005)
    assert float(printed["evm_fit_db"]) == pytest.approx(fit, abs=0.005)
