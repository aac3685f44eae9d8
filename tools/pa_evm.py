"""EVM of an IEEE 802.11a OFDM signal through the PA's table model, measured by the standard's receiver.

Each frame holds the short and long training symbols of IEEE 802.11a, section 17.3.3, and data
symbols of 16-QAM or 64-QAM (section 17.3.5.7), eight-fold oversampled. The frame carries no SIGNAL
symbol, so the first data symbol takes the pilot polarity p1, as it would behind the SIGNAL symbol.
The signal's envelope, clipped at clip_db above its RMS level, drives VENV with the clip level at
1.1 V, and its phase drives the switch.

Twenty frames of 16 data symbols are the least that section 17.3.9.7 asks for, and the stream is
held there. At 12,800 samples a frame it is 256,000 samples long, and each model run of it takes
about 21 CPU seconds in Icarus Verilog and about 4 in Verilator, so the model bench uses Verilator.

The receiver follows section 17.3.9.7. The frame timing is known, because the model adds no delay
beyond its envelope and phase delays (0.4 to 1 ns at tt, under a sixth of a sample), which the
channel estimate takes out as a phase slope across the carriers. The model has no carrier frequency
offset, so the receiver has no frequency-offset step. The channel of each used carrier is the average of the two
long training symbols of its frame. In each data symbol the common phase of the four pilots is
turned back, the carriers are divided by the channel, and every data carrier is decided to its
nearest constellation point. The EVM is the RMS error to the decided points over every data carrier,
symbol and frame, against the constellation's unit average power. It is pooled over the frames
rather than averaged frame by frame as the standard writes it, which can only raise it.

The known-data fit (evm_fit_db) is one complex gain fitted over all used carriers of the data
symbols against the known symbols, with the error taken on the data carriers. The AM, PM, delay and
clip terms are each a model run with that impairment alone, and every term includes the clipping of
the envelope at 1.1 V. The predistorted figure is the whole table behind a static inverse of its own
amplitude and phase. The affine figure is the whole table with the envelope mapped as
Vdd = min(1.1, V0 + (1.1 - V0) m / clip), with V0 from a golden-section search over 0 to 0.4 V of a
fixed number of model runs, and V0 = 0 (the plain figure) among the candidates.

    python3 tools/pa_evm.py TABLE --out DIR [--modulation 16qam|64qam] [--frames N] [--data-symbols N]
                            [--clip-db X] [--jobs N]
"""

import argparse
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pa_model_run import ModelError, read_table, run_model, write_table


class EvmError(ModelError):
    pass


VENV_MAX = 1.1
OVERSAMPLE = 8
POINTS = 64 * OVERSAMPLE
PREFIX = 16 * OVERSAMPLE
SYMBOL_LENGTH = POINTS + PREFIX
SAMPLE_PERIOD = 6.25e-9

SHORT_PERIOD = 16 * OVERSAMPLE
SHORT_LENGTH = 10 * SHORT_PERIOD
LONG_PREFIX = 32 * OVERSAMPLE
LONG_LENGTH = LONG_PREFIX + 2 * POINTS
PREAMBLE_LENGTH = SHORT_LENGTH + LONG_LENGTH

FRAMES = 20
DATA_SYMBOLS = 16

# 6 dB above the RMS level keeps the clipping alone near -30 dB, 5 dB under the stretch row, and
# lifts most samples out of the region below 0.5 V where the phase and amplitude bend
CLIP_DB = 6.0

AFFINE_LOW_V = 0.0
AFFINE_HIGH_V = 0.4
AFFINE_RUNS = 6

CARRIERS = np.arange(-26, 27)
USED = np.concatenate([np.arange(-26, 0), np.arange(1, 27)])
PILOTS = np.array([-21, -7, 7, 21])
PILOT_BASE = np.array([1.0, 1.0, 1.0, -1.0])
PILOT_INDEX = np.searchsorted(USED, PILOTS)
DATA_INDEX = np.flatnonzero(~np.isin(USED, PILOTS))

# training sequences of IEEE 802.11a, section 17.3.3, on carriers -26 to 26
SHORT_TRAINING = math.sqrt(13 / 6) * np.array([
    0, 0, 1 + 1j, 0, 0, 0, -1 - 1j, 0, 0, 0, 1 + 1j, 0, 0, 0, -1 - 1j, 0, 0, 0, -1 - 1j, 0, 0, 0, 1 + 1j, 0, 0, 0,
    0,
    0, 0, 0, -1 - 1j, 0, 0, 0, -1 - 1j, 0, 0, 0, 1 + 1j, 0, 0, 0, 1 + 1j, 0, 0, 0, 1 + 1j, 0, 0, 0, 1 + 1j, 0, 0])
LONG_TRAINING = np.array([
    1, 1, -1, -1, 1, 1, -1, 1, -1, 1, 1, 1, 1, 1, 1, -1, -1, 1, 1, -1, 1, -1, 1, 1, 1, 1,
    0,
    1, -1, -1, 1, 1, -1, 1, -1, 1, -1, -1, -1, -1, -1, 1, 1, -1, -1, 1, -1, 1, -1, 1, 1, 1, 1], dtype=float)
LONG_USED = LONG_TRAINING[USED + 26]

# the IFFT is scaled so that the body of a symbol with 52 unit carriers has unit RMS, and the
# receiver undoes it
SCALE = POINTS / math.sqrt(len(USED))

# gray mapping of one axis, IEEE 802.11a, section 17.3.5.7
AXIS_LEVELS = {
    "16qam": {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3},
    "64qam": {(0, 0, 0): -7, (0, 0, 1): -5, (0, 1, 1): -3, (0, 1, 0): -1,
              (1, 1, 0): 1, (1, 1, 1): 3, (1, 0, 1): 5, (1, 0, 0): 7},
}
NORM = {"16qam": 1 / math.sqrt(10), "64qam": 1 / math.sqrt(42)}
MODULATIONS = tuple(AXIS_LEVELS)

TERMS = ("full", "am", "pm", "delay", "clip")


def check_modulation(modulation):
    if modulation not in AXIS_LEVELS:
        raise EvmError(f"modulation must be one of {', '.join(MODULATIONS)}, not {modulation!r}")
    return modulation


def check_count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise EvmError(f"{name} must be a whole number of at least 1, not {value!r}")
    return int(value)


def bits_per_carrier(modulation):
    return 2 * len(next(iter(AXIS_LEVELS[check_modulation(modulation)])))


def qam(bits, modulation):
    """Constellation points of groups of bits, b0 first, with unit average power."""
    check_modulation(modulation)
    bits = np.asarray(bits)
    half = bits_per_carrier(modulation) // 2
    if bits.shape[-1] != 2 * half:
        raise EvmError(f"{modulation} takes {2 * half} bits a carrier, not {bits.shape[-1]}")
    level = np.zeros(2 ** half, dtype=int)
    for group, value in AXIS_LEVELS[modulation].items():
        level[int("".join(map(str, group)), 2)] = value
    weights = 2 ** np.arange(half - 1, -1, -1)
    inphase = level[bits[..., :half] @ weights]
    quadrature = level[bits[..., half:] @ weights]
    return NORM[modulation] * (inphase + 1j * quadrature)


def decide(points, modulation):
    """Nearest constellation point of each received point."""
    check_modulation(modulation)
    edge = 2 ** (bits_per_carrier(modulation) // 2) - 1

    def axis(values):
        odd = 2 * np.floor(values / (2 * NORM[modulation])) + 1
        return np.clip(odd, -edge, edge)

    return NORM[modulation] * (axis(points.real) + 1j * axis(points.imag))


def pilot_polarity(count):
    """Polarity p0, p1, ... of the pilots: the scrambler x^7 + x^4 + 1 from all ones."""
    state = [1] * 7
    polarity = np.empty(count)
    for index in range(count):
        bit = state[3] ^ state[6]
        state = [bit] + state[:6]
        polarity[index] = 1 - 2 * bit
    return polarity


def pilot_values(data_symbols):
    # p0 belongs to the SIGNAL symbol
    return pilot_polarity(data_symbols + 1)[1:, None] * PILOT_BASE


def training_body(values):
    spectrum = np.zeros(POINTS, dtype=complex)
    spectrum[CARRIERS % POINTS] = values
    return np.fft.ifft(spectrum) * SCALE


def preamble():
    """Ten short training symbols, then the long training symbols behind their double guard interval."""
    short = training_body(SHORT_TRAINING)
    long = training_body(LONG_TRAINING)
    return np.concatenate([np.resize(short, SHORT_LENGTH), long[-LONG_PREFIX:], long, long])


def frame_samples(carriers):
    """Oversampled baseband of frames from the used carriers of their data symbols (frames, symbols, 52)."""
    carriers = np.asarray(carriers)
    if carriers.ndim != 3 or carriers.shape[2] != len(USED) or 0 in carriers.shape:
        raise EvmError(f"carriers must be (frames, symbols, {len(USED)}), not {carriers.shape}")
    frames, data_symbols, _ = carriers.shape
    spectrum = np.zeros((frames, data_symbols, POINTS), dtype=complex)
    spectrum[..., USED % POINTS] = carriers
    body = np.fft.ifft(spectrum, axis=-1) * SCALE
    data = np.concatenate([body[..., -PREFIX:], body], axis=-1).reshape(frames, -1)
    return np.concatenate([np.tile(preamble(), (frames, 1)), data], axis=1).ravel()


def frame_length(data_symbols):
    return PREAMBLE_LENGTH + data_symbols * SYMBOL_LENGTH


def ofdm_source(frames=FRAMES, data_symbols=DATA_SYMBOLS, modulation="16qam", seed=1):
    """Samples of the frames, the used carriers of each data symbol and the data bits."""
    frames = check_count(frames, "frames")
    data_symbols = check_count(data_symbols, "data_symbols")
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(frames, data_symbols, len(DATA_INDEX), bits_per_carrier(modulation)))

    carriers = np.empty((frames, data_symbols, len(USED)), dtype=complex)
    carriers[..., DATA_INDEX] = qam(bits, modulation)
    carriers[..., PILOT_INDEX] = pilot_values(data_symbols)
    return {"samples": frame_samples(carriers), "carriers": carriers, "bits": bits, "modulation": modulation,
            "frames": frames, "data_symbols": data_symbols}


def demodulate(samples, frames, data_symbols):
    """Used carriers of the two long training symbols (frames, 2, 52) and of each data symbol."""
    samples = np.asarray(samples)
    length = frame_length(data_symbols)
    if samples.shape != (frames * length,):
        raise EvmError(f"{samples.size} samples where {frames} frames of {data_symbols} data symbols "
                       f"need {frames * length}")
    if not np.all(np.isfinite(samples)):
        raise EvmError("the received signal holds nan or inf")
    framed = samples.reshape(frames, length)

    training = framed[:, SHORT_LENGTH + LONG_PREFIX:PREAMBLE_LENGTH].reshape(frames, 2, POINTS)
    symbols = framed[:, PREAMBLE_LENGTH:].reshape(frames, data_symbols, SYMBOL_LENGTH)[..., PREFIX:]
    return (np.fft.fft(training, axis=-1)[..., USED % POINTS] / SCALE,
            np.fft.fft(symbols, axis=-1)[..., USED % POINTS] / SCALE)


def equalize(training, data):
    """Data carriers after the channel estimate of each frame and the common phase of each symbol."""
    channel = np.mean(training, axis=1) / LONG_USED
    if not np.all(np.abs(channel) > 0):
        raise EvmError("the long training symbols leave a used carrier without signal")
    equalized = data / channel[:, None, :]

    pilots = equalized[..., PILOT_INDEX] * pilot_values(data.shape[1])
    common = np.angle(np.sum(pilots, axis=-1))
    return equalized[..., DATA_INDEX] * np.exp(-1j * common)[..., None]


def decided_evm(equalized, modulation):
    """RMS error to the nearest constellation points (a ratio, not dB)."""
    error = equalized - decide(equalized, modulation)
    return math.sqrt(np.mean(np.abs(error) ** 2))


def fit_gain(received, carriers):
    gain = np.sum(received * np.conj(carriers)) / np.sum(np.abs(carriers) ** 2)
    if not abs(gain) > 0:
        raise EvmError("the received signal has no power on the used carriers")
    return gain


def fit_evm(received, carriers):
    """EVM on the data carriers (a ratio) after one gain fitted over all used carriers, and the gain."""
    gain = fit_gain(received, carriers)
    error = received[..., DATA_INDEX] / gain - carriers[..., DATA_INDEX]
    value = math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(carriers[..., DATA_INDEX]) ** 2))
    return value, gain


def measure(samples, source):
    """EVM of the standard receiver and of the known-data fit (ratios), and the fitted gain."""
    training, data = demodulate(samples, source["frames"], source["data_symbols"])
    standard = decided_evm(equalize(training, data), source["modulation"])
    fit, gain = fit_evm(data, source["carriers"])
    return {"standard": standard, "fit": fit, "gain": gain}


def envelope(samples, clip_db, offset_v=0.0):
    """VENV and drive phase of the samples, with the envelope mapped from offset_v up to 1.1 V at the clip."""
    if not math.isfinite(clip_db):
        raise EvmError(f"clip_db must be a finite number, not {clip_db!r}")
    if not 0 <= offset_v < VENV_MAX:
        raise EvmError(f"the envelope offset {offset_v!r} V is outside 0 to {VENV_MAX} V")
    magnitude = np.abs(samples)
    rms = math.sqrt(np.mean(magnitude ** 2))
    clip = rms * 10 ** (clip_db / 20)
    venv = np.minimum(VENV_MAX, offset_v + (VENV_MAX - offset_v) * magnitude / clip)
    phase_deg = np.degrees(np.angle(samples))
    levels = {
        "rms_v": VENV_MAX * rms / clip,
        "clip_v": VENV_MAX,
        "clipped_fraction": float(np.mean(magnitude > clip)),
        "below_0p5_fraction": float(np.mean(venv < 0.5)),
    }
    return venv, phase_deg, levels


def term_tables(table_path, workdir):
    """Write the single-impairment tables into workdir and return the path of every term's table."""
    table = read_table(table_path)
    vdd = table["vdd"]
    amplitude = table["amplitude"]
    phase = table["phase_deg"]
    supply = table["supply_a"]
    if vdd[-1] <= 0:
        raise EvmError(f"{table_path}: the last point is at {vdd[-1]} V, so no ideal line can be drawn")

    # a table that starts above 0 V gets a row at 0 V holding its first point, which the model's
    # clamp gives anyway, so that the ideal line reaches zero
    if vdd[0] > 0:
        vdd = np.concatenate([[0.0], vdd])
        amplitude = np.concatenate([amplitude[:1], amplitude])
        phase = np.concatenate([phase[:1], phase])
        supply = np.concatenate([supply[:1], supply])

    line = amplitude[-1] * np.maximum(vdd, 0.0) / vdd[-1]
    flat = np.full_like(phase, phase[-1])
    variants = {
        "am": (amplitude, flat, 0.0, 0.0, "measured amplitude, flat phase, no delay"),
        "pm": (line, phase, 0.0, 0.0, "ideal amplitude, measured phase, no delay"),
        "delay": (line, flat, table["envelope_delay_s"], table["phase_delay_s"],
                  "ideal amplitude, flat phase, measured delays"),
        "clip": (line, flat, 0.0, 0.0, "ideal amplitude, flat phase, no delay"),
    }

    paths = {"full": table_path}
    source = os.path.basename(table_path)
    for term, (term_amplitude, term_phase, envelope_delay_s, phase_delay_s, about) in variants.items():
        path = os.path.join(workdir, f"evm_{term}.txt")
        write_table(path, vdd, term_amplitude, term_phase, supply, envelope_delay_s, phase_delay_s,
                    comments=(f"{term} term of {source}: {about}",))
        paths[term] = path
    return paths


def predistorted(table_path, venv, phase_deg):
    """The envelope and phase mapped through the inverse of the table's amplitude and phase.

    This is the static predistortion that a transmitter could apply from the table, and the delay is
    left in. The amplitude must rise strictly over the table for its inverse to exist.
    """
    table = read_table(table_path)
    vdd = table["vdd"]
    amplitude = table["amplitude"]
    if np.any(np.diff(amplitude) <= 0):
        raise EvmError(f"{table_path}: the amplitude does not rise strictly, so it has no inverse")
    wanted = amplitude[-1] * np.asarray(venv) / VENV_MAX
    mapped = np.interp(wanted, amplitude, vdd)
    turned = np.asarray(phase_deg) - (np.interp(mapped, vdd, table["phase_deg"]) - table["phase_deg"][-1])
    return mapped, turned


def best_of(candidates):
    """The (x, value) pair of least value among candidates, given as pairs."""
    candidates = list(candidates)
    if not candidates:
        raise EvmError("no candidates to choose from")
    return min(candidates, key=lambda pair: pair[1])


GOLDEN = (math.sqrt(5) - 1) / 2


def golden_search(function, low, high, count):
    """Every (x, function(x)) of a golden-section search for the least value, count evaluations in all."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise EvmError(f"a golden-section search needs a whole number of at least 2 evaluations, not {count!r}")
    if not low < high:
        raise EvmError(f"the search interval {low} to {high} is empty")
    evaluated = []

    def at(x):
        value = function(x)
        evaluated.append((x, value))
        return value

    left = high - GOLDEN * (high - low)
    right = low + GOLDEN * (high - low)
    left_value = at(left)
    right_value = at(right)
    for _ in range(count - 2):
        if left_value <= right_value:
            high, right, right_value = right, left, left_value
            left = high - GOLDEN * (high - low)
            left_value = at(left)
        else:
            low, left, left_value = left, right, right_value
            right = low + GOLDEN * (high - low)
            right_value = at(right)
    return evaluated


def decibels(value, name):
    if not value > 0:
        raise EvmError(f"{name}: the EVM came out as {value}")
    return 20 * math.log10(value)


def evm_figures(table_path, workdir, modulation="16qam", frames=FRAMES, data_symbols=DATA_SYMBOLS,
                clip_db=CLIP_DB, seed=1, jobs=1, affine_runs=AFFINE_RUNS, simulator=None):
    """EVM in dB of the whole table, of each impairment alone and behind the best affine map.

    Every term includes the clipping of the envelope at 1.1 V. gain_v and gain_phase_deg are the
    fitted gain of the whole table, in volts of output per unit RMS of the input. The affine search
    adds affine_runs model runs to the six of the terms. The model runs go `jobs` at a time, each in
    its own folder under workdir.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise EvmError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    if isinstance(affine_runs, bool) or not isinstance(affine_runs, int) or affine_runs < 2:
        raise EvmError(f"affine_runs must be a whole number of at least 2, not {affine_runs!r}")
    check_modulation(modulation)
    source = ofdm_source(frames, data_symbols, modulation, seed)
    venv, phase_deg, levels = envelope(source["samples"], clip_db)
    os.makedirs(workdir, exist_ok=True)
    paths = term_tables(table_path, workdir)

    # the whole table again, behind a static predistortion of its own amplitude and phase
    mapped, turned = predistorted(table_path, venv, phase_deg)
    runs = {term: (paths[term], venv, phase_deg) for term in TERMS}
    runs["predistorted"] = (table_path, mapped, turned)

    def one(name, path, envelope_v, drive_deg):
        output = run_model(path, envelope_v, drive_deg, SAMPLE_PERIOD, os.path.join(workdir, name),
                           simulator=simulator)
        return measure(output, source)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name, *run) for name, run in runs.items()}

        # the search runs one after another beside the terms, so that it holds at most one worker
        steps = itertools.count(1)

        def affine(offset_v):
            offset_venv, _, _ = envelope(source["samples"], clip_db, offset_v)
            name = f"affine_{next(steps)}"
            return pool.submit(one, name, table_path, offset_venv, phase_deg).result()["standard"]

        searched = golden_search(affine, AFFINE_LOW_V, AFFINE_HIGH_V, affine_runs)
        results = {name: future.result() for name, future in futures.items()}

    figures = {"modulation": modulation}
    for name, result in results.items():
        figures["evm_db" if name == "full" else f"evm_{name}_db"] = decibels(result["standard"], name)
    figures["evm_fit_db"] = decibels(results["full"]["fit"], "fit")

    offset_v, value = best_of([(0.0, results["full"]["standard"])] + searched)
    figures["evm_affine_db"] = decibels(value, "affine")
    figures["affine_offset_v"] = float(offset_v)

    gain = results["full"]["gain"]
    figures.update(levels)
    figures["frames"] = source["frames"]
    figures["data_symbols"] = source["data_symbols"]
    figures["clip_db"] = float(clip_db)
    figures["gain_v"] = float(abs(gain))
    figures["gain_phase_deg"] = math.degrees(np.angle(gain))
    return figures


PRINTED = (
    ("modulation", "{}"),
    ("evm_db", "{:.3f}"),
    ("evm_fit_db", "{:.3f}"),
    ("evm_am_db", "{:.3f}"),
    ("evm_pm_db", "{:.3f}"),
    ("evm_delay_db", "{:.3f}"),
    ("evm_clip_db", "{:.3f}"),
    ("evm_predistorted_db", "{:.3f}"),
    ("evm_affine_db", "{:.3f}"),
    ("affine_offset_v", "{:.4f}"),
    ("rms_v", "{:.4f}"),
    ("clip_v", "{:.4f}"),
    ("clipped_fraction", "{:.5f}"),
    ("below_0p5_fraction", "{:.5f}"),
    ("frames", "{:d}"),
    ("data_symbols", "{:d}"),
    ("clip_db", "{:.2f}"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="EVM of an 802.11a OFDM signal through the PA's table model")
    parser.add_argument("table", help="model table (delays, points, rows of vdd amplitude phase supply)")
    parser.add_argument("--out", required=True, help="work folder for the term tables and the model runs")
    parser.add_argument("--modulation", choices=MODULATIONS, default="16qam")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--data-symbols", type=int, default=DATA_SYMBOLS)
    parser.add_argument("--clip-db", type=float, default=CLIP_DB)
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once, each on one thread")
    args = parser.parse_args(argv)

    try:
        figures = evm_figures(args.table, args.out, modulation=args.modulation, frames=args.frames,
                              data_symbols=args.data_symbols, clip_db=args.clip_db, jobs=args.jobs)
    except (ModelError, OSError) as error:
        print(f"pa_evm: {error}", file=sys.stderr)
        return 1

    lines = ["# evm_db is the receiver of IEEE 802.11a, section 17.3.9.7, and evm_fit_db one gain on the known data",
             "# each term is a model run with that impairment alone, and every term includes the clipping at 1.1 V"]
    lines += [f"{name} = {layout.format(figures[name])}" for name, layout in PRINTED]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
