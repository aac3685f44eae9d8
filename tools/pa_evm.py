"""EVM of an 802.11a-style 16-QAM OFDM signal through the PA's table model.

The signal's envelope, clipped at clip_db above its RMS level, drives VENV with the clip level at
1.1 V, and its phase drives the switch. The receiver fits one complex gain over every used carrier
and measures the error on the data carriers. The AM, PM, delay and clip terms are each a model run
with that impairment alone, and every term includes the clipping of the envelope at 1.1 V. The
predistorted figure is the whole table behind a static inverse of its own amplitude and phase.

    python3 tools/pa_evm.py TABLE --out DIR [--symbols N] [--clip-db X] [--jobs N]
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pa_model_run import ModelError, read_table, run_model, write_table


class EvmError(ModelError):
    pass


VENV_MAX = 1.1
POINTS = 512
PREFIX = 128
SYMBOL_LENGTH = POINTS + PREFIX
SAMPLE_PERIOD = 6.25e-9

# 6 dB above the RMS level keeps the clipping alone near -30 dB, 5 dB under the stretch row, and
# lifts most samples out of the region below 0.5 V where the phase and amplitude bend
CLIP_DB = 6.0

USED = np.concatenate([np.arange(-26, 0), np.arange(1, 27)])
PILOTS = np.array([-21, -7, 7, 21])
PILOT_BASE = np.array([1.0, 1.0, 1.0, -1.0])
PILOT_INDEX = np.searchsorted(USED, PILOTS)
DATA_INDEX = np.flatnonzero(~np.isin(USED, PILOTS))

# the IFFT is scaled so that the body of a symbol has unit RMS, and the receiver undoes it
SCALE = POINTS / math.sqrt(len(USED))

# 802.11a gray mapping of two bits onto one axis
QAM16_LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
QAM16_NORM = 1 / math.sqrt(10)

TERMS = ("full", "am", "pm", "delay", "clip")


def qam16(bits):
    bits = np.asarray(bits)
    level = np.zeros(4, dtype=int)
    for pair, value in QAM16_LEVELS.items():
        level[2 * pair[0] + pair[1]] = value
    inphase = level[2 * bits[..., 0] + bits[..., 1]]
    quadrature = level[2 * bits[..., 2] + bits[..., 3]]
    return QAM16_NORM * (inphase + 1j * quadrature)


def pilot_polarity(count):
    """Polarity of the pilots of each symbol: the scrambler x^7 + x^4 + 1 from all ones."""
    state = [1] * 7
    polarity = np.empty(count)
    for index in range(count):
        bit = state[3] ^ state[6]
        state = [bit] + state[:6]
        polarity[index] = 1 - 2 * bit
    return polarity


def ofdm_source(symbols, seed=1):
    """Oversampled baseband with its prefix, the 52 used carriers of each symbol and the data bits."""
    if not isinstance(symbols, (int, np.integer)) or symbols < 1:
        raise EvmError(f"symbols must be a whole number of at least 1, not {symbols!r}")
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(symbols, len(DATA_INDEX), 4))

    carriers = np.empty((symbols, len(USED)), dtype=complex)
    carriers[:, DATA_INDEX] = qam16(bits)
    carriers[:, PILOT_INDEX] = pilot_polarity(symbols)[:, None] * PILOT_BASE

    spectrum = np.zeros((symbols, POINTS), dtype=complex)
    spectrum[:, USED % POINTS] = carriers
    body = np.fft.ifft(spectrum, axis=1) * SCALE
    frames = np.concatenate([body[:, -PREFIX:], body], axis=1)
    return {"samples": frames.ravel(), "carriers": carriers, "bits": bits}


def demodulate(samples, symbols):
    samples = np.asarray(samples)
    if samples.shape != (symbols * SYMBOL_LENGTH,):
        raise EvmError(f"{samples.size} samples where {symbols} symbols need {symbols * SYMBOL_LENGTH}")
    if not np.all(np.isfinite(samples)):
        raise EvmError("the received signal holds nan or inf")
    frames = samples.reshape(symbols, SYMBOL_LENGTH)[:, PREFIX:]
    return np.fft.fft(frames, axis=1)[:, USED % POINTS] / SCALE


def fit_gain(received, carriers):
    gain = np.sum(received * np.conj(carriers)) / np.sum(np.abs(carriers) ** 2)
    if not abs(gain) > 0:
        raise EvmError("the received signal has no power on the used carriers")
    return gain


def evm(received, carriers):
    """EVM on the data carriers (a ratio, not dB) after one gain fitted over all used carriers."""
    gain = fit_gain(received, carriers)
    error = received[:, DATA_INDEX] / gain - carriers[:, DATA_INDEX]
    value = math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(carriers[:, DATA_INDEX]) ** 2))
    return value, gain


def envelope(samples, clip_db):
    if not math.isfinite(clip_db):
        raise EvmError(f"clip_db must be a finite number, not {clip_db!r}")
    magnitude = np.abs(samples)
    rms = math.sqrt(np.mean(magnitude ** 2))
    clip = rms * 10 ** (clip_db / 20)
    venv = VENV_MAX * np.minimum(magnitude / clip, 1.0)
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

    This is the static predistortion that a transmitter could apply from the table; the delay is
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


def evm_figures(table_path, workdir, symbols=200, clip_db=CLIP_DB, seed=1, jobs=1):
    """EVM in dB of the whole table and of each impairment alone, with the envelope's levels.

    Every term includes the clipping of the envelope at 1.1 V. gain_v and gain_phase_deg are the
    fitted gain of the whole table, in volts of output per unit RMS of the input. The model runs go
    `jobs` at a time, each in its own folder under workdir.
    """
    if not isinstance(jobs, int) or jobs < 1:
        raise EvmError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    os.makedirs(workdir, exist_ok=True)
    paths = term_tables(table_path, workdir)

    source = ofdm_source(symbols, seed)
    venv, phase_deg, levels = envelope(source["samples"], clip_db)

    # the whole table again, behind a static predistortion of its own amplitude and phase
    mapped, turned = predistorted(table_path, venv, phase_deg)
    runs = {term: (paths[term], venv, phase_deg) for term in TERMS}
    runs["predistorted"] = (table_path, mapped, turned)

    def one(name):
        path, envelope_v, drive_deg = runs[name]
        output = run_model(path, envelope_v, drive_deg, SAMPLE_PERIOD, os.path.join(workdir, name))
        return evm(demodulate(output, symbols), source["carriers"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name) for name in runs}
        results = {name: future.result() for name, future in futures.items()}

    figures = {}
    for name, (value, _) in results.items():
        if value <= 0:
            raise EvmError(f"{name} term: the EVM came out as {value}")
        figures["evm_db" if name == "full" else f"evm_{name}_db"] = 20 * math.log10(value)
    gain = results["full"][1]

    figures.update(levels)
    figures["symbols"] = int(symbols)
    figures["clip_db"] = float(clip_db)
    figures["gain_v"] = float(abs(gain))
    figures["gain_phase_deg"] = math.degrees(np.angle(gain))
    return figures


PRINTED = (
    ("evm_db", "{:.3f}"),
    ("evm_am_db", "{:.3f}"),
    ("evm_pm_db", "{:.3f}"),
    ("evm_delay_db", "{:.3f}"),
    ("evm_clip_db", "{:.3f}"),
    ("evm_predistorted_db", "{:.3f}"),
    ("rms_v", "{:.4f}"),
    ("clip_v", "{:.4f}"),
    ("clipped_fraction", "{:.5f}"),
    ("below_0p5_fraction", "{:.5f}"),
    ("symbols", "{:d}"),
    ("clip_db", "{:.2f}"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="EVM of a 16-QAM OFDM signal through the PA's table model")
    parser.add_argument("table", help="model table (delay_ps, points, rows of vdd amplitude phase supply)")
    parser.add_argument("--out", required=True, help="work folder for the term tables and the model runs")
    parser.add_argument("--symbols", type=int, default=200)
    parser.add_argument("--clip-db", type=float, default=CLIP_DB)
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once, each on one thread")
    args = parser.parse_args(argv)

    try:
        figures = evm_figures(args.table, args.out, symbols=args.symbols, clip_db=args.clip_db, jobs=args.jobs)
    except (ModelError, OSError) as error:
        print(f"pa_evm: {error}", file=sys.stderr)
        return 1

    print("# each term is a model run with that impairment alone, and every term includes the clipping at 1.1 V")
    for name, layout in PRINTED:
        print(f"{name} = {layout.format(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
