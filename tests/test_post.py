import math
import os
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


def amplitude_of(volts):
    return 3.0 * volts + (0.05 if abs(volts - 0.8) < 1e-9 else 0.0)


def phase_of(volts):
    return 20.0 + 10.0 * (volts - 0.5)


def sweep_point(folder, bench, volts, stress=None, leak=0.0):
    time = np.arange(0, 10e-9 + 1e-15, 0.5e-12)
    omega = 2 * math.pi * F0
    cycle = (time * F0) % 1.0
    gate = VDD * np.clip(np.minimum(cycle / 0.1, (0.6 - cycle) / 0.1), 0, 1)
    stress = stress or {}
    columns = {
        "time": time,
        "rfsrc": 0.6 + 0.7 * np.cos(omega * time),
        "rfout": (amplitude_of(volts) + leak) * np.cos(omega * time + math.radians(phase_of(volts))),
        "venvpin": np.full_like(time, volts),
        "ienv": np.full_like(time, 0.05 * volts),
        "vcpin": np.full_like(time, 1.4),
        "vco": np.full_like(time, volts + 0.7 + 0.001 * volts),
        "ivddh": np.full_like(time, 1e-3 + 1e-4 * volts),
        "ivdrv": np.full_like(time, 3e-3),
        "g": gate,
        "s": np.full_like(time, stress.get("s", 1.0)),
        "d": np.full_like(time, stress.get("d", 3.0)),
    }
    write(os.path.join(folder, pa_post.point_file(bench, volts)), columns)


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "pa_post.py"), bench, str(folder)],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_sweep_figures(tmp_path):
    for volts in pa_post.SWEEP_POINTS:
        stress = {"s": 1.3, "d": 3.5} if volts == 0.7 else None
        sweep_point(tmp_path, "sweep", volts, stress)
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 0, error
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(3.3 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * (3.3 ** 2 / 100) / (1.1 * 0.055), rel=1e-3)
    assert figures["drain_eff_low_pct"] == pytest.approx(100 * (1.5 ** 2 / 100) / (0.5 * 0.025), rel=1e-3)
    assert figures["pm_spread_deg"] == pytest.approx(6.0, abs=0.05)
    assert figures["envelope_ratio"] == pytest.approx(1.5 / 3.3, rel=1e-3)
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


def test_sweep_fails_on_a_missing_point(tmp_path):
    for volts in pa_post.SWEEP_POINTS[:-1]:
        sweep_point(tmp_path, "sweep", volts)
    code, figures, error = run_post("sweep", tmp_path)
    assert code == 1
    assert figures == {}
    assert "sweep_1.10.dat" in error


def test_sweep_fails_on_a_missing_vector(tmp_path):
    for volts in pa_post.SWEEP_POINTS:
        sweep_point(tmp_path, "sweep", volts)
    path = tmp_path / "sweep_0.50.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("vco", "vcx")
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("sweep", tmp_path)
    assert code == 1 and figures == {}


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
    assert figures["amplitude_0p75_v"] == pytest.approx(2.27, rel=1e-3)
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "pa_post.py"), "typ", str(tmp_path), "--table"],
                            capture_output=True, text=True)
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[2:]}
    assert len(rows) == 23
    assert float(rows["1.10"][0]) == pytest.approx(3.32, rel=1e-3)
    assert float(rows["0.50"][1]) == pytest.approx(20.0, abs=0.05)


def test_typ_fails_where_the_output_is_exactly_zero(tmp_path):
    for volts in pa_post.TYP_POINTS:
        sweep_point(tmp_path, "typ", volts)
    code, figures, error = run_post("typ", tmp_path)
    assert code == 1 and figures == {}
    assert "zero phasor" in error
