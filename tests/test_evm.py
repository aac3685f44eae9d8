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
from pa_model_run import ModelError, read_table, write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SYMBOLS = 40


@pytest.fixture(scope="module")
def source():
    return pa_evm.ofdm_source(SYMBOLS)


def exact_evm(symbol_gain, carriers):
    """EVM of Y = h_k S for a gain h_k of symbol k, worked out from the powers of S.

    With U_k the power of symbol k on all used carriers and D_k on the data carriers, the fitted
    gain is g = sum(h_k U_k) / sum(U_k), the error on the data carriers of symbol k is
    (h_k / g - 1) S, and so EVM^2 = sum(D_k |h_k / g - 1|^2) / sum(D_k).
    """
    used = np.sum(np.abs(carriers) ** 2, axis=1)
    data = np.sum(np.abs(carriers[:, pa_evm.DATA_INDEX]) ** 2, axis=1)
    gain = np.sum(symbol_gain * used) / np.sum(used)
    return math.sqrt(np.sum(data * np.abs(symbol_gain / gain - 1) ** 2) / np.sum(data)), gain


def alternate(first, second):
    return np.where(np.arange(SYMBOLS) % 2 == 0, first, second)


# measurement alone

@pytest.mark.parametrize("gain", [0.37 * cmath.exp(1j * math.radians(25)), 1.8 * cmath.exp(-1j * math.radians(60))])
def test_scaled_copy_has_no_error_and_its_own_gain(source, gain):
    received = pa_evm.demodulate(gain * source["samples"], SYMBOLS)
    value, fitted = pa_evm.evm(received, source["carriers"])
    assert 20 * math.log10(max(value, 1e-300)) < -100
    assert fitted == pytest.approx(gain, rel=1e-12)


# Gain 1 + e on even symbols and 1 - e on odd ones. Were the used carriers' power the same in every
# symbol, g would be 1 and every data carrier would be off by e S, so EVM = |e|. The 16-QAM power
# differs a little from symbol to symbol, so the exact expression of exact_evm is held tightly and
# |e| to 0.2 %.
@pytest.mark.parametrize("even, odd", [(1.05, 0.95), (0.95, 1.05), (1.2, 0.8), (0.8, 1.2)])
def test_alternating_gain_error_gives_its_size(source, even, odd):
    symbol_gain = alternate(even, odd)
    samples = np.repeat(symbol_gain, pa_evm.SYMBOL_LENGTH) * source["samples"]
    value, fitted = pa_evm.evm(pa_evm.demodulate(samples, SYMBOLS), source["carriers"])
    expected, expected_gain = exact_evm(symbol_gain, source["carriers"])
    assert value == pytest.approx(expected, rel=1e-9)
    assert fitted == pytest.approx(expected_gain, rel=1e-9)
    assert value == pytest.approx(abs(even - 1), rel=2e-3)


# A rotation of +theta on even symbols and -theta on odd ones. With equal symbol powers g = cos(theta),
# so e^(+-j theta) / cos(theta) - 1 = +-j tan(theta) and EVM = tan(theta). At 20 deg, tan(theta) is
# 4 % above theta in radians, which the tolerance tells apart.
@pytest.mark.parametrize("theta_deg", [5.0, -5.0, 20.0, -20.0])
def test_alternating_rotation_gives_its_tangent(source, theta_deg):
    theta = math.radians(theta_deg)
    symbol_gain = alternate(cmath.exp(1j * theta), cmath.exp(-1j * theta))
    samples = np.repeat(symbol_gain, pa_evm.SYMBOL_LENGTH) * source["samples"]
    value, fitted = pa_evm.evm(pa_evm.demodulate(samples, SYMBOLS), source["carriers"])
    expected, expected_gain = exact_evm(symbol_gain, source["carriers"])
    assert value == pytest.approx(expected, rel=1e-9)
    assert fitted == pytest.approx(expected_gain, rel=1e-9)
    assert value == pytest.approx(abs(math.tan(theta)), rel=2e-3)


def test_envelope_levels_and_phase_of_known_samples():
    magnitude = np.array([0.5, 1.0, 1.0, 1.5, 2.0])
    angle_deg = np.array([120.0, -45.0, 10.0, -170.0, 60.0])
    samples = magnitude * np.exp(1j * np.radians(angle_deg))
    rms = math.sqrt(np.mean(magnitude ** 2))
    clip_db = 20 * math.log10(1.6 / rms)
    venv, phase_deg, levels = pa_evm.envelope(samples, clip_db)
    assert venv == pytest.approx(1.1 * np.minimum(magnitude / 1.6, 1.0), abs=1e-12)
    assert phase_deg == pytest.approx(angle_deg, abs=1e-9)
    assert levels["rms_v"] == pytest.approx(1.1 * rms / 1.6, rel=1e-12)
    assert levels["clip_v"] == 1.1
    assert levels["clipped_fraction"] == pytest.approx(0.2)
    assert levels["below_0p5_fraction"] == pytest.approx(0.2)


# source

def test_source_fills_exactly_the_used_bins(source):
    frames = source["samples"].reshape(SYMBOLS, pa_evm.SYMBOL_LENGTH)
    spectrum = np.fft.fft(frames[:, pa_evm.PREFIX:], axis=1)
    filled = np.flatnonzero(np.max(np.abs(spectrum), axis=0) > 1e-9 * np.max(np.abs(spectrum)))
    expected = np.sort(pa_evm.USED % pa_evm.POINTS)
    assert len(filled) == 52
    assert np.array_equal(filled, expected)
    assert len(pa_evm.DATA_INDEX) == 48
    assert np.array_equal(np.sort(pa_evm.USED[pa_evm.PILOT_INDEX]), [-21, -7, 7, 21])


def test_prefix_is_the_tail_of_its_symbol(source):
    frames = source["samples"].reshape(SYMBOLS, pa_evm.SYMBOL_LENGTH)
    assert pa_evm.PREFIX == 128 and pa_evm.SYMBOL_LENGTH == 640
    assert np.array_equal(frames[:, :128], frames[:, -128:])
    assert not np.allclose(frames[:, :128], frames[:, 128:256])


def test_constellation_has_unit_power_and_gray_neighbours(source):
    patterns = np.array(list(itertools.product([0, 1], repeat=4)))
    points = pa_evm.qam16(patterns)
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert len(set(np.round(points, 9))) == 16
    for first, second in itertools.combinations(range(16), 2):
        if abs(points[first] - points[second]) == pytest.approx(2 / math.sqrt(10)):
            assert np.sum(patterns[first] != patterns[second]) == 1
    data = source["carriers"][:, pa_evm.DATA_INDEX]
    assert np.mean(np.abs(data) ** 2) == pytest.approx(1.0, abs=0.03)


def test_pilots_follow_the_polarity_sequence(source):
    # the first 16 values of the 802.11a pilot polarity sequence (IEEE 802.11, OFDM PHY)
    start = [1, 1, 1, 1, -1, -1, -1, 1, -1, -1, -1, -1, 1, 1, -1, 1]
    assert np.array_equal(pa_evm.pilot_polarity(16), start)
    pilots = source["carriers"][:, pa_evm.PILOT_INDEX]
    assert np.array_equal(pilots[:16], np.outer(start, pa_evm.PILOT_BASE))


def test_data_decodes_back_exactly_from_the_unclipped_signal(source):
    patterns = np.array(list(itertools.product([0, 1], repeat=4)))
    points = pa_evm.qam16(patterns)
    received = pa_evm.demodulate(source["samples"], SYMBOLS)[:, pa_evm.DATA_INDEX]
    nearest = np.argmin(np.abs(received[..., None] - points), axis=-1)
    assert np.array_equal(patterns[nearest], source["bits"])
    assert np.max(np.abs(received - source["carriers"][:, pa_evm.DATA_INDEX])) < 1e-12


def test_source_is_fixed_by_its_seed():
    first = pa_evm.ofdm_source(4, seed=1)["samples"]
    assert np.array_equal(first, pa_evm.ofdm_source(4, seed=1)["samples"])
    assert not np.allclose(first, pa_evm.ofdm_source(4, seed=2)["samples"])


# term tables

def test_term_tables_hold_one_impairment_each(tmp_path):
    paths = pa_evm.term_tables(os.path.join(CASES, "evm_made_up.txt"), str(tmp_path))
    measured = read_table(paths["full"])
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
        table = read_table(paths[term])
        assert table["vdd"] == pytest.approx(measured["vdd"], abs=1e-9), term
        assert table["amplitude"] == pytest.approx(amplitude, abs=1e-6), term
        assert table["phase_deg"] == pytest.approx(phase_deg, abs=1e-6), term
        assert table["envelope_delay_s"] == pytest.approx(delay_s, abs=1e-18), term
        assert np.array_equal(table["supply_a"], measured["supply_a"]), term


def test_ideal_line_of_a_table_above_zero_starts_at_zero(tmp_path):
    table_path = str(tmp_path / "above_zero.txt")
    write_table(table_path, [0.3, 0.7, 1.1], [0.2, 0.5, 0.8], [-70.0, -60.0, -55.0], [0.003, 0.006, 0.011], 0.0, 0.0)
    paths = pa_evm.term_tables(table_path, str(tmp_path))
    ideal = read_table(paths["clip"])
    assert ideal["vdd"] == pytest.approx([0.0, 0.3, 0.7, 1.1], abs=1e-9)
    assert ideal["amplitude"] == pytest.approx(0.8 * np.array([0.0, 0.3, 0.7, 1.1]) / 1.1, abs=1e-6)
    measured = read_table(paths["am"])
    assert measured["amplitude"] == pytest.approx([0.2, 0.2, 0.5, 0.8], abs=1e-6)
    assert np.array_equal(measured["supply_a"], [0.003, 0.003, 0.006, 0.011])


# through the model in Icarus

def clip_only_figure(clip_db, symbols):
    """EVM and fitted gain of the clipped baseband, demodulated directly."""
    source = pa_evm.ofdm_source(symbols)
    samples = source["samples"]
    clip = math.sqrt(np.mean(np.abs(samples) ** 2)) * 10 ** (clip_db / 20)
    clipped = samples * np.minimum(1.0, clip / np.maximum(np.abs(samples), 1e-300))
    value, gain = pa_evm.evm(pa_evm.demodulate(clipped, symbols), source["carriers"])
    return 20 * math.log10(value), gain / clip


# a 6 dB clip, so that a run of 8 symbols holds enough clipped samples to give a figure
LINE_SYMBOLS = 8
LINE_CLIP_DB = 6.0


def line_table(path, full_scale, phase_deg):
    vdd = np.round(np.arange(12) * 0.1, 2)
    write_table(path, vdd, full_scale * vdd / 1.1, np.full(12, phase_deg), 0.01 * vdd / 1.1, 0.0, 0.0)


@pytest.fixture(scope="module")
def line_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("evm_line")
    ideal = str(folder / "ideal.txt")
    half = str(folder / "half.txt")
    line_table(ideal, 0.9, 0.0)
    line_table(half, 0.45, 30.0)
    return (pa_evm.evm_figures(ideal, str(folder / "ideal"), symbols=LINE_SYMBOLS, clip_db=LINE_CLIP_DB),
            pa_evm.evm_figures(half, str(folder / "half"), symbols=LINE_SYMBOLS, clip_db=LINE_CLIP_DB))


TERM_NAMES = ("evm_db", "evm_am_db", "evm_pm_db", "evm_delay_db", "evm_clip_db")


def test_ideal_table_gives_the_clip_only_figure(line_figures):
    ideal, _ = line_figures
    expected, gain = clip_only_figure(LINE_CLIP_DB, LINE_SYMBOLS)
    assert -40 < expected < -20
    for name in TERM_NAMES:
        assert ideal[name] == pytest.approx(expected, abs=0.1), name
    assert ideal["gain_v"] == pytest.approx(0.9 * abs(gain), rel=1e-3)
    assert ideal["gain_phase_deg"] == pytest.approx(0.0, abs=0.05)
    assert ideal["symbols"] == LINE_SYMBOLS and ideal["clip_db"] == LINE_CLIP_DB
    assert ideal["rms_v"] == pytest.approx(1.1 * 10 ** (-LINE_CLIP_DB / 20), rel=1e-9)
    assert 0.01 < ideal["clipped_fraction"] < 0.03
    assert 0.5 < ideal["below_0p5_fraction"] < 0.6


def test_half_amplitude_and_constant_phase_are_taken_out(line_figures):
    ideal, half = line_figures
    for name in TERM_NAMES:
        assert half[name] == pytest.approx(ideal[name], abs=0.1), name
    assert half["gain_v"] == pytest.approx(0.5 * ideal["gain_v"], rel=1e-3)
    assert half["gain_phase_deg"] == pytest.approx(30.0, abs=0.05)


def test_command_prints_every_figure(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(TOOLS, "pa_evm.py"), os.path.join(CASES, "evm_made_up.txt"),
         "--out", str(tmp_path), "--symbols", "2", "--clip-db", "9"],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert list(printed) == [name for name, _ in pa_evm.PRINTED]
    assert printed["symbols"] == "2" and float(printed["clip_db"]) == 9.0
    assert float(printed["evm_db"]) < 0


# refusals

@pytest.mark.parametrize("table", [os.path.join(CASES, "evm_missing.txt"), os.path.join(CASES, "evm_garbled.txt")])
def test_missing_or_garbled_table_is_refused(tmp_path, table):
    with pytest.raises(ModelError):
        pa_evm.evm_figures(table, str(tmp_path / "direct"), symbols=2)
    result = subprocess.run(
        [sys.executable, os.path.join(TOOLS, "pa_evm.py"), table, "--out", str(tmp_path / "command"), "--symbols", "2"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "evm_db" not in result.stdout
    assert os.path.basename(table) in result.stderr


def test_bad_symbol_count_is_refused(tmp_path):
    with pytest.raises(ModelError):
        pa_evm.evm_figures(os.path.join(CASES, "evm_made_up.txt"), str(tmp_path), symbols=0)


# static predistortion from the table

def test_predistortion_inverts_a_known_table(tmp_path):
    path = str(tmp_path / "bent.txt")
    write_table(path, [0.0, 0.5, 1.1], [0.1, 0.3, 0.9], [-100.0, -90.0, -80.0], [0.0, 0.01, 0.02], 0.0, 0.0)
    mapped, turned = pa_evm.predistorted(path, np.array([0.55, 0.0, 1.1]), np.array([10.0, 10.0, -5.0]))
    # 0.55 V wants 0.45 V of output, which the table gives at 0.65 V, where its phase is -87.5 deg
    assert mapped == pytest.approx([0.65, 0.0, 1.1])
    assert turned == pytest.approx([17.5, 30.0, -5.0])


def test_predistortion_of_a_bent_table_gives_the_clip_only_figure(tmp_path):
    vdd = np.round(np.arange(12) * 0.1, 2)
    path = str(tmp_path / "bent.txt")
    write_table(path, vdd, 0.05 + 0.85 * (vdd / 1.1) ** 1.5, -80.0 + 40.0 * (1.1 - vdd) ** 2, 0.01 * vdd, 0.0, 0.0)
    figures = pa_evm.evm_figures(path, str(tmp_path / "run"), symbols=LINE_SYMBOLS, clip_db=LINE_CLIP_DB)
    expected, _ = clip_only_figure(LINE_CLIP_DB, LINE_SYMBOLS)
    assert figures["evm_db"] > expected + 5
    assert figures["evm_predistorted_db"] == pytest.approx(expected, abs=0.1)


def test_predistortion_refuses_an_amplitude_that_folds_back(tmp_path):
    path = str(tmp_path / "folded.txt")
    write_table(path, [0.0, 0.5, 1.1], [0.1, 0.5, 0.4], [0.0, 0.0, 0.0], [0.0, 0.01, 0.02], 0.0, 0.0)
    with pytest.raises(pa_evm.EvmError, match="does not rise strictly"):
        pa_evm.predistorted(path, np.array([0.5]), np.array([0.0]))


def test_runs_at_once_give_the_same_figures(line_figures, tmp_path):
    ideal, _ = line_figures
    path = str(tmp_path / "ideal.txt")
    line_table(path, 0.9, 0.0)
    together = pa_evm.evm_figures(path, str(tmp_path / "run"), symbols=LINE_SYMBOLS, clip_db=LINE_CLIP_DB, jobs=3)
    for name in TERM_NAMES + ("evm_predistorted_db",):
        assert together[name] == ideal[name], name
    with pytest.raises(pa_evm.EvmError, match="jobs"):
        pa_evm.evm_figures(path, str(tmp_path / "bad"), symbols=LINE_SYMBOLS, jobs=0)
