import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import pa_post  # noqa: E402

F0 = 2.6e9
VDD = 1.2


def write(path, columns):
    names = []
    parts = []
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            parts += [np.real(values), np.imag(values)]
        else:
            names.append(name)
            parts.append(values)
    rows = np.column_stack(parts)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")


TIME = np.arange(0, 10e-9 + 1e-15, 1e-12)
FEEDTHROUGH_V = 0.033
HARMONICS_DBC = {2: -15.0, 3: -25.0}
VDRV_PIN = VDD - 0.02
VDDH_PIN = 3.3


def amplitude_of(volts):
    return 3.0 * volts + (0.05 if abs(volts - 0.8) < 1e-9 else 0.0)


def phase_of(volts):
    return 20.0 + 10.0 * (volts - 0.5)


def bump(moment, height, width=20e-12):
    return height * np.exp(-((TIME - moment) / width) ** 2)


def sweep_point(folder, bench, volts, stress=None, leak=0.0, offsets=None):
    time = TIME
    omega = 2 * math.pi * F0
    cycle = (time * F0) % 1.0
    gate = VDD * np.clip(np.minimum(cycle / 0.1, (0.6 - cycle) / 0.1), 0, 1)
    amplitude = amplitude_of(volts) + leak
    rfout = amplitude * np.cos(omega * time + math.radians(phase_of(volts)))
    for order, level in HARMONICS_DBC.items():
        rfout += amplitude * 10 ** (level / 20) * np.cos(order * omega * time + math.radians(40 * order))
    # s and d fall together within each cycle, so d - s holds and s is known at every gate edge
    ramp = 0.5 * cycle
    stress = stress or {}
    columns = {
        "time": time,
        "rfsrc": 0.6 + 0.7 * np.cos(omega * time),
        "rfout": rfout,
        "venvpin": np.full_like(time, volts),
        "ienv": np.full_like(time, 0.05 * volts),
        "vcpin": np.full_like(time, 1.4),
        "vco": np.full_like(time, volts + 0.7 + 0.001 * volts),
        "ivddh": np.full_like(time, 1e-3 + 1e-4 * volts),
        "ivdrv": 6e-3 + 2e-3 * np.cos(2 * omega * time),
        "g": gate,
        "s": stress.get("s", 1.0) - ramp,
        "d": stress.get("d", 2.0 + volts) - ramp,
        "vdrvpin": VDRV_PIN + 0.004 * np.cos(2 * omega * time),
        "vddhpin": VDDH_PIN + 0.002 * np.cos(omega * time),
    }
    for name, offset in (offsets or {}).items():
        columns[name] = columns[name] + offset
    write(os.path.join(folder, pa_post.point_file(bench, volts)), columns)


def write_sweep(folder, stress=None, offsets=None):
    """Every sweep point, with a feedthrough at 0 V and per-point stress or column offsets."""
    stress = stress or {}
    offsets = offsets or {}
    for volts in pa_post.SWEEP_POINTS:
        leak = FEEDTHROUGH_V if volts == 0 else 0.0
        sweep_point(folder, "sweep", volts, stress.get(volts), leak, offsets.get(volts))


@pytest.fixture(scope="module")
def plain_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain_sweep")
    write_sweep(folder)
    return folder


@pytest.fixture
def sweep_copy(plain_sweep, tmp_path):
    folder = tmp_path / "sweep"
    shutil.copytree(plain_sweep, folder)
    return folder


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "pa_post.py"), bench, str(folder)],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def assert_envelope_figures(figures):
    """Power, efficiency and envelope figures of the points that sweep_point writes."""
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(3.3 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * (3.3 ** 2 / 100) / (1.1 * 0.055), rel=1e-3)
    assert figures["drain_eff_low_pct"] == pytest.approx(100 * (1.5 ** 2 / 100) / (0.5 * 0.025), rel=1e-3)
    assert figures["pm_spread_deg"] == pytest.approx(6.0, abs=0.05)
    assert figures["envelope_ratio"] == pytest.approx(1.5 / 3.3, rel=1e-3)


def test_sweep_figures(tmp_path):
    write_sweep(tmp_path, stress={0.7: {"s": 1.3, "d": 3.5}})
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 0, error
    assert_envelope_figures(figures)
    assert figures["vds_switch_peak_v"] == pytest.approx(1.3)
    assert figures["vds_cascode_peak_v"] == pytest.approx(2.2)
    assert figures["vgd_cascode_peak_v"] == pytest.approx(3.5 - 0.7 - 0.7 - 0.0007, abs=1e-6)
    assert figures["vco_error_mv"] == pytest.approx(1.1, abs=1e-3)
    assert figures["ictl_ma"] == pytest.approx(1.11, abs=1e-4)
    assert figures["gate_rise_ps"] == pytest.approx(0.08 / F0 * 1e12, rel=0.02)
    assert figures["gate_fall_ps"] == pytest.approx(0.08 / F0 * 1e12, rel=0.02)
    # one point 0.05 V high at 0.8 V: least-squares residual over seven points
    x = np.array([0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1])
    y = np.array([amplitude_of(v) for v in x])
    residual = np.max(np.abs(y - np.polyval(np.polyfit(x, y, 1), x)))
    assert figures["am_error_pct"] == pytest.approx(100 * residual / 3.3, rel=1e-3)
    assert figures["am_error_pct"] > 1.0
    # the amplitude is proportional but for the bump, so the line through zero sees the bump alone
    slope = np.dot(x, y) / np.dot(x, x)
    through_zero = np.max(np.abs(y - slope * x))
    assert figures["am_error_zero_pct"] == pytest.approx(100 * through_zero / 3.3, rel=1e-3)
    assert figures["am_error_zero_pct"] > 1.0
    # the mean envelope-supply current at 1.1 V, which the stack's straps carry
    assert figures["venv_current_ma"] == pytest.approx(55.0, rel=1e-6)


def test_sweep_design_prints(sweep_copy):
    code, figures, error = run_post("sweep", sweep_copy)
    assert code == 0, error
    assert figures["feedthrough_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["feedthrough_phase_deg"] == pytest.approx(phase_of(0.0), abs=0.05)
    assert figures["h2_dbc"] == pytest.approx(-15.0, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-25.0, abs=0.05)
    assert figures["phase_0p00_deg"] == pytest.approx(15.0, abs=0.05)
    assert figures["amplitude_0p00_v"] == pytest.approx(FEEDTHROUGH_V, rel=1e-3)

    # rail powers at the pins, with the driver current in phase with its rail ripple
    driver_w = VDRV_PIN * 6e-3 + 0.004 * 2e-3 / 2
    control_w = VDDH_PIN * 1.11e-3
    assert figures["driver_mw"] == pytest.approx(1e3 * driver_w, rel=1e-4)
    assert figures["control_mw"] == pytest.approx(1e3 * control_w, rel=1e-4)
    total = (3.3 ** 2 / 100) / (1.1 * 0.055 + driver_w + control_w)
    assert figures["total_eff_pct"] == pytest.approx(100 * total, rel=1e-4)

    # the gate rises through 10 % of the driver rail at cycle 0.0098 and falls through it at 0.59
    rising = 0.1 * (0.1 * VDRV_PIN / VDD)
    assert figures["turnon_vds_v"] == pytest.approx(1.0 - 0.5 * rising, abs=5e-4)

    assert figures["vdrv_ripple_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["vdrv_min_v"] == pytest.approx(VDRV_PIN - 0.004, abs=1e-4)
    assert figures["vdrv_max_v"] == pytest.approx(VDRV_PIN + 0.004, abs=1e-4)
    assert figures["vddh_min_v"] == pytest.approx(VDDH_PIN - 0.002, abs=1e-4)
    assert figures["vddh_max_v"] == pytest.approx(VDDH_PIN + 0.002, abs=1e-4)


@pytest.mark.parametrize("deep, shallow", [(0.0, 1.1), (1.1, 0.0)])
@pytest.mark.parametrize("rail, level", [("vdrvpin", VDRV_PIN), ("vddhpin", VDDH_PIN)])
def test_sweep_rail_extremes_in_both_orders(tmp_path, deep, shallow, rail, level):
    # bumps at whole cycles, where the ripple of either rail is at its top
    top = level + (0.004 if rail == "vdrvpin" else 0.002)
    dip = 5 / F0
    rise = 9 / F0
    offsets = {
        deep: {rail: bump(dip, -0.03) + bump(rise, 0.02)},
        shallow: {rail: bump(dip, -0.01) + bump(rise, 0.01)},
    }
    write_sweep(tmp_path, offsets=offsets)
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 0, error
    name = rail[:-3]
    assert figures[f"{name}_min_v"] == pytest.approx(top - 0.03, abs=2e-4)
    assert figures[f"{name}_max_v"] == pytest.approx(top + 0.02, abs=2e-4)
    # both bumps end before the measured window
    assert figures["vdrv_ripple_mv"] == pytest.approx(8.0, abs=0.05)


def test_sweep_rail_extremes_start_at_the_first_drive_edge(tmp_path):
    # the drive first rises at three quarters of a cycle, after this dip and overshoot
    early = 0.25 / F0
    offsets = {0.5: {"vdrvpin": bump(early, -0.2), "vddhpin": bump(early, 0.3)}}
    write_sweep(tmp_path, offsets=offsets)
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 0, error
    assert figures["vdrv_min_v"] == pytest.approx(VDRV_PIN - 0.004, abs=1e-4)
    assert figures["vddh_max_v"] == pytest.approx(VDDH_PIN + 0.002, abs=1e-4)


def test_sweep_keeps_the_zero_point_out_of_the_tracking_rows(tmp_path):
    # a Vco far off at 0 V must not reach the Vco error, while the stress and ictl rows take it
    offsets = {0.0: {"vco": np.full_like(TIME, 0.05), "ivddh": np.full_like(TIME, 1e-3)}}
    write_sweep(tmp_path, stress={0.0: {"s": 1.4}}, offsets=offsets)
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 0, error
    assert figures["vco_error_mv"] == pytest.approx(1.1, abs=1e-3)
    assert figures["pm_spread_deg"] == pytest.approx(6.0, abs=0.05)
    assert figures["envelope_ratio"] == pytest.approx(1.5 / 3.3, rel=1e-3)
    assert figures["vds_switch_peak_v"] == pytest.approx(1.4)
    assert figures["ictl_ma"] == pytest.approx(2.0, abs=1e-4)


def test_sweep_fails_on_a_missing_point(sweep_copy):
    os.remove(sweep_copy / "sweep_1.10.dat")
    code, figures, error = run_post("sweep", sweep_copy)
    assert code == 1
    assert figures == {}
    assert "sweep_1.10.dat" in error


def test_sweep_fails_on_a_missing_zero_point(sweep_copy):
    os.remove(sweep_copy / "sweep_0.00.dat")
    code, figures, error = run_post("sweep", sweep_copy)
    assert code == 1 and figures == {}
    assert "sweep_0.00.dat" in error


def garble_line(path, index):
    """Turns the first 'e' of one data line into an 'x', so that the line no longer reads as numbers."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def rename_column(path, old, new):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    assert old in names
    lines[0] = " ".join(new if name == old else name for name in names)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("point, column", [("0.50", "vco"), ("1.10", "vdrvpin"), ("0.00", "vddhpin"),
                                           ("0.30", "vdrvpin")])
def test_sweep_fails_on_a_missing_vector(sweep_copy, point, column):
    rename_column(sweep_copy / f"sweep_{point}.dat", column, column[:-1] + "x")
    code, figures, error = run_post("sweep", sweep_copy)
    assert code == 1 and figures == {}
    assert column in error


def test_sweep_fails_on_a_garbled_zero_point(sweep_copy):
    garble_line(sweep_copy / "sweep_0.00.dat", 40)
    code, figures, error = run_post("sweep", sweep_copy)
    assert code == 1 and figures == {}
    assert "sweep_0.00.dat" in error


def test_sweep_fails_on_a_rail_drawn_backwards(tmp_path):
    write_sweep(tmp_path, offsets={1.1: {"ivdrv": -2 * (6e-3 + 2e-3 * np.cos(4 * math.pi * F0 * TIME))}})
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 1 and figures == {}
    assert "vdrv" in error


def test_sweep_fails_without_a_gate_edge_in_the_window(tmp_path):
    write_sweep(tmp_path, offsets={1.1: {"g": np.where(TIME > 6e-9, -2 * VDD, 0.0)}})
    code, figures, _ = run_post("sweep", tmp_path)
    assert code == 1 and figures == {}


def test_harm_figures(tmp_path):
    sweep_point(tmp_path, "harm", pa_post.HARM_POINT)
    code, figures, error = run_post("harm", tmp_path)
    assert code == 0, error
    assert figures["h2_dbc"] == pytest.approx(-15.0, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-25.0, abs=0.05)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(3.3 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * (3.3 ** 2 / 100) / (1.1 * 0.055), rel=1e-3)


def test_harm_follows_a_harmonic_that_grows(tmp_path):
    # the second harmonic replaced by one of half the output amplitude, -6.02 dBc
    second = 2 * 2 * math.pi * F0 * TIME
    swap = 1.65 * np.cos(second) - 3.3 * 10 ** (-15 / 20) * np.cos(second + math.radians(80))
    sweep_point(tmp_path, "harm", pa_post.HARM_POINT, offsets={"rfout": swap})
    code, figures, error = run_post("harm", tmp_path)
    assert code == 0, error
    assert figures["h2_dbc"] == pytest.approx(-6.02, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-25.0, abs=0.05)


def test_harm_fails_on_a_missing_point(tmp_path):
    sweep_point(tmp_path, "harm", 1.0)
    code, figures, error = run_post("harm", tmp_path)
    assert code == 1 and figures == {}
    assert "harm_1.10.dat" in error


@pytest.mark.parametrize("column", ["rfout", "ienv", "rfsrc"])
def test_harm_fails_on_a_missing_vector(tmp_path, column):
    sweep_point(tmp_path, "harm", pa_post.HARM_POINT)
    rename_column(tmp_path / "harm_1.10.dat", column, column[:-1] + "x")
    code, figures, error = run_post("harm", tmp_path)
    assert code == 1 and figures == {}
    assert column in error


def test_harm_fails_on_a_garbled_point(tmp_path):
    sweep_point(tmp_path, "harm", pa_post.HARM_POINT)
    garble_line(tmp_path / "harm_1.10.dat", -3)
    code, figures, error = run_post("harm", tmp_path)
    assert code == 1 and figures == {}
    assert "harm_1.10.dat" in error


def test_harm_fails_on_a_point_that_stopped_early(tmp_path):
    sweep_point(tmp_path, "harm", pa_post.HARM_POINT)
    path = tmp_path / "harm_1.10.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3001]) + "\n")
    code, figures, error = run_post("harm", tmp_path)
    assert code == 1 and figures == {}
    assert "outside the data" in error


def loop_case(folder, case, crossover, margin):
    frequency = np.logspace(4, 10, 241)
    second = crossover / math.tan(math.radians(90 - margin))
    gain = math.hypot(1, crossover / 1e3) * math.hypot(1, crossover / second)
    loop = gain / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second))
    closed = (2 * loop / 3) / (1 + loop) * 1.5
    write(os.path.join(folder, f"loop_{case}.dat"), {
        "frequency": frequency,
        "t": loop,
        "h": closed,
    })


def test_loop_picks_the_least_margin_and_bandwidth(tmp_path):
    cases = pa_post.LOOP_CASES
    margins = {case: 70.0 - 2 * index for index, case in enumerate(cases)}
    margins[cases[0]] = 57.0
    for case in cases:
        loop_case(tmp_path, case, 40e6 if case != cases[-1] else 35e6, margins[case])
    code, figures, error = run_post("loop", tmp_path)
    assert code == 0, error
    assert figures["phase_margin_deg"] == pytest.approx(57.0, abs=0.7)
    assert figures[f"phase_margin_{cases[1]}_deg"] == pytest.approx(68.0, abs=0.7)
    assert figures["track_bw_mhz"] < figures[f"track_bw_{cases[0]}_mhz"]


def test_track_worst_step(tmp_path):
    time = np.arange(0, 120e-9 + 1e-15, 5e-12)
    venv = np.select([time <= 40e-9, time <= 60e-9, time <= 80e-9, time <= 100e-9], [0.3, 0.5, 0.7, 0.9], 1.1)
    error = np.where((time > 60e-9) & (time <= 80e-9), -0.012, 0.004)
    write(tmp_path / "track.dat", {"time": time, "venvpin": venv, "vcpin": np.full_like(time, 1.4),
                                   "vco": venv + 0.7 + error})
    code, figures, message = run_post("track", tmp_path)
    assert code == 0, message
    assert figures["vco_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert figures["vco_error_0p50_mv"] == pytest.approx(4.0, abs=1e-3)


def test_startup_worst_run_and_missing_run(tmp_path):
    for run, error, idle in (("a", 0.002, 2e-6), ("b", -0.020, -7e-6), ("c", 0.005, 3e-6)):
        time = np.linspace(0, 5e-6, 20001)
        vco = np.where(time > 3e-6, 1.8 + error, 0.0)
        write(tmp_path / f"startup_{run}.dat", {"time": time, "tready": np.full_like(time, 2e-6),
                                                "venvpin": np.full_like(time, 1.1),
                                                "vcpin": np.full_like(time, 1.4), "vco": vco,
                                                "ienv": np.full_like(time, idle),
                                                "ivddh": np.full_like(time, 1.5e-3)})
    code, figures, message = run_post("startup", tmp_path)
    assert code == 0, message
    assert figures["vco_error_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["startup_a_error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["startup_b_venv_ma"] == pytest.approx(-0.007, abs=1e-6)
    assert figures["venv_idle_ma"] == pytest.approx(0.007, abs=1e-6)
    assert figures["steady_rail_error_mv"] == pytest.approx(5.0, abs=1e-3)
    os.remove(tmp_path / "startup_c.dat")
    code, figures, _ = run_post("startup", tmp_path)
    assert code == 1 and figures == {}


def test_post_refuses_an_unknown_bench(tmp_path):
    code, _, _ = run_post("noise", tmp_path)
    assert code == 2


def test_typ_spread_and_table(tmp_path):
    for volts in pa_post.TYP_POINTS:
        sweep_point(tmp_path, "typ", volts, leak=0.02)
    code, figures, error = run_post("typ", tmp_path)
    assert code == 0, error
    assert figures["pm_spread_deg"] == pytest.approx(6.0, abs=0.05)
    assert figures["pm_spread_low_deg"] == pytest.approx(9.0, abs=0.05)
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(0.02 / 3.32), abs=0.01)
    assert figures["amplitude_0p75_v"] == pytest.approx(2.27, rel=1e-3)
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "pa_post.py"), "typ", str(tmp_path), "--table"],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    header = lines.index("vdd_v  amplitude_v  phase_deg")
    assert "pm_spread_deg = 6" in lines[0]
    assert any(line.startswith("feedthrough_db = ") for line in lines[:header])
    rows = {line.split()[0]: line.split()[1:] for line in lines[header + 1:]}
    assert len(rows) == 23
    assert float(rows["1.10"][0]) == pytest.approx(3.32, rel=1e-3)
    assert float(rows["0.50"][1]) == pytest.approx(20.0, abs=0.05)


def test_typ_fails_where_the_output_is_exactly_zero(tmp_path):
    for volts in pa_post.TYP_POINTS:
        sweep_point(tmp_path, "typ", volts)
    code, figures, error = run_post("typ", tmp_path)
    assert code == 1 and figures == {}
    assert "zero phasor" in error


def test_typ_fails_on_a_missing_zero_point(tmp_path):
    for volts in pa_post.TYP_POINTS[1:]:
        sweep_point(tmp_path, "typ", volts, leak=0.02)
    code, figures, error = run_post("typ", tmp_path)
    assert code == 1 and figures == {}
    assert "typ_0.00.dat" in error


def test_fixedbias_figures_and_held_gate(tmp_path):
    for volts in pa_post.SWEEP_POINTS:
        sweep_point(tmp_path, "fixedbias", volts, leak=FEEDTHROUGH_V if volts == 0 else 0.0,
                    offsets={"vco": 1.8 - (volts + 0.7 + 0.001 * volts) + 0.01 * volts})
    code, figures, error = run_post("fixedbias", tmp_path)
    assert code == 0, error
    assert_envelope_figures(figures)
    assert figures["vco_1p10_v"] == pytest.approx(1.811, abs=1e-6)
    assert figures["vco_0p50_v"] == pytest.approx(1.805, abs=1e-6)
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(FEEDTHROUGH_V / 3.3), abs=0.01)
    assert "vco_error_mv" not in figures


def test_fixedbias_fails_on_a_missing_point(tmp_path):
    for volts in pa_post.SWEEP_POINTS:
        if volts != 0.5:
            sweep_point(tmp_path, "fixedbias", volts, leak=FEEDTHROUGH_V if volts == 0 else 0.0)
    code, figures, error = run_post("fixedbias", tmp_path)
    assert code == 1 and figures == {}
    assert "fixedbias_0.50.dat" in error


def write_gate(folder, cascode_res=3.0, cascode_cap=1.84e-12, stray_esr=0.01375):
    frequency = np.linspace(0.5e9, 20e9, 196)
    omega = 2 * np.pi * frequency
    cascode = (1 / (cascode_res + 1 / (1j * omega * cascode_cap))
               + 1 / (stray_esr + 1 / (1j * omega * 5e-12)))
    switch = 1 / (0.07 + 1 / (1j * omega * 3.3e-12))
    for name, admittance in (("cascode", cascode), ("switch", switch)):
        write(os.path.join(folder, f"{name}.dat"),
              {"frequency": frequency, "yre": np.real(admittance), "yim": np.imag(admittance)})


def test_gate_figures(tmp_path):
    write_gate(tmp_path)
    code, figures, error = run_post("gate", tmp_path)
    assert code == 0, error
    assert figures["cascode_gate_res_ohm"] == pytest.approx(3.0, rel=1e-3)
    assert figures["cascode_gate_cap_ff"] == pytest.approx(1840, rel=1e-3)
    assert figures["switch_node_res_ohm"] == pytest.approx(0.07, rel=1e-6)
    assert figures["switch_node_cap_ff"] == pytest.approx(3300, rel=1e-4)
    write_gate(tmp_path, cascode_res=6.0, cascode_cap=0.92e-12)
    code, figures, error = run_post("gate", tmp_path)
    assert code == 0, error
    assert figures["cascode_gate_res_ohm"] == pytest.approx(6.0, rel=1e-3)
    assert figures["cascode_gate_cap_ff"] == pytest.approx(920, rel=1e-3)


def test_gate_fails_on_a_missing_file_a_missing_carrier_or_a_poor_fit(tmp_path):
    write_gate(tmp_path)
    os.remove(tmp_path / "switch.dat")
    code, _, error = run_post("gate", tmp_path)
    assert code == 1 and "switch.dat" in error

    frequency = np.linspace(3e9, 20e9, 100)
    write(tmp_path / "switch.dat", {"frequency": frequency, "yre": 0 * frequency + 1e-3,
                                    "yim": 2 * np.pi * frequency * 1e-12})
    code, _, error = run_post("gate", tmp_path)
    assert code == 1 and "carrier" in error

    # two gate branches of unlike time constants are not one series RC
    write_gate(tmp_path)
    frequency = np.linspace(0.5e9, 20e9, 196)
    omega = 2 * np.pi * frequency
    admittance = 1 / (3.0 + 1 / (1j * omega * 1e-12)) + 1 / (60.0 + 1 / (1j * omega * 1e-12))
    write(tmp_path / "cascode.dat", {"frequency": frequency, "yre": np.real(admittance), "yim": np.imag(admittance)})
    code, _, error = run_post("gate", tmp_path)
    assert code == 1 and "misfit" in error


VSWR_PHASES = list(range(0, 360, 45))


def vswr_point(folder, phase, current=0.03, output=2.0, swing=0.3, spike=0.0, reflection=None, flip=False):
    """One phase of the vswr bench: RFOUT of `output` V peak into the load of that phase."""
    time = TIME
    omega = 2 * math.pi * F0
    gamma = reflection if reflection is not None else 0.5 * np.exp(1j * math.radians(phase))
    voltage = output * np.exp(1j * math.radians(30))
    load = voltage / (50 * (1 + gamma) / (1 - gamma))
    wave = np.cos(omega * time)
    s = 0.9 + 0.1 * wave + bump(3 / F0, spike)
    d = s + 1.5 + swing * wave
    columns = {
        "time": time,
        "rfsrc": 0.6 + 0.7 * wave,
        "rfout": abs(voltage) * np.cos(omega * time + np.angle(voltage)),
        "iload": (-1 if flip else 1) * abs(load) * np.cos(omega * time + np.angle(load)),
        "venvpin": np.full_like(time, 1.1),
        "ienv": np.full_like(time, current),
        "vcpin": np.full_like(time, 1.4),
        "vco": np.full_like(time, 1.8),
        "ivddh": np.full_like(time, 1e-3),
        "ivdrv": np.full_like(time, 6e-3),
        "s": s,
        "d": d,
        "vdrvpin": np.full_like(time, VDRV_PIN),
        "vddhpin": np.full_like(time, VDDH_PIN),
    }
    write(os.path.join(folder, f"vswr_{phase}.dat"), columns)


def write_vswr(folder, **per_phase):
    for phase in VSWR_PHASES:
        vswr_point(folder, phase, **{name: values[phase] for name, values in per_phase.items()})


def conductance(phase):
    gamma = 0.5 * np.exp(1j * math.radians(phase))
    return ((1 - gamma) / (1 + gamma) / 50).real


def delivered_dbm(output, phase):
    return 10 * math.log10(0.5 * output ** 2 * conductance(phase) / 1e-3)


def output_for(power_w, phase):
    return math.sqrt(2 * power_w / conductance(phase))


@pytest.mark.parametrize("high, low", [(180, 315), (315, 180)])
def test_vswr_picks_the_worst_phase_in_both_orders(tmp_path, high, low):
    currents = {phase: 0.02 + 0.001 * index for index, phase in enumerate(VSWR_PHASES)}
    currents[high], currents[low] = 0.0444, 0.0443
    swings = {phase: 0.3 for phase in VSWR_PHASES}
    swings[high], swings[low] = 0.5, 0.6
    outputs = {phase: output_for(20e-3, phase) for phase in VSWR_PHASES}
    outputs[high], outputs[low] = output_for(5e-3, high), output_for(5.5e-3, low)
    spikes = {phase: 0.0 for phase in VSWR_PHASES}
    spikes[low] = 0.35
    write_vswr(tmp_path, current=currents, swing=swings, output=outputs, spike=spikes)
    code, figures, error = run_post("vswr", tmp_path)
    assert code == 0, error
    assert figures["venv_current_ma"] == pytest.approx(44.4, abs=1e-6)
    assert figures["venv_current_phase_deg"] == high
    assert figures[f"venv_current_{low}_ma"] == pytest.approx(44.3, abs=1e-6)
    assert figures["pout_least_dbm"] == pytest.approx(10 * math.log10(5.0), abs=1e-3)
    assert figures[f"pout_{low}_dbm"] == pytest.approx(10 * math.log10(5.5), abs=1e-3)
    # the spike lies before the measured cycles, so only the whole-run peaks take it
    assert figures["vds_switch_peak_v"] == pytest.approx(1.35, abs=1e-3)
    assert figures["vds_switch_steady_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures[f"vds_switch_{high}_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vds_cascode_peak_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vds_cascode_steady_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures[f"vds_cascode_{high}_steady_v"] == pytest.approx(2.0, abs=1e-3)
    # d peaks at 0.9 + 0.1 + 1.5 + swing against a held vco of 1.8 V
    assert figures["vgd_cascode_peak_v"] == pytest.approx(1.3 + 0.35, abs=1e-3)
    assert figures["vgd_cascode_steady_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures[f"vgd_cascode_{high}_steady_v"] == pytest.approx(1.2, abs=1e-3)


def test_vswr_reads_each_load_at_the_carrier(tmp_path):
    write_vswr(tmp_path)
    code, figures, error = run_post("vswr", tmp_path)
    assert code == 0, error
    assert figures["load_0_re_ohm"] == pytest.approx(150.0, rel=1e-3)
    assert figures["load_180_re_ohm"] == pytest.approx(50 / 3, rel=1e-3)
    assert figures["load_90_re_ohm"] == pytest.approx(30.0, rel=1e-3)
    assert figures["load_90_im_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["load_270_im_ohm"] == pytest.approx(-40.0, rel=1e-3)
    assert figures["pout_180_dbm"] - figures["pout_0_dbm"] == pytest.approx(10 * math.log10(9), abs=1e-3)
    assert figures["pout_least_dbm"] == pytest.approx(delivered_dbm(2.0, 0), abs=1e-3)
    assert figures["venv_current_ma"] == pytest.approx(30.0, abs=1e-6)


def test_vswr_fails_on_a_missing_phase(tmp_path):
    write_vswr(tmp_path)
    os.remove(tmp_path / "vswr_225.dat")
    code, figures, error = run_post("vswr", tmp_path)
    assert code == 1 and figures == {}
    assert "vswr_225.dat" in error


def test_vswr_fails_on_a_garbled_phase(tmp_path):
    write_vswr(tmp_path)
    garble_line(tmp_path / "vswr_45.dat", 200)
    code, figures, error = run_post("vswr", tmp_path)
    assert code == 1 and figures == {}
    assert "vswr_45.dat" in error


def test_vswr_fails_without_the_load_current(tmp_path):
    write_vswr(tmp_path)
    rename_column(tmp_path / "vswr_90.dat", "iload", "iloax")
    code, figures, error = run_post("vswr", tmp_path)
    assert code == 1 and figures == {}
    assert "iload" in error


@pytest.mark.parametrize("case", ["other phase", "matched", "current reversed"])
def test_vswr_refuses_a_load_that_is_not_the_phase(tmp_path, case):
    write_vswr(tmp_path)
    if case == "other phase":
        vswr_point(tmp_path, 90, reflection=0.5j * -1)
    elif case == "matched":
        vswr_point(tmp_path, 90, reflection=0.0)
    else:
        vswr_point(tmp_path, 90, flip=True)
    code, figures, error = run_post("vswr", tmp_path)
    assert code == 1 and figures == {}
    assert "vswr_90.dat" in error and "reflects" in error


def test_phase_table_puts_each_phase_on_one_line():
    design = {"venv_current_0_ma": 19.5, "pout_0_dbm": 8.3, "venv_current_180_ma": 44.1, "pout_180_dbm": 12.3,
              "load_180_re_ohm": 16.7, "load_0_re_ohm": 150.0}
    lines = pa_post.phase_table(design)
    assert lines[0].split() == ["phase_deg", "venv_current_ma", "pout_dbm", "load_re_ohm"]
    assert [float(word) for word in lines[1].split()] == [0, 19.5, 8.3, 150.0]
    assert [float(word) for word in lines[2].split()] == [180, 44.1, 12.3, 16.7]


def test_phase_table_refuses_a_print_without_a_phase():
    with pytest.raises(pa_post.MeasureError, match="names no phase"):
        pa_post.phase_table({"venv_current_ma": 19.5})


POWERDOWN_TIME = np.arange(0, 150e-9 + 1e-15, 10e-12)
# mean current of each rail at 0, 0.5 and 1.1 V; the worst is at a different level for each rail
POWERDOWN_CURRENTS = {"ivddh": (3e-6, 1e-6, 2e-6), "ivdrv": (1e-6, 2e-6, 4e-6),
                      "ivc": (-5e-6, 1e-6, 2e-6), "ienv": (1e-7, 6e-6, -2e-6)}


def write_powerdown(folder, currents=POWERDOWN_CURRENTS, levels=(0.0, 0.5, 1.1)):
    time = POWERDOWN_TIME
    step = np.select([time <= 50e-9, time <= 100e-9], [0, 1], 2)
    columns = {"time": time, "venvpin": np.array(levels)[step]}
    for column, values in currents.items():
        # a carrier ripple that averages out over whole cycles, and a step transient before each window
        ripple = 3e-4 * np.cos(2 * math.pi * F0 * time)
        kick = 1e-3 * (np.exp(-(time - 51e-9) / 1e-9) * (time > 51e-9) * (time < 60e-9))
        columns[column] = np.array(values)[step] + ripple + kick
    write(folder / "powerdown.dat", columns)


def test_powerdown_takes_the_largest_magnitude_of_each_rail(tmp_path):
    write_powerdown(tmp_path)
    code, figures, error = run_post("powerdown", tmp_path)
    assert code == 0, error
    assert figures["vddh_ua"] == pytest.approx(3.0, abs=0.02)
    assert figures["vdrv_ua"] == pytest.approx(4.0, abs=0.02)
    assert figures["vc_ua"] == pytest.approx(5.0, abs=0.02)
    assert figures["venv_ua"] == pytest.approx(6.0, abs=0.02)
    assert figures["vc_0p00_ua"] == pytest.approx(-5.0, abs=0.02)
    assert figures["venv_1p10_ua"] == pytest.approx(-2.0, abs=0.02)
    assert figures["vdrv_0p50_ua"] == pytest.approx(2.0, abs=0.02)


def test_powerdown_worst_in_the_other_order(tmp_path):
    reversed_currents = {column: values[::-1] for column, values in POWERDOWN_CURRENTS.items()}
    write_powerdown(tmp_path, reversed_currents)
    code, figures, error = run_post("powerdown", tmp_path)
    assert code == 0, error
    assert figures["vddh_ua"] == pytest.approx(3.0, abs=0.02)
    assert figures["vddh_1p10_ua"] == pytest.approx(3.0, abs=0.02)
    assert figures["venv_ua"] == pytest.approx(6.0, abs=0.02)
    assert figures["venv_0p00_ua"] == pytest.approx(-2.0, abs=0.02)


def test_powerdown_fails_on_a_missing_file_or_vector(tmp_path):
    code, figures, error = run_post("powerdown", tmp_path)
    assert code == 1 and figures == {}
    assert "powerdown.dat" in error
    write_powerdown(tmp_path)
    rename_column(tmp_path / "powerdown.dat", "ivc", "ivx")
    code, figures, error = run_post("powerdown", tmp_path)
    assert code == 1 and figures == {}
    assert "ivc" in error


def test_powerdown_fails_on_a_garbled_file(tmp_path):
    write_powerdown(tmp_path)
    garble_line(tmp_path / "powerdown.dat", 700)
    code, figures, error = run_post("powerdown", tmp_path)
    assert code == 1 and figures == {}
    assert "powerdown.dat" in error


def test_powerdown_fails_where_the_envelope_is_not_at_its_level(tmp_path):
    write_powerdown(tmp_path, levels=(0.0, 1.1, 0.5))
    code, figures, error = run_post("powerdown", tmp_path)
    assert code == 1 and figures == {}
    assert "VENV" in error


def test_powerdown_fails_on_a_run_that_stopped_early(tmp_path):
    write_powerdown(tmp_path)
    path = tmp_path / "powerdown.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:12001]) + "\n")
    code, figures, _ = run_post("powerdown", tmp_path)
    assert code == 1 and figures == {}


WAKEUP_TIME = np.arange(0, 2.1e-6 + 1e-15, 1e-9)
WAKEUP_EDGE_S = 100.05e-9


def write_wakeup(folder, copy, volts, tau, start=WAKEUP_EDGE_S, parked=True, stop=None):
    """Vco approaching Vdd + 0.7 V as 1 - exp from the EN edge, so it enters 30 mV at tau ln(V/0.03)."""
    time = WAKEUP_TIME if stop is None else WAKEUP_TIME[WAKEUP_TIME <= stop]
    target = volts + 0.7
    gap = target if parked else 0.01
    vco = np.where(time < start, target - gap, target - gap * np.exp(-np.clip(time - start, 0, None) / tau))
    enable = VDD * np.clip((time - 100e-9) / 0.1e-9, 0, 1)
    write(folder / f"wakeup_{copy}.dat", {"time": time, "en": enable, "venvpin": np.full_like(time, volts),
                                          "vcpin": np.full_like(time, 1.4), "vco": vco})


def wakeup_ns(volts, tau):
    return 1e9 * tau * math.log((volts + 0.7) / 0.03)


@pytest.mark.parametrize("low_tau, high_tau", [(60e-9, 20e-9), (20e-9, 60e-9)])
def test_wakeup_takes_the_later_copy(tmp_path, low_tau, high_tau):
    write_wakeup(tmp_path, "low", 0.3, low_tau)
    write_wakeup(tmp_path, "high", 1.1, high_tau)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 0, error
    low = wakeup_ns(0.3, low_tau)
    high = wakeup_ns(1.1, high_tau)
    assert figures["wakeup_low_ns"] == pytest.approx(low, abs=1.0)
    assert figures["wakeup_high_ns"] == pytest.approx(high, abs=1.0)
    assert figures["wakeup_ns"] == pytest.approx(max(low, high), abs=1.0)


def test_wakeup_counts_from_the_edge_not_from_the_start(tmp_path):
    write_wakeup(tmp_path, "low", 0.3, 50e-9, start=WAKEUP_EDGE_S + 300e-9)
    write_wakeup(tmp_path, "high", 1.1, 10e-9)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 0, error
    assert figures["wakeup_low_ns"] == pytest.approx(300 + wakeup_ns(0.3, 50e-9), abs=1.0)


def test_wakeup_fails_on_a_missing_copy(tmp_path):
    write_wakeup(tmp_path, "low", 0.3, 50e-9)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "wakeup_high.dat" in error


def test_wakeup_fails_when_vco_never_settles(tmp_path):
    write_wakeup(tmp_path, "low", 0.3, 50e-9)
    write_wakeup(tmp_path, "high", 1.1, 600e-9)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "wakeup_high.dat" in error


def test_wakeup_fails_when_vco_was_not_parked(tmp_path):
    write_wakeup(tmp_path, "low", 0.3, 50e-9, parked=False)
    write_wakeup(tmp_path, "high", 1.1, 50e-9)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "already within tolerance" in error


def test_wakeup_fails_when_the_run_stops_before_vco_is_seen_to_stay(tmp_path):
    write_wakeup(tmp_path, "low", 0.3, 50e-9, stop=450e-9)
    write_wakeup(tmp_path, "high", 1.1, 50e-9)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "too late" in error


def test_wakeup_fails_on_a_wrong_envelope(tmp_path):
    write_wakeup(tmp_path, "low", 1.1, 50e-9)
    write_wakeup(tmp_path, "high", 1.1, 50e-9)
    code, figures, error = run_post("wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "VENV" in error


EDGE_TIME = np.arange(0, 420.5e-9 + 1e-15, 10e-12)


def write_enedge(folder, bumps, stop=None):
    """Flat levels with Gaussian bumps of given height at given moments on s, d - s and d - vco."""
    time = EDGE_TIME if stop is None else EDGE_TIME[EDGE_TIME <= stop]
    enable = VDD * (1 - np.clip((time - 20e-9) / 0.1e-9, 0, 1) + np.clip((time - 220e-9) / 0.1e-9, 0, 1))
    shape = lambda moment, height: height * np.exp(-((time - moment) / 50e-12) ** 2)  # noqa: E731
    s = np.full_like(time, 0.5) + sum((shape(m, h) for m, h in bumps.get("s", [])), np.zeros_like(time))
    cascode = np.full_like(time, 1.0) + sum((shape(m, h) for m, h in bumps.get("ds", [])), np.zeros_like(time))
    gate_drain = np.full_like(time, 0.8) + sum((shape(m, h) for m, h in bumps.get("dg", [])), np.zeros_like(time))
    d = s + cascode
    write(folder / "enedge.dat", {"time": time, "en": enable, "s": s, "d": d, "vco": d - gate_drain})


def test_enedge_peaks_within_each_window(tmp_path):
    # the tallest switch bump comes before the fall and must not count
    bumps = {"s": [(10e-9, 1.0), (100e-9, 0.7), (300e-9, 0.4)],
             "ds": [(50e-9, 0.6), (300e-9, 1.9)],
             "dg": [(221e-9, 3.0), (230e-9, 0.9), (60e-9, 1.2)]}
    write_enedge(tmp_path, bumps)
    code, figures, error = run_post("enedge", tmp_path)
    assert code == 0, error
    assert figures["vds_switch_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vds_cascode_peak_v"] == pytest.approx(2.9, abs=1e-3)
    assert figures["vgd_cascode_peak_v"] == pytest.approx(3.8, abs=1e-3)
    assert figures["vds_switch_fall_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vds_switch_rise_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["vgd_cascode_fall_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["en_fall_ns"] == pytest.approx(20.05, abs=0.01)
    assert figures["en_rise_ns"] == pytest.approx(220.05, abs=0.01)


def test_enedge_reads_a_negative_gate_drain_voltage_as_stress(tmp_path):
    write_enedge(tmp_path, {"dg": [(100e-9, -4.2)]})
    code, figures, error = run_post("enedge", tmp_path)
    assert code == 0, error
    assert figures["vgd_cascode_peak_v"] == pytest.approx(3.4, abs=1e-3)


def test_enedge_fails_when_the_run_ends_inside_a_window(tmp_path):
    write_enedge(tmp_path, {}, stop=400e-9)
    code, figures, error = run_post("enedge", tmp_path)
    assert code == 1 and figures == {}
    assert "rise" in error


def test_enedge_fails_on_a_missing_vector_or_file(tmp_path):
    code, figures, error = run_post("enedge", tmp_path)
    assert code == 1 and "enedge.dat" in error
    write_enedge(tmp_path, {})
    rename_column(tmp_path / "enedge.dat", "vco", "vcx")
    code, figures, error = run_post("enedge", tmp_path)
    assert code == 1 and figures == {}
    assert "vco" in error


def test_enedge_fails_without_an_edge(tmp_path):
    time = EDGE_TIME
    flat = np.full_like(time, VDD)
    write(tmp_path / "enedge.dat", {"time": time, "en": flat, "s": flat, "d": flat, "vco": flat})
    code, figures, error = run_post("enedge", tmp_path)
    assert code == 1 and figures == {}
    assert "EN" in error
