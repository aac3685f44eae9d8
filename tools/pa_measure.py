"""Measurements of the PA benches: fundamentals and harmonics, power, efficiency, rail levels,
edges, linearity and loop figures.

Every function refuses input that it cannot measure with MeasureError, so a bench that
cannot make a figure fails instead of printing a stale or default value.
"""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns of the same name (real, imaginary) and is
    returned as one complex array. Of rows that repeat a time, only the last is kept.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file, no vector names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")

    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice apart")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    # ngspice writes a breakpoint's time twice; the later row is the one after the breakpoint
    if "time" in vectors:
        kept = np.append(np.diff(vectors["time"]) != 0, True)
        if not np.all(kept):
            vectors = {name: values[kept] for name, values in vectors.items()}
    return vectors


def vector(vectors, name, source="data"):
    if name not in vectors:
        raise MeasureError(f"{source}: vector {name} is missing (has {', '.join(sorted(vectors))})")
    return vectors[name]


def _window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("time must be a vector of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    return time


def harmonic(time, signal, frequency, cycles, order=1, stop=None, points_per_cycle=512):
    """Complex amplitude at order times `frequency` over the last `cycles` periods before `stop`.

    The phasor is that of a cosine: signal = |c| cos(2 pi order f t + angle(c)).
    """
    if frequency <= 0 or cycles < 1:
        raise MeasureError("frequency and cycles must be positive")
    if order < 1 or order != int(order):
        raise MeasureError(f"harmonic order {order} is not a whole number of 1 or more")
    time = np.asarray(time, dtype=float)
    if stop is None:
        stop = time[-1]
    period = 1.0 / frequency
    start = stop - cycles * period
    _window(time, start, stop)
    count = int(cycles * points_per_cycle)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, np.asarray(signal, dtype=float))
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * order * frequency * grid))


def fundamental(time, signal, frequency, cycles, stop=None, points_per_cycle=512):
    return harmonic(time, signal, frequency, cycles, 1, stop, points_per_cycle)


def harmonic_dbc(time, signal, frequency, order, cycles, stop=None):
    """Level of one harmonic against the fundamental of the same window, in dBc."""
    if order < 2:
        raise MeasureError(f"harmonic order {order} is not above the fundamental")
    carrier = abs(fundamental(time, signal, frequency, cycles, stop))
    if carrier == 0:
        raise MeasureError("harmonic level against a zero fundamental")
    level = abs(harmonic(time, signal, frequency, cycles, order, stop))
    if level == 0:
        raise MeasureError(f"harmonic {order} is exactly zero, so it has no level in dB")
    return 20.0 * math.log10(level / carrier)


def ratio_db(amplitude, reference):
    """Amplitude against a reference amplitude, in dB."""
    if not amplitude > 0 or not reference > 0:
        raise MeasureError(f"ratio of amplitudes {amplitude:.4g} and {reference:.4g} has no level in dB")
    return 20.0 * math.log10(amplitude / reference)


def relative_phase_deg(output, reference):
    """Phase of one phasor against another, in degrees from -180 to 180."""
    if abs(output) == 0 or abs(reference) == 0:
        raise MeasureError("phase of a zero phasor")
    return math.degrees(np.angle(output / reference))


def window_mean(time, signal, start, stop):
    time = _window(time, start, stop)
    grid = np.linspace(start, stop, 4097)
    return float(np.trapezoid(np.interp(grid, time, np.asarray(signal, dtype=float)), grid) / (stop - start))


def average_power(time, voltage, current, start, stop):
    """Mean of v times i over the window; the sign is that of the data (current into the pin)."""
    time = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    ends_t = np.array([start, stop])
    points_t = np.concatenate([ends_t[:1], time[inside], ends_t[1:]])
    v = np.interp(points_t, time, np.asarray(voltage, dtype=float))
    i = np.interp(points_t, time, np.asarray(current, dtype=float))
    return float(np.trapezoid(v * i, points_t) / (stop - start))


def power_dbm(amplitude, load_ohm=50.0):
    if amplitude <= 0 or load_ohm <= 0:
        raise MeasureError("power of a zero amplitude or load")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load_ohm) / 1e-3)


def efficiency_pct(output_w, supply_w):
    if supply_w <= 0:
        raise MeasureError(f"supply power {supply_w} W is not positive")
    if output_w < 0:
        raise MeasureError(f"output power {output_w} W is negative")
    return 100.0 * output_w / supply_w


def total_efficiency_pct(output_w, rail_w):
    """Output power over the sum of named rail powers, each of which must be drawn by the IP."""
    if not rail_w:
        raise MeasureError("no rail powers to sum")
    for name, power in rail_w.items():
        if not power > 0:
            raise MeasureError(f"rail {name} draws {power:.4g} W, which is not positive")
    return efficiency_pct(output_w, sum(rail_w.values()))


def peak(time, signal, start):
    """Largest value from `start` to the end of the data."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start >= time[-1]:
        raise MeasureError(f"peak window starts at {start} s, after the data ends")
    return float(np.max(signal[time >= start]))


def extremes(time, signal, start, stop=None):
    """Least and largest value from `start` to `stop` (the end of the data by default)."""
    time = np.asarray(time, dtype=float)
    if stop is None:
        stop = time[-1]
    _window(time, start, stop)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    values = np.concatenate([np.interp([start, stop], time, signal), signal[inside]])
    return float(np.min(values)), float(np.max(values))


def _line_points(x, y, full_scale, least, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < least:
        raise MeasureError(f"{name} needs {least} or more points of equal length")
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    return x, y


def best_line_error_pct(x, y, full_scale):
    """Largest deviation of y from its least-squares straight line over x, in % of full_scale."""
    x, y = _line_points(x, y, full_scale, 3, "best line")
    slope, offset = np.polyfit(x, y, 1)
    return float(100.0 * np.max(np.abs(y - (slope * x + offset))) / full_scale)


def zero_line_error_pct(x, y, full_scale):
    """Largest deviation of y from its least-squares line through the origin, in % of full_scale."""
    x, y = _line_points(x, y, full_scale, 2, "a line through zero")
    if not np.any(x != 0):
        raise MeasureError("a line through zero needs a point away from zero")
    slope = float(np.dot(x, y) / np.dot(x, x))
    return float(100.0 * np.max(np.abs(y - slope * x)) / full_scale)


def series_rc(frequency, admittance, low, high):
    """Series R and C of the one lossy branch behind a driven node, from the node's admittance.

    Every other branch is taken as a capacitor, lossless or with a small series resistance of
    its own, so the real part follows G/w^2 = a/(1 + b w^2) + c, with a = R C^2 and b = (R C)^2;
    c holds the other branches' losses. The fit runs over low to high (Hz) and gives R = b/a and
    C = a/sqrt(b), with the largest relative misfit of G.
    """
    frequency = np.real(np.asarray(frequency))
    admittance = np.asarray(admittance)
    if frequency.shape != admittance.shape or frequency.ndim != 1:
        raise MeasureError("frequency and admittance must be vectors of equal length")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than five points between {low:.3g} and {high:.3g} Hz")
    omega = 2.0 * math.pi * frequency[inside]
    conductance = np.real(admittance[inside])
    if np.any(conductance <= 0):
        raise MeasureError("the node's conductance is not positive over the fit band")
    scaled = conductance / omega ** 2

    def fit(time_constant):
        basis = np.column_stack([1.0 / (1.0 + (omega * time_constant) ** 2), np.ones_like(omega)])
        weights = 1.0 / scaled
        coefficients = np.linalg.lstsq(basis * weights[:, None], scaled * weights, rcond=None)[0]
        misfit = np.max(np.abs(basis @ coefficients - scaled) / scaled)
        return misfit, coefficients

    # the branch's time constant from a log grid over the band, then refined around the best
    span = 1.0 / (2.0 * math.pi * np.array([high * 1e3, low * 1e-1]))
    grid = np.geomspace(*span, 400)
    errors = [fit(value)[0] for value in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError("the series time constant lies outside what the fit band can resolve")
    left, right = grid[best - 1], grid[best + 1]
    for _ in range(60):
        first = left + (right - left) * 0.382
        second = left + (right - left) * 0.618
        if fit(first)[0] < fit(second)[0]:
            right = second
        else:
            left = first
    time_constant = 0.5 * (left + right)
    misfit, (a, c) = fit(time_constant)
    if a <= 0:
        raise MeasureError("no lossy branch with a positive series resistance")
    resistance = time_constant ** 2 / a
    return {"resistance": float(resistance), "capacitance": float(a / time_constant),
            "misfit": float(misfit)}


def spread_deg(phases_deg):
    """Peak-to-peak spread of a list of phases, unwrapped along the list."""
    phases = np.asarray(phases_deg, dtype=float)
    if len(phases) < 2:
        raise MeasureError("spread needs two or more phases")
    unwrapped = np.degrees(np.unwrap(np.radians(phases)))
    return float(np.max(unwrapped) - np.min(unwrapped))


def worst(values, sense):
    """The worst of named values: 'max' picks the largest, 'min' the smallest. Returns (name, value)."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    if sense == "max":
        return max(values.items(), key=lambda item: item[1])
    if sense == "min":
        return min(values.items(), key=lambda item: item[1])
    raise MeasureError(f"unknown sense {sense}")


def _crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_rise(time, signal):
    """Moment at which a signal first rises through the middle of its range."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    low = np.min(signal)
    high = np.max(signal)
    if not high > low:
        raise MeasureError("a flat signal has no edge")
    moments = _crossings(time, signal, 0.5 * (low + high), True)
    if len(moments) == 0:
        raise MeasureError("the signal never rises through the middle of its range")
    return float(moments[0])


def mean_at_rising_edges(time, trigger, level, signal, start, stop):
    """Mean of `signal` at the moments `trigger` rises through `level` within the window."""
    time = _window(time, start, stop)
    trigger = np.asarray(trigger, dtype=float)
    keep = (time >= start) & (time <= stop)
    moments = _crossings(time[keep], trigger[keep], level, True)
    if len(moments) < 3:
        raise MeasureError(f"fewer than three rising edges through {level:.4g} in the window")
    return float(np.mean(np.interp(moments, time, np.asarray(signal, dtype=float))))


def edge_times(time, signal, low, high, start):
    """Mean 10-90% rise and fall times of a periodic signal after `start`."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = high - low
    if span <= 0:
        raise MeasureError("edge levels must rise")
    level10 = low + 0.1 * span
    level90 = low + 0.9 * span
    keep = time >= start
    time = time[keep]
    signal = signal[keep]

    def mean_edge(first, second):
        pairs = []
        for moment in first:
            later = second[second > moment]
            if len(later):
                pairs.append(later[0] - moment)
        if len(pairs) < 3:
            raise MeasureError("fewer than three edges in the window")
        return float(np.mean(pairs))

    rise = mean_edge(_crossings(time, signal, level10, True), _crossings(time, signal, level90, True))
    fall = mean_edge(_crossings(time, signal, level90, False), _crossings(time, signal, level10, False))
    return rise, fall


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a negative-feedback loop gain T (T > 0 at low frequency).

    The margin is 180 deg plus the unwrapped phase of T where |T| first falls through 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs rising frequencies")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at low frequency: wrong sign of feedback or of T")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1 in the data")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    weight = (math.log(magnitude[index - 1])) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing_phase = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    return float(180.0 + math.degrees(crossing_phase))


def bandwidth_3db(frequency, response):
    """Frequency where |H| first falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("response needs rising frequencies")
    if magnitude[0] <= 0:
        raise MeasureError("response is zero at low frequency")
    target = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB in the data")
    index = below[0]
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    weight = (math.log(target) - log_m[0]) / (log_m[1] - log_m[0])
    return float(math.exp(log_f[0] + weight * (log_f[1] - log_f[0])))


def cycle_centres(frequency, start, stop, per_cycle=1):
    """Centres of one-cycle windows that fit between start and stop, per_cycle of them a period."""
    if frequency <= 0 or per_cycle < 1 or per_cycle != int(per_cycle):
        raise MeasureError("frequency must be positive and per_cycle a whole number of 1 or more")
    period = 1.0 / frequency
    step = period / per_cycle
    count = int(math.floor((stop - start - period) / step + 1e-9)) + 1
    if stop - start < period * (1 - 1e-9):
        raise MeasureError(f"no whole cycle between {start:.4g} and {stop:.4g} s")
    return start + 0.5 * period + np.arange(count) * step


def envelope_track(time, signal, frequency, start, stop, per_cycle=8):
    """Amplitude of the fundamental over one-cycle windows from start to stop, at the windows' centres.

    The windows overlap (per_cycle a period) because a single window's amplitude carries a ripple at
    twice the carrier while the envelope moves, and the overlap averages it out of a step's area.
    """
    centres = cycle_centres(frequency, start, stop, per_cycle)
    half = 0.5 / frequency
    amplitudes = [abs(fundamental(time, signal, frequency, 1, stop=centre + half)) for centre in centres]
    return centres, np.array(amplitudes)


def phase_track(time, signal, frequency, start, stop, per_cycle=8):
    """Phase of the fundamental in degrees over one-cycle windows, unwrapped along the windows.

    The phase is taken against the fixed carrier exp(j 2 pi f t), so a signal that is moved later
    by d shows a phase that falls by 360 f d.
    """
    centres = cycle_centres(frequency, start, stop, per_cycle)
    half = 0.5 / frequency
    phasors = np.array([fundamental(time, signal, frequency, 1, stop=centre + half) for centre in centres])
    if np.any(np.abs(phasors) == 0):
        raise MeasureError("phase track of a window without a fundamental")
    return centres, np.degrees(np.unwrap(np.angle(phasors)))


def cycle_means(time, signal, frequency, start, stop, per_cycle=8):
    """Mean of a signal over one-cycle windows from start to stop, at the windows' centres."""
    centres = cycle_centres(frequency, start, stop, per_cycle)
    half = 0.5 / frequency
    return centres, np.array([window_mean(time, signal, centre - half, centre + half) for centre in centres])


def step_area_s(centres, values, before, after, start, stop):
    """Area above a step response normalised from its level over `before` to that over `after`.

    For a step at t0 that the response follows after a delay d, the area from start to stop is
    (t0 - start) + d, so the difference of two such areas over the same span is a delay.
    """
    centres = np.asarray(centres, dtype=float)
    values = np.asarray(values, dtype=float)
    if centres.ndim != 1 or len(centres) != len(values) or len(centres) < 3:
        raise MeasureError("a step track needs three or more centres and as many values")
    if np.any(np.diff(centres) <= 0):
        raise MeasureError("the centres of a step track must rise strictly")
    levels = []
    for low, high in (before, after):
        inside = (centres >= low) & (centres <= high)
        if not np.any(inside):
            raise MeasureError(f"no point of the track between {low:.4g} and {high:.4g} s")
        levels.append(float(np.mean(values[inside])))
    step = levels[1] - levels[0]
    if abs(step) <= 1e-6 * max(abs(levels[0]), abs(levels[1]), 1e-30):
        raise MeasureError("the track does not step between its two levels")
    span = (centres >= start) & (centres < stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"the track has too few points between {start:.4g} and {stop:.4g} s")
    spacing = float(np.mean(np.diff(centres)))
    return float(np.sum(1.0 - (values[span] - levels[0]) / step) * spacing)


def step_delay_s(centres, response, reference, before, after, start, stop):
    """Delay of a step response behind its reference step, both tracks on the same centres."""
    return (step_area_s(centres, response, before, after, start, stop)
            - step_area_s(centres, reference, before, after, start, stop))
