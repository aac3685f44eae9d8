import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pa_measure as measure  # noqa: E402
from pa_measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 2.6e9


def uneven_time(stop, count=20000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


# fundamental and phase

def test_fundamental_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(10e-9)
    signal = 0.3 + 0.7 * np.cos(2 * math.pi * F0 * time + math.radians(30)) + 0.2 * np.cos(4 * math.pi * F0 * time)
    phasor = measure.fundamental(time, signal, F0, 10)
    assert abs(phasor) == pytest.approx(0.7, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30, abs=0.2)


def test_fundamental_of_a_square_wave_is_four_over_pi():
    time = np.linspace(0, 10 / F0, 200001)
    square = np.where(np.sin(2 * math.pi * F0 * time) >= 0, 1.0, -1.0)
    assert abs(measure.fundamental(time, square, F0, 10)) == pytest.approx(4 / math.pi, rel=2e-3)


def test_relative_phase_of_a_delayed_output_is_negative():
    time = uneven_time(10e-9)
    delay = 10e-12
    drive = measure.fundamental(time, np.cos(2 * math.pi * F0 * time), F0, 10)
    output = measure.fundamental(time, np.cos(2 * math.pi * F0 * (time - delay)), F0, 10)
    assert measure.relative_phase_deg(output, drive) == pytest.approx(-360 * F0 * delay, abs=0.1)
    assert measure.relative_phase_deg(drive, output) == pytest.approx(360 * F0 * delay, abs=0.1)


def harmonic_signal(time, second_dbc, third_dbc):
    omega = 2 * math.pi * F0
    return (0.25 + 0.8 * np.cos(omega * time + math.radians(20))
            + 0.8 * 10 ** (second_dbc / 20) * np.cos(2 * omega * time + math.radians(50))
            + 0.8 * 10 ** (third_dbc / 20) * np.cos(3 * omega * time - math.radians(70)))


def test_harmonics_in_dbc_are_not_swapped():
    time = uneven_time(10e-9)
    signal = harmonic_signal(time, -12.0, -20.0)
    assert measure.harmonic_dbc(time, signal, F0, 2, 10) == pytest.approx(-12.0, abs=0.1)
    assert measure.harmonic_dbc(time, signal, F0, 3, 10) == pytest.approx(-20.0, abs=0.1)
    swapped = harmonic_signal(time, -20.0, -12.0)
    assert measure.harmonic_dbc(time, swapped, F0, 2, 10) == pytest.approx(-20.0, abs=0.1)
    assert measure.harmonic_dbc(time, swapped, F0, 3, 10) == pytest.approx(-12.0, abs=0.1)


def test_harmonic_phasor_is_that_of_a_cosine():
    time = uneven_time(10e-9)
    second = measure.harmonic(time, harmonic_signal(time, -12.0, -20.0), F0, 10, order=2)
    assert abs(second) == pytest.approx(0.8 * 10 ** (-12 / 20), rel=2e-3)
    assert math.degrees(np.angle(second)) == pytest.approx(50, abs=0.3)


def test_harmonic_refusals():
    time = uneven_time(10e-9)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(time, np.zeros_like(time), F0, 2, 10)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(time, np.cos(2 * math.pi * F0 * time), F0, 1, 10)
    with pytest.raises(MeasureError):
        measure.harmonic(time, np.cos(2 * math.pi * F0 * time), F0, 10, order=1.5)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(time, np.cos(2 * math.pi * F0 * time), F0, 2, 40)


def test_ratio_in_db():
    assert measure.ratio_db(0.033, 3.3) == pytest.approx(-40.0)
    assert measure.ratio_db(3.3, 0.033) == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        measure.ratio_db(0.0, 3.3)
    with pytest.raises(MeasureError):
        measure.ratio_db(0.033, -3.3)


def test_fundamental_refuses_a_window_outside_the_data():
    time = np.linspace(0, 2e-9, 1000)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.zeros_like(time), F0, 10)


def test_fundamental_refuses_time_that_does_not_rise():
    time = np.linspace(0, 10e-9, 1000)
    time[500] = time[499]
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.zeros_like(time), F0, 10)


# power and efficiency

def test_power_of_one_volt_into_50_ohm_is_10_dbm():
    assert measure.power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.power_dbm(0.5, 50.0) == pytest.approx(10.0 - 20 * math.log10(2), abs=1e-9)


def test_average_power_of_a_rippled_supply():
    time = uneven_time(10e-9)
    current = 0.02 + 0.01 * np.sin(2 * math.pi * F0 * time)
    assert measure.average_power(time, np.full_like(time, 1.1), current, 5e-9, 5e-9 + 10 / F0) == pytest.approx(0.022, rel=1e-3)


def test_efficiency_and_its_refusals():
    assert measure.efficiency_pct(0.01, 0.04) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        measure.efficiency_pct(0.01, 0.0)
    with pytest.raises(MeasureError):
        measure.efficiency_pct(0.01, -0.04)
    with pytest.raises(MeasureError):
        measure.efficiency_pct(-0.01, 0.04)


def test_total_efficiency_with_unequal_rails():
    rails = {"venv": 0.050, "vdrv": 0.020, "vddh": 0.005}
    assert measure.total_efficiency_pct(0.030, rails) == pytest.approx(40.0)
    assert measure.total_efficiency_pct(0.030, {"venv": 0.050, "vdrv": 0.020}) == pytest.approx(100 * 0.03 / 0.07)


def test_total_efficiency_refuses_a_rail_that_is_not_drawn():
    with pytest.raises(MeasureError, match="vdrv"):
        measure.total_efficiency_pct(0.030, {"venv": 0.050, "vdrv": -0.020, "vddh": 0.005})
    with pytest.raises(MeasureError, match="vddh"):
        measure.total_efficiency_pct(0.030, {"venv": 0.050, "vdrv": 0.020, "vddh": 0.0})
    with pytest.raises(MeasureError):
        measure.total_efficiency_pct(0.030, {})


def test_window_mean():
    time = np.linspace(0, 1, 1001)
    assert measure.window_mean(time, time, 0.2, 0.6) == pytest.approx(0.4, abs=1e-6)


def test_peak_counts_only_from_the_start():
    time = np.linspace(0, 1, 11)
    signal = np.array([9, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert measure.peak(time, signal, 0.0) == 9
    assert measure.peak(time, signal, 0.1) == 5


def test_extremes_of_a_rippled_rail_inside_the_window():
    time = uneven_time(10e-9)
    omega = 2 * math.pi * F0
    rail = 1.18 + 0.004 * np.cos(2 * omega * time) - 0.2 * np.exp(-((time - 2e-9) / 20e-12) ** 2)
    low, high = measure.extremes(time, rail, 5e-9, 5e-9 + 10 / F0)
    assert high - low == pytest.approx(0.008, abs=2e-5)
    assert low == pytest.approx(1.176, abs=1e-5)
    low, _ = measure.extremes(time, rail, 1e-9)
    assert low == pytest.approx(0.98 + 0.004 * math.cos(2 * omega * 2e-9), abs=1e-3)


def test_extremes_take_the_window_ends_between_samples():
    time = np.linspace(0, 1, 11)
    assert measure.extremes(time, time, 0.25, 0.75) == pytest.approx((0.25, 0.75))
    assert measure.extremes(time, -time, 0.25) == pytest.approx((-1.0, -0.25))
    with pytest.raises(MeasureError):
        measure.extremes(time, time, 0.5, 1.5)


# linearity

def test_best_line_error_of_a_centre_bump():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = x.copy()
    y[2] += 0.5
    assert measure.best_line_error_pct(x, y, 4.0) == pytest.approx(10.0)
    assert measure.best_line_error_pct(x, 3 * x - 1, 11.0) == pytest.approx(0.0, abs=1e-9)


def test_best_line_error_refuses_short_or_unequal_input():
    with pytest.raises(MeasureError):
        measure.best_line_error_pct([0, 1], [0, 1], 1.0)
    with pytest.raises(MeasureError):
        measure.best_line_error_pct([0, 1, 2], [0, 1], 1.0)


def test_spread_in_both_orders_and_across_the_wrap():
    assert measure.spread_deg([10, -5, 3]) == pytest.approx(15)
    assert measure.spread_deg([3, -5, 10]) == pytest.approx(15)
    assert measure.spread_deg([179, -179]) == pytest.approx(2)
    with pytest.raises(MeasureError):
        measure.spread_deg([4])


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}, "max") == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, "max") == ("b", 3.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, "min") == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, "min") == ("a", 1.0)
    with pytest.raises(MeasureError):
        measure.worst({}, "max")


# edges

def test_edge_times_tell_rise_from_fall():
    period = 1 / F0
    time = np.linspace(0, 8 * period, 80001)
    phase = (time % period) / period
    rise = 40e-12 / period
    fall = 60e-12 / period
    wave = np.clip(np.minimum(phase / rise, (0.5 + fall - phase) / fall), 0, 1) * 1.2
    measured_rise, measured_fall = measure.edge_times(time, wave, 0.0, 1.2, 0.0)
    assert measured_rise == pytest.approx(32e-12, rel=0.02)
    assert measured_fall == pytest.approx(48e-12, rel=0.02)


def test_edge_times_refuse_a_flat_signal():
    time = np.linspace(0, 4e-9, 1000)
    with pytest.raises(MeasureError):
        measure.edge_times(time, np.zeros_like(time), 0.0, 1.2, 0.0)


def test_first_rise_of_a_drive():
    period = 1 / F0
    time = np.linspace(0, 4 * period, 4001)
    assert measure.first_rise(time, 0.6 + 0.7 * np.cos(2 * math.pi * F0 * time)) == pytest.approx(0.75 * period, rel=1e-4)
    pulse = np.where((time % period) > 0.4 * period, 1.2, 0.0)
    assert measure.first_rise(time, pulse) == pytest.approx(0.4 * period, abs=period / 1000)


def test_first_rise_refuses_a_flat_or_falling_signal():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.first_rise(time, np.full_like(time, 1.2))
    with pytest.raises(MeasureError):
        measure.first_rise(time, np.where(time < 0.5e-9, 1.2, 0.0))


# gate rises over 0 to 0.1 of a cycle and falls over 0.5 to 0.6, s falls in a ramp
def gate_and_switch(cycles=10):
    period = 1 / F0
    time = np.linspace(0, cycles * period, cycles * 2000 + 1)
    cycle = (time % period) / period
    gate = 1.2 * np.clip(np.minimum(cycle / 0.1, (0.6 - cycle) / 0.1), 0, 1)
    switch = 0.8 - 0.75 / 0.58 * (cycle - 0.01)
    return time, gate, switch


def test_value_at_the_rising_ten_percent_point():
    time, gate, switch = gate_and_switch()
    stop = time[-1]
    start = stop - 8 / F0
    # s is 0.8 at the rising 10 % point, 0.05 at the falling one and 0.697 at the rising 90 % one
    assert measure.mean_at_rising_edges(time, gate, 0.12, switch, start, stop) == pytest.approx(0.8, abs=1e-3)
    assert measure.mean_at_rising_edges(time, -gate, -0.12, switch, start, stop) == pytest.approx(0.05, abs=1e-3)
    assert measure.mean_at_rising_edges(time, gate, 1.08, switch, start, stop) == pytest.approx(0.8 - 0.75 * 0.08 / 0.58, abs=1e-3)


def test_value_at_rising_edges_refuses_too_few_edges():
    time, gate, switch = gate_and_switch()
    stop = time[-1]
    with pytest.raises(MeasureError):
        measure.mean_at_rising_edges(time, gate, 0.12, switch, stop - 2 / F0, stop)
    with pytest.raises(MeasureError):
        measure.mean_at_rising_edges(time, gate, 1.5, switch, stop - 8 / F0, stop)
    with pytest.raises(MeasureError):
        measure.mean_at_rising_edges(time, gate, 0.12, switch, stop - 8 / F0, stop + 1e-9)


# loop

def two_pole_loop(crossover, second_pole, first_pole=1e5):
    frequency = np.logspace(3, 10, 281)
    gain = math.hypot(1, crossover / first_pole) * math.hypot(1, crossover / second_pole)
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    margin = 180 - math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))
    return frequency, loop, margin


def test_phase_margin_of_a_two_pole_loop():
    frequency, loop, margin = two_pole_loop(40e6, 40e6 / math.tan(math.radians(30)))
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(margin, abs=0.5)
    assert margin == pytest.approx(60, abs=0.2)


def test_phase_margin_refuses_positive_feedback():
    frequency, loop, _ = two_pole_loop(40e6, 70e6)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, -loop)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, 100 / (1 + 1j * frequency / 1e9))


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(4, 10, 241)
    response = 1.0 / (1 + 1j * frequency / 45e6)
    assert measure.bandwidth_3db(frequency, response) == pytest.approx(45e6, rel=0.01)
    assert measure.bandwidth_3db(frequency, 2 * response) == pytest.approx(45e6, rel=0.01)


# data files

def test_read_complex_pairs():
    data = measure.read_wrdata(os.path.join(CASES, "complex_pair.dat"))
    assert data["t"][0] == pytest.approx(2 - 1j)
    assert data["h"][1] == pytest.approx(0.9 - 0.1j)
    assert data["frequency"][1] == pytest.approx(2e6)


def test_read_keeps_the_later_row_of_a_repeated_time():
    data = measure.read_wrdata(os.path.join(CASES, "repeated_time.dat"))
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]
    assert list(data["v"]) == [0.0, 0.7, 0.9]
    assert list(data["i"]) == [1.0, 3.0, 4.0]
    # a time that falls is left in, for the window to refuse
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.window_mean(np.array([0.0, 2e-12, 1e-12, 3e-12]), np.ones(4), 0.0, 3e-12)


@pytest.mark.parametrize("name", ["garbled_number.dat", "short_row.dat", "header_only.dat", "missing.dat"])
def test_read_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


def test_missing_vector_is_an_error():
    data = measure.read_wrdata(os.path.join(CASES, "complex_pair.dat"))
    with pytest.raises(MeasureError):
        measure.vector(data, "vco", "complex_pair.dat")


# envelope track and step delay

EDGE = 0.5e-9


def ramp(time, start):
    return np.clip((time - start) / EDGE, 0.0, 1.0)


def carrier(amplitude, time):
    return amplitude * np.cos(2 * math.pi * F0 * time + 0.4)


def test_envelope_track_follows_a_known_amplitude():
    time = uneven_time(20e-9, count=60000)
    amplitude = 0.3 + 0.6 * ramp(time, 10e-9)
    centres, track = measure.envelope_track(time, carrier(amplitude, time), F0, 1e-9, 19e-9)
    assert centres[1] - centres[0] == pytest.approx(1 / (8 * F0))
    assert centres[0] == pytest.approx(1e-9 + 0.5 / F0)
    assert np.allclose(track[centres < 9.5e-9], 0.3, rtol=3e-3)
    assert np.allclose(track[centres > 11e-9], 0.9, rtol=3e-3)


@pytest.mark.parametrize("delay", [100e-12, 300e-12, 1.2e-9])
def test_step_delay_of_a_delayed_carrier(delay):
    time = uneven_time(40e-9, count=120000)
    amplitude = 0.4 + 0.4 * ramp(time, 15e-9 + delay)
    reference = 0.5 + 0.5 * ramp(time, 15e-9)
    centres, track = measure.envelope_track(time, carrier(amplitude, time), F0, 5e-9, 39e-9)
    _, supply = measure.cycle_means(time, reference, F0, 5e-9, 39e-9)
    windows = ((6e-9, 14e-9), (32e-9, 38e-9), 14e-9, 38e-9)
    assert measure.step_delay_s(centres, track, supply, *windows) == pytest.approx(delay, abs=8e-12)
    assert measure.step_delay_s(centres, supply, track, *windows) == pytest.approx(-delay, abs=8e-12)


# The output is the drive delayed whole, carrier and phase step alike, as through a network of that
# group delay. A phase step that moves only the envelope of a carrier that stays put is no delayed
# copy, and then the one-cycle windows leave an error of up to about a tenth of a period.
@pytest.mark.parametrize("delay, step_deg", [(150e-12, 30.0), (400e-12, -30.0), (1.0e-9, 60.0)])
def test_phase_track_and_step_delay_of_a_delayed_phase_step(delay, step_deg):
    time = uneven_time(40e-9, count=120000)
    step = np.radians(step_deg)
    reference = np.cos(2 * math.pi * F0 * time + step * ramp(time, 15e-9))
    output = 0.3 * np.cos(2 * math.pi * F0 * (time - delay) + step * ramp(time - delay, 15e-9))
    centres, drive = measure.phase_track(time, reference, F0, 5e-9, 39e-9)
    _, track = measure.phase_track(time, output, F0, 5e-9, 39e-9)
    assert np.allclose(drive[centres < 14e-9], drive[0], atol=1e-3)
    assert drive[-1] - drive[0] == pytest.approx(step_deg, abs=1e-3)
    assert track[0] - drive[0] == pytest.approx(-360 * F0 * delay + 360 * round(F0 * delay), abs=1e-3)
    windows = ((6e-9, 14e-9), (32e-9, 38e-9), 14e-9, 38e-9)
    assert measure.step_delay_s(centres, track, drive, *windows) == pytest.approx(delay, abs=8e-12)
    assert measure.step_delay_s(centres, drive, track, *windows) == pytest.approx(-delay, abs=8e-12)


def test_phase_track_is_unwrapped_and_follows_a_later_signal_downwards():
    time = uneven_time(20e-9, count=60000)
    # a frequency 1 % above the carrier turns the phase by 3.6 deg a cycle, through +-180 deg
    faster = np.cos(2 * math.pi * 1.01 * F0 * time)
    centres, track = measure.phase_track(time, faster, F0, 1e-9, 19e-9)
    assert np.all(np.diff(track) > 0)
    assert track[-1] - track[0] == pytest.approx(3.6 * F0 * (centres[-1] - centres[0]), rel=1e-2)
    later = np.cos(2 * math.pi * F0 * (time - 50e-12))
    _, moved = measure.phase_track(time, later, F0, 1e-9, 19e-9)
    assert np.allclose(moved, -360 * F0 * 50e-12, atol=1e-3)


def test_phase_track_refuses_a_signal_without_a_fundamental():
    time = uneven_time(10e-9, count=20000)
    with pytest.raises(MeasureError):
        measure.phase_track(time, np.zeros_like(time), F0, 1e-9, 9e-9)


def test_step_delay_of_a_falling_first_order_response_is_its_time_constant():
    # the area of a first-order response lags its input by exactly the time constant
    time = np.linspace(0, 60e-9, 240001)
    tau = 2e-9
    reference = 1.0 - 0.5 * ramp(time, 15e-9)
    spacing = time[1] - time[0]
    amplitude = np.empty_like(time)
    amplitude[0] = 0.9
    target = 0.3 + 0.6 * (reference - 0.5) / 0.5
    for index in range(1, len(time)):
        amplitude[index] = amplitude[index - 1] + (target[index] - amplitude[index - 1]) * spacing / tau
    centres, track = measure.envelope_track(time, carrier(amplitude, time), F0, 5e-9, 59e-9)
    _, supply = measure.cycle_means(time, reference, F0, 5e-9, 59e-9)
    found = measure.step_delay_s(centres, track, supply, (6e-9, 14e-9), (50e-9, 58e-9), 14e-9, 58e-9)
    assert found == pytest.approx(tau, rel=0.01)


def test_step_delay_refuses_a_flat_track_and_an_empty_window():
    centres = np.linspace(0, 10e-9, 27)
    flat = np.full(27, 0.5)
    stepped = np.where(centres > 5e-9, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.step_area_s(centres, flat, (0, 4e-9), (6e-9, 10e-9), 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.step_area_s(centres, stepped, (20e-9, 30e-9), (6e-9, 10e-9), 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.step_area_s(centres[::-1], stepped, (0, 4e-9), (6e-9, 10e-9), 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.step_area_s(centres, stepped[:-1], (0, 4e-9), (6e-9, 10e-9), 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.cycle_centres(F0, 0, 0.9 / F0)


def test_line_through_zero_sees_the_offset_that_the_best_line_hides():
    x = np.array([0.5, 0.7, 0.9, 1.1])
    offset = 2.0 * x - 0.2
    assert measure.best_line_error_pct(x, offset, 2.0) == pytest.approx(0.0, abs=1e-9)
    # slope through zero 2 - 0.2 * 3.2 / 2.76, worst at 0.5 V: 0.8 - 0.5 * 1.768116 = -0.084058
    expected = 100.0 * 0.0840580 / 2.0
    assert measure.zero_line_error_pct(x, offset, 2.0) == pytest.approx(expected, rel=1e-5)
    assert measure.zero_line_error_pct(x, 3.0 * x, 3.3) == pytest.approx(0.0, abs=1e-9)
    # the same offset upwards gives the same error, a doubled full scale half of it
    assert measure.zero_line_error_pct(x, 2.0 * x + 0.2, 2.0) == pytest.approx(expected, rel=1e-5)
    assert measure.zero_line_error_pct(x, offset, 4.0) == pytest.approx(expected / 2.0)


def test_line_through_zero_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.zero_line_error_pct([1.0], [1.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_line_error_pct([0.5, 1.0], [1.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_line_error_pct([0.0, 0.0], [1.0, 2.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_line_error_pct([0.5, 1.0], [1.0, 2.0], 0.0)


GATE_HZ = np.linspace(0.5e9, 20e9, 196)


def gate_node(resistance, capacitance, bypass=5e-12, bypass_esr=0.01375, stray=0.4e-12):
    omega = 2 * np.pi * GATE_HZ
    branch = 1 / (resistance + 1 / (1j * omega * capacitance))
    other = 1 / (bypass_esr + 1 / (1j * omega * bypass)) + 1j * omega * stray
    return branch + other


@pytest.mark.parametrize("resistance, capacitance", [(3.0, 1.84e-12), (6.0, 1.84e-12), (3.0, 0.92e-12),
                                                       (35.7, 1.84e-12)])
def test_series_rc_of_a_gate_behind_a_bypass(resistance, capacitance):
    fit = measure.series_rc(GATE_HZ, gate_node(resistance, capacitance), 0.5e9, 20e9)
    assert fit["resistance"] == pytest.approx(resistance, rel=1e-3)
    assert fit["capacitance"] == pytest.approx(capacitance, rel=1e-3)
    assert fit["misfit"] < 1e-4


def test_series_rc_does_not_read_the_bypass_loss_as_the_gate():
    plain = measure.series_rc(GATE_HZ, gate_node(3.0, 1.84e-12, bypass_esr=0.0), 0.5e9, 20e9)
    lossy = measure.series_rc(GATE_HZ, gate_node(3.0, 1.84e-12, bypass_esr=0.05), 0.5e9, 20e9)
    assert plain["resistance"] == pytest.approx(3.0, rel=1e-3)
    assert lossy["resistance"] == pytest.approx(3.0, rel=3e-3)


def test_series_rc_refuses_what_it_cannot_fit():
    with pytest.raises(measure.MeasureError, match="fewer than five"):
        measure.series_rc(GATE_HZ, gate_node(3.0, 1.84e-12), 30e9, 40e9)
    with pytest.raises(measure.MeasureError, match="equal length"):
        measure.series_rc(GATE_HZ[:-1], gate_node(3.0, 1.84e-12), 0.5e9, 20e9)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.series_rc(GATE_HZ, -gate_node(3.0, 1.84e-12), 0.5e9, 20e9)
    lossless = 1j * 2 * np.pi * GATE_HZ * 5e-12 + 1e-9 * (2 * np.pi * GATE_HZ) ** 2 * 1e-12
    with pytest.raises(measure.MeasureError):
        measure.series_rc(GATE_HZ, lossless, 0.5e9, 20e9)
