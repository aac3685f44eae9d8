"""Figures of the PA benches from the data files that each deck writes into its run folder.

usage: pa_post.py sweep|harm|typ|track|loop|startup|powerdown|wakeup|enedge|fixedbias|gate|vswr [RUN_FOLDER] [--table]

The run folder defaults to $SIGNOFF_DIR. Figures are printed as 'name = value'. Any missing
file, vector or point is an error (exit 1), and nothing is printed for that bench.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pa_measure import (MeasureError, average_power, bandwidth_3db, best_line_error_pct,  # noqa: E402
                        edge_times, efficiency_pct, extremes, first_rise, fundamental,
                        harmonic_dbc, mean_at_rising_edges, peak, phase_margin_deg, power_dbm,
                        ratio_db, read_wrdata, relative_phase_deg, series_rc, spread_deg,
                        total_efficiency_pct, vector, window_mean, worst, zero_line_error_pct)

CARRIER_HZ = 2.6e9
MEASURED_CYCLES = 10
LOAD_OHM = 50.0

SWEEP_POINTS = [0.0, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]
HARM_POINT = 1.1
TYP_POINTS = [round(0.05 * step, 2) for step in range(23)]
TRACK_STEPS = [(0.3, 40e-9), (0.5, 60e-9), (0.7, 80e-9), (0.9, 100e-9), (1.1, 120e-9)]
LOOP_CASES = [f"{tag}_{state}" for tag in ("0p3", "0p7", "1p1") for state in ("on", "off")]
STARTUP_RUNS = ["a", "b", "c"]
STARTUP_SETTLE_S = 2e-6
GATE_FIT_HZ = (0.5e9, 20e9)
GATE_MISFIT = 0.01
IDLE_WINDOW_S = 0.5e-6
POWERDOWN_LEVELS = [(0.0, 50e-9), (0.5, 100e-9), (1.1, 150e-9)]
POWERDOWN_CYCLES = 40
POWERDOWN_RAILS = {"vddh": "ivddh", "vdrv": "ivdrv", "vc": "ivc", "venv": "ienv"}
LEVEL_TOLERANCE_V = 0.01
WAKEUP_COPIES = {"low": 0.3, "high": 1.1}
WAKEUP_TOLERANCE_V = 0.03
WAKEUP_HOLD_S = 200e-9
EDGE_WINDOW_S = 200e-9
TURNON_FRACTION = 0.1


def tag(volts):
    return f"{volts:.2f}".replace(".", "p")


def point_file(bench, volts):
    return f"{bench}_{volts:.2f}.dat"


def carrier_figures(path):
    """The output fundamental and the envelope-supply power of one point, over its last cycles."""
    data = read_wrdata(path)
    get = lambda name: vector(data, name, path)  # noqa: E731
    time = get("time")
    stop = time[-1]
    start = stop - MEASURED_CYCLES / CARRIER_HZ
    output = fundamental(time, get("rfout"), CARRIER_HZ, MEASURED_CYCLES)
    drive = fundamental(time, get("rfsrc"), CARRIER_HZ, MEASURED_CYCLES)
    amplitude = abs(output)
    return get, {
        "path": path,
        "time": time,
        "data": data,
        "start": start,
        "stop": stop,
        "amplitude": amplitude,
        "phase": relative_phase_deg(output, drive),
        "output_w": amplitude ** 2 / (2.0 * LOAD_OHM),
        "supply_w": average_power(time, get("venvpin"), get("ienv"), start, stop),
        "driver_w": average_power(time, get("vdrvpin"), get("ivdrv"), start, stop),
    }


def point_figures(path):
    """Everything one envelope point of the whole PA gives."""
    get, point = carrier_figures(path)
    time, start, stop = point["time"], point["start"], point["stop"]
    venv = window_mean(time, get("venvpin"), start, stop)
    vc = window_mean(time, get("vcpin"), start, stop)
    vco = window_mean(time, get("vco"), start, stop)
    point.update({
        "vco_error": vco - (venv + vc / 2.0),
        "ictl": window_mean(time, get("ivddh"), start, stop),
        "control_w": average_power(time, get("vddhpin"), get("ivddh"), start, stop),
        "vds_switch": peak(time, get("s"), time[0]),
        "vds_cascode": peak(time, get("d") - get("s"), time[0]),
        "vgd_cascode": peak(time, np.abs(get("d") - get("vco")), time[0]),
    })
    return point


def load_points(folder, bench, points):
    results = {}
    for volts in points:
        results[volts] = point_figures(os.path.join(folder, point_file(bench, volts)))
    return results


def span(points, low, high):
    """The points from low to high, both of which must be there."""
    inside = [volts for volts in sorted(points) if low - 1e-9 <= volts <= high + 1e-9]
    if not inside or abs(inside[0] - low) > 1e-9 or abs(inside[-1] - high) > 1e-9:
        raise MeasureError(f"the figures over {low:.2f} to {high:.2f} V need points at both ends")
    return inside


def envelope_figures(points):
    """Phase spread, best-line error and envelope ratio over 0.5 to 1.1 V."""
    envelope = span(points, 0.5, 1.1)
    amplitudes = [points[volts]["amplitude"] for volts in envelope]
    return {
        "pm_spread_deg": spread_deg([points[volts]["phase"] for volts in envelope]),
        "am_error_pct": best_line_error_pct(envelope, amplitudes, points[1.1]["amplitude"]),
        "am_error_zero_pct": zero_line_error_pct(envelope, amplitudes, points[1.1]["amplitude"]),
        "envelope_ratio": points[0.5]["amplitude"] / points[1.1]["amplitude"],
    }


def feedthrough_db(points):
    span(points, 0.0, 1.1)
    return ratio_db(points[0.0]["amplitude"], points[1.1]["amplitude"])


def rail_extremes(points, column):
    """Least minimum and largest maximum of a rail over every point, after the first drive edge."""
    lows = {}
    highs = {}
    for volts, point in points.items():
        get = lambda name: vector(point["data"], name, point["path"])  # noqa: E731
        edge = first_rise(point["time"], get("rfsrc"))
        lows[volts], highs[volts] = extremes(point["time"], get(column), edge)
    return worst(lows, "min")[1], worst(highs, "max")[1]


def sweep(folder):
    points = load_points(folder, "sweep", SWEEP_POINTS)
    full = points[1.1]
    low = points[0.5]
    tracked = {volts: point for volts, point in points.items() if volts >= 0.3 - 1e-9}
    figures = {
        "pout_dbm": power_dbm(full["amplitude"], LOAD_OHM),
        "drain_eff_pct": efficiency_pct(full["output_w"], full["supply_w"]),
        "drain_eff_low_pct": efficiency_pct(low["output_w"], low["supply_w"]),
        "vds_switch_peak_v": worst({v: p["vds_switch"] for v, p in points.items()}, "max")[1],
        "vds_cascode_peak_v": worst({v: p["vds_cascode"] for v, p in points.items()}, "max")[1],
        "vgd_cascode_peak_v": worst({v: p["vgd_cascode"] for v, p in points.items()}, "max")[1],
        "vco_error_mv": 1e3 * worst({v: abs(p["vco_error"]) for v, p in tracked.items()}, "max")[1],
        "ictl_ma": 1e3 * worst({v: p["ictl"] for v, p in points.items()}, "max")[1],
    }
    figures.update(envelope_figures(points))

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set, so the gate edges have no levels")
    get = lambda name: vector(full["data"], name, full["path"])  # noqa: E731
    time = full["time"]
    window = (full["start"], full["stop"])
    rise, fall = edge_times(time, get("g"), 0.0, vdd, full["start"])

    # the gate swings from 0 to the driver rail at the pins, not to the source's level
    rail = window_mean(time, get("vdrvpin"), *window)
    if not rail > 0:
        raise MeasureError(f"{full['path']}: driver rail {rail:.4g} V is not positive")
    turnon = mean_at_rising_edges(time, get("g"), TURNON_FRACTION * rail, get("s"), *window)

    ripple_low, ripple_high = extremes(time, get("vdrvpin"), *window)
    vdrv_min, vdrv_max = rail_extremes(points, "vdrvpin")
    vddh_min, vddh_max = rail_extremes(points, "vddhpin")
    rails = {"venv": full["supply_w"], "vdrv": full["driver_w"], "vddh": full["control_w"]}
    design = {
        "gate_rise_ps": 1e12 * rise,
        "gate_fall_ps": 1e12 * fall,
        "venv_current_ma": 1e3 * window_mean(time, get("ienv"), *window),
        "driver_mw": 1e3 * full["driver_w"],
        "control_mw": 1e3 * full["control_w"],
        "total_eff_pct": total_efficiency_pct(full["output_w"], rails),
        "feedthrough_db": feedthrough_db(points),
        "feedthrough_phase_deg": points[0.0]["phase"],
        **harmonics_dbc(full),
        "turnon_vds_v": turnon,
        "vdrv_ripple_mv": 1e3 * (ripple_high - ripple_low),
        "vdrv_min_v": vdrv_min,
        "vdrv_max_v": vdrv_max,
        "vddh_min_v": vddh_min,
        "vddh_max_v": vddh_max,
    }
    for volts in SWEEP_POINTS:
        design[f"phase_{tag(volts)}_deg"] = points[volts]["phase"]
        design[f"amplitude_{tag(volts)}_v"] = points[volts]["amplitude"]
    return figures, design


def harmonics_dbc(point):
    """H2 and H3 at the output against its fundamental, over the measured cycles of one point."""
    rfout = vector(point["data"], "rfout", point["path"])
    return {f"h{order}_dbc": harmonic_dbc(point["time"], rfout, CARRIER_HZ, order, MEASURED_CYCLES)
            for order in (2, 3)}


def harm(folder):
    """The output harmonics of one point at full envelope, for the harmonic rows."""
    _, point = carrier_figures(os.path.join(folder, point_file("harm", HARM_POINT)))
    figures = harmonics_dbc(point)
    figures["pout_dbm"] = power_dbm(point["amplitude"], LOAD_OHM)
    design = {"drain_eff_pct": efficiency_pct(point["output_w"], point["supply_w"])}
    return figures, design


def reference_point(path):
    """One envelope point of the fixed-bias reference run, which has no control circuit."""
    get, point = carrier_figures(path)
    point["vco"] = window_mean(point["time"], get("vco"), point["start"], point["stop"])
    return point


def fixedbias(folder):
    """The sweep's envelope figures with the cascode gate held by a fixed source (a reference run)."""
    points = {volts: reference_point(os.path.join(folder, point_file("fixedbias", volts)))
              for volts in SWEEP_POINTS}
    full = points[1.1]
    low = points[0.5]
    figures = {
        "pout_dbm": power_dbm(full["amplitude"], LOAD_OHM),
        "drain_eff_pct": efficiency_pct(full["output_w"], full["supply_w"]),
        "drain_eff_low_pct": efficiency_pct(low["output_w"], low["supply_w"]),
    }
    figures.update(envelope_figures(points))
    design = {
        "feedthrough_db": feedthrough_db(points),
        "vco_1p10_v": full["vco"],
        "vco_0p50_v": low["vco"],
    }
    for volts in SWEEP_POINTS:
        design[f"phase_{tag(volts)}_deg"] = points[volts]["phase"]
        design[f"amplitude_{tag(volts)}_v"] = points[volts]["amplitude"]
    return figures, design


def typ(folder):
    points = load_points(folder, "typ", TYP_POINTS)
    figures = {"pm_spread_deg": envelope_figures(points)["pm_spread_deg"]}
    design = {
        "pm_spread_low_deg": spread_deg([points[volts]["phase"] for volts in span(points, 0.2, 1.1)]),
        "feedthrough_db": feedthrough_db(points),
    }
    for volts in TYP_POINTS:
        design[f"amplitude_{tag(volts)}_v"] = points[volts]["amplitude"]
        design[f"phase_{tag(volts)}_deg"] = points[volts]["phase"]
    return figures, design


def track(folder):
    path = os.path.join(folder, "track.dat")
    data = read_wrdata(path)
    time = vector(data, "time", path)
    errors = {}
    for volts, end in TRACK_STEPS:
        start = end - MEASURED_CYCLES / CARRIER_HZ
        venv = window_mean(time, vector(data, "venvpin", path), start, end)
        vc = window_mean(time, vector(data, "vcpin", path), start, end)
        vco = window_mean(time, vector(data, "vco", path), start, end)
        errors[volts] = abs(vco - (venv + vc / 2.0))
    design = {f"vco_error_{tag(volts)}_mv": 1e3 * error for volts, error in errors.items()}
    return {"vco_error_mv": 1e3 * worst(errors, "max")[1]}, design


def loop(folder):
    margins = {}
    bandwidths = {}
    for case in LOOP_CASES:
        path = os.path.join(folder, f"loop_{case}.dat")
        data = read_wrdata(path)
        frequency = np.real(vector(data, "frequency", path))
        margins[case] = phase_margin_deg(frequency, vector(data, "t", path))
        bandwidths[case] = bandwidth_3db(frequency, vector(data, "h", path))
    design = {}
    for case in LOOP_CASES:
        design[f"phase_margin_{case}_deg"] = margins[case]
        design[f"track_bw_{case}_mhz"] = 1e-6 * bandwidths[case]
    figures = {
        "phase_margin_deg": worst(margins, "min")[1],
        "track_bw_mhz": 1e-6 * worst(bandwidths, "min")[1],
    }
    return figures, design


def startup(folder):
    errors = {}
    design = {}
    for run in STARTUP_RUNS:
        path = os.path.join(folder, f"startup_{run}.dat")
        data = read_wrdata(path)
        time = vector(data, "time", path)
        ready = float(vector(data, "tready", path)[0])
        end = ready + STARTUP_SETTLE_S
        start = end - MEASURED_CYCLES / CARRIER_HZ
        venv = window_mean(time, vector(data, "venvpin", path), start, end)
        vc = window_mean(time, vector(data, "vcpin", path), start, end)
        vco = window_mean(time, vector(data, "vco", path), start, end)
        errors[run] = abs(vco - (venv + vc / 2.0))
        settled = (time[-1] - IDLE_WINDOW_S, time[-1])
        design[f"startup_{run}_error_mv"] = 1e3 * errors[run]
        design[f"startup_{run}_venv_ma"] = 1e3 * window_mean(time, vector(data, "ienv", path), *settled)
        design[f"startup_{run}_ivddh_ma"] = 1e3 * window_mean(time, vector(data, "ivddh", path), *settled)
    idle = {run: abs(design[f"startup_{run}_venv_ma"]) for run in STARTUP_RUNS}
    figures = {
        "vco_error_mv": 1e3 * worst(errors, "max")[1],
        "steady_rail_error_mv": 1e3 * errors["c"],
        "venv_idle_ma": worst(idle, "max")[1],
    }
    return figures, design


def powerdown(folder):
    """Mean current from each rail at each envelope level, over whole carrier cycles before the next step."""
    path = os.path.join(folder, "powerdown.dat")
    data = read_wrdata(path)
    time = vector(data, "time", path)
    currents = {rail: {} for rail in POWERDOWN_RAILS}
    for volts, end in POWERDOWN_LEVELS:
        start = end - POWERDOWN_CYCLES / CARRIER_HZ
        venv = window_mean(time, vector(data, "venvpin", path), start, end)
        if abs(venv - volts) > LEVEL_TOLERANCE_V:
            raise MeasureError(f"{path}: VENV is {venv:.4g} V before {1e9 * end:g} ns, not {volts:.2f} V")
        for rail, column in POWERDOWN_RAILS.items():
            currents[rail][volts] = window_mean(time, vector(data, column, path), start, end)
    figures = {}
    design = {}
    for rail, levels in currents.items():
        figures[f"{rail}_ua"] = 1e6 * worst({volts: abs(current) for volts, current in levels.items()}, "max")[1]
        for volts, current in levels.items():
            design[f"{rail}_{tag(volts)}_ua"] = 1e6 * current
    return figures, design


def settling_time(time, error, tolerance, start):
    """Moment after `start` from which |error| stays within tolerance, held to the end of the data."""
    outside = np.nonzero((np.abs(error) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        raise MeasureError("the error is already within tolerance at the edge, so Vco was not parked")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the error is outside tolerance at the end of the data")
    before = abs(error[last])
    after = abs(error[last + 1])
    moment = time[last] + (before - tolerance) / (before - after) * (time[last + 1] - time[last])
    if time[-1] - moment < WAKEUP_HOLD_S:
        raise MeasureError(f"the error settles {1e9 * (time[-1] - moment):.3g} ns before the data ends, "
                           f"too late to show that it stays")
    return moment


def wakeup(folder):
    """Time from EN's mid-level to Vco staying within tolerance of Vdd + Vc/2, drive held low."""
    times = {}
    for copy, volts in WAKEUP_COPIES.items():
        path = os.path.join(folder, f"wakeup_{copy}.dat")
        data = read_wrdata(path)
        time = vector(data, "time", path)
        enable = vector(data, "en", path)
        venv = vector(data, "venvpin", path)
        if abs(venv[-1] - volts) > LEVEL_TOLERANCE_V:
            raise MeasureError(f"{path}: VENV ends at {venv[-1]:.4g} V, not {volts:.2f} V")
        if not enable[-1] - enable[0] > 0.5:
            raise MeasureError(f"{path}: EN does not rise (from {enable[0]:.3g} V to {enable[-1]:.3g} V)")
        edge = first_rise(time, enable)
        error = vector(data, "vco", path) - (venv + vector(data, "vcpin", path) / 2.0)
        try:
            times[copy] = settling_time(time, error, WAKEUP_TOLERANCE_V, edge) - edge
        except MeasureError as problem:
            raise MeasureError(f"{path}: Vco against Vdd + Vc/2: {problem}") from None
    design = {f"wakeup_{copy}_ns": 1e9 * moment for copy, moment in times.items()}
    return {"wakeup_ns": 1e9 * worst(times, "max")[1]}, design


def enedge(folder):
    """Peak stress of the switch and cascode over the window after each EN edge."""
    path = os.path.join(folder, "enedge.dat")
    data = read_wrdata(path)
    time = vector(data, "time", path)
    enable = vector(data, "en", path)
    s = vector(data, "s", path)
    d = vector(data, "d", path)
    vco = vector(data, "vco", path)
    try:
        edges = {"fall": first_rise(time, -enable), "rise": first_rise(time, enable)}
    except MeasureError as problem:
        raise MeasureError(f"{path}: EN: {problem}") from None
    stresses = {"vds_switch": s, "vds_cascode": d - s, "vgd_cascode": np.abs(d - vco)}
    peaks = {name: {} for name in stresses}
    for edge, moment in edges.items():
        if moment + EDGE_WINDOW_S > time[-1]:
            raise MeasureError(f"{path}: the data ends {1e9 * (time[-1] - moment):.4g} ns after EN's {edge}")
        for name, signal in stresses.items():
            peaks[name][edge] = extremes(time, signal, moment, moment + EDGE_WINDOW_S)[1]
    figures = {f"{name}_peak_v": worst(values, "max")[1] for name, values in peaks.items()}
    design = {f"{name}_{edge}_v": value for name, values in peaks.items() for edge, value in values.items()}
    design.update({f"en_{edge}_ns": 1e9 * moment for edge, moment in edges.items()})
    return figures, design


def carrier_point(frequency, admittance, path):
    """The admittance at the carrier, which must be one of the sweep's points."""
    index = int(np.argmin(np.abs(frequency - CARRIER_HZ)))
    if abs(frequency[index] - CARRIER_HZ) > 1e6:
        raise MeasureError(f"{path}: no point at the carrier (nearest {frequency[index]:.4g} Hz)")
    return admittance[index]


def gate(folder):
    """Series resistance and capacitance behind the cascode gate and the switch gate."""
    figures = {}
    design = {}
    for name in ("cascode", "switch"):
        path = os.path.join(folder, f"{name}.dat")
        data = read_wrdata(path)
        frequency = np.real(vector(data, "frequency", path))
        admittance = vector(data, "yre", path) + 1j * vector(data, "yim", path)
        carrier = carrier_point(frequency, admittance, path)
        design[f"{name}_node_cap_ff"] = 1e15 * carrier.imag / (2.0 * np.pi * CARRIER_HZ)
        design[f"{name}_node_res_ohm"] = float(np.real(1.0 / carrier))
        if name == "cascode":
            # the bypass holds the node, so the gate's own branch is fitted apart from it
            branch = series_rc(frequency, admittance, *GATE_FIT_HZ)
            if branch["misfit"] > GATE_MISFIT:
                raise MeasureError(f"{path}: one series RC does not fit the cascode gate "
                                   f"({100 * branch['misfit']:.2g} % misfit)")
            figures["cascode_gate_res_ohm"] = branch["resistance"]
            design["cascode_gate_cap_ff"] = 1e15 * branch["capacitance"]
    return figures, design


def vswr(folder):
    """Supply current, device peaks and delivered power at full envelope into a 3:1 VSWR at eight phases.

    Each phase's load is checked at the carrier from the fundamentals of the RFOUT voltage and the
    load current, so a run whose line does not give the intended reflection is refused. The peaks
    are taken over the whole run, as the stress rows take them, and over the measured cycles alone.
    """
    phases = range(0, 360, 45)
    reflection = 0.5
    magnitude_tolerance = 0.02
    angle_tolerance_deg = 2.0
    stresses = ("vds_switch", "vds_cascode", "vgd_cascode")
    peaks = {name: {} for name in stresses}
    steady = {name: {} for name in stresses}
    currents = {}
    powers = {}
    design = {}
    for phase in phases:
        path = os.path.join(folder, f"vswr_{phase}.dat")
        point = point_figures(path)
        get = lambda name: vector(point["data"], name, path)  # noqa: E731
        time, start, stop = point["time"], point["start"], point["stop"]

        # load at the carrier, and the power that it takes
        voltage = fundamental(time, get("rfout"), CARRIER_HZ, MEASURED_CYCLES)
        current = fundamental(time, get("iload"), CARRIER_HZ, MEASURED_CYCLES)
        if abs(current) == 0:
            raise MeasureError(f"{path}: no load current at the carrier")
        impedance = voltage / current
        gamma = (impedance - LOAD_OHM) / (impedance + LOAD_OHM)
        offset = np.degrees(np.angle(gamma * np.exp(-1j * np.radians(phase))))
        if abs(abs(gamma) - reflection) > magnitude_tolerance or abs(offset) > angle_tolerance_deg:
            raise MeasureError(f"{path}: the load reflects {abs(gamma):.3f} at "
                               f"{np.degrees(np.angle(gamma)):.1f} deg, not {reflection} at {phase} deg")
        powers[phase] = 0.5 * float(np.real(voltage * np.conj(current)))
        if not powers[phase] > 0:
            raise MeasureError(f"{path}: the load takes {powers[phase]:.4g} W at the carrier")

        currents[phase] = window_mean(time, get("ienv"), start, stop)
        waves = {"vds_switch": get("s"), "vds_cascode": get("d") - get("s"),
                 "vgd_cascode": np.abs(get("d") - get("vco"))}
        for name in stresses:
            peaks[name][phase] = point[name]
            steady[name][phase] = extremes(time, waves[name], start, stop)[1]

        design[f"venv_current_{phase}_ma"] = 1e3 * currents[phase]
        design[f"pout_{phase}_dbm"] = float(10.0 * np.log10(powers[phase] / 1e-3))
        for name in stresses:
            design[f"{name}_{phase}_v"] = peaks[name][phase]
        for name in stresses:
            design[f"{name}_{phase}_steady_v"] = steady[name][phase]
        design[f"load_{phase}_re_ohm"] = float(np.real(impedance))
        design[f"load_{phase}_im_ohm"] = float(np.imag(impedance))

    worst_phase, worst_current = worst(currents, "max")
    figures = {
        "venv_current_ma": 1e3 * worst_current,
        "venv_current_phase_deg": worst_phase,
        "pout_least_dbm": float(10.0 * np.log10(worst(powers, "min")[1] / 1e-3)),
    }
    for name in stresses:
        figures[f"{name}_peak_v"] = worst(peaks[name], "max")[1]
    for name in stresses:
        figures[f"{name}_steady_v"] = worst(steady[name], "max")[1]
    return figures, design


BENCHES = {"sweep": sweep, "harm": harm, "typ": typ, "track": track, "loop": loop, "startup": startup,
           "powerdown": powerdown, "wakeup": wakeup, "enedge": enedge, "fixedbias": fixedbias, "gate": gate,
           "vswr": vswr}


def table(design):
    """Amplitude and phase against Vdd, one line a point, after the design prints of the whole sweep."""
    rows = ["vdd_v  amplitude_v  phase_deg"]
    shown = set()
    for name, value in design.items():
        if name.startswith("amplitude_"):
            point = name[len("amplitude_"):-len("_v")]
            phase = f"phase_{point}_deg"
            rows.append(f"{point.replace('p', '.'):>5}  {value:11.4f}  {design[phase]:9.2f}")
            shown.update({name, phase})
    return [f"{name} = {value:.6g}" for name, value in design.items() if name not in shown] + rows


def phase_table(design):
    """The load-mismatch prints as one line a phase, under a heading of their names."""
    pattern = re.compile(r"(.*?)_?(\d+)_?(.*)")
    columns = []
    rows = {}
    for name, value in design.items():
        match = pattern.fullmatch(name)
        if not match:
            raise MeasureError(f"design print {name} names no phase")
        column = "_".join(part for part in (match.group(1), match.group(3)) if part)
        if column not in columns:
            columns.append(column)
        rows.setdefault(int(match.group(2)), {})[column] = value
    lines = ["phase_deg  " + "  ".join(columns)]
    for phase, values in rows.items():
        lines.append(f"{phase:9d}  " + "  ".join(f"{values[column]:{len(column)}.4g}" for column in columns))
    return lines


TABLES = {"typ": table, "sweep": table, "vswr": phase_table}


def main(arguments):
    show_table = "--table" in arguments
    arguments = [argument for argument in arguments if argument != "--table"]
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"pa_post: no run folder ({folder!r})", file=sys.stderr)
        return 2
    try:
        figures, design = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"pa_post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    if show_table and arguments[0] not in TABLES:
        print(f"pa_post {arguments[0]}: no table for this bench", file=sys.stderr)
        return 2
    if show_table:
        try:
            rows = TABLES[arguments[0]](design)
        except MeasureError as error:
            print(f"pa_post {arguments[0]}: {error}", file=sys.stderr)
            return 1
        lines = [f"{name} = {value:.6g}" for name, value in figures.items()] + rows
    else:
        lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
        lines += [f"{name} = {value:.6g}" for name, value in design.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
