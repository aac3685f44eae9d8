import math
import os
import stat
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import model_bench as bench  # noqa: E402

F0 = 2.6e9
STEP = 4e-12


def phase_of(volts):
    return -90.0 + 50.0 * volts ** 2


def amplitude_of(volts):
    return 0.05 + 0.8 * volts


def current_of(volts):
    return 0.002 + 0.025 * volts


def point_data(volts):
    time = np.arange(bench.POINT_STOP_S - 14e-9, bench.POINT_STOP_S + STEP / 2, STEP)
    omega = 2 * math.pi * F0
    return {
        "time": time,
        "rfsrc": 0.6 + 0.6 * np.cos(omega * time),
        "rfout": amplitude_of(volts) * np.cos(omega * time + math.radians(phase_of(volts))),
        "venvpin": np.full_like(time, volts),
        "ienv": np.full_like(time, current_of(volts)),
    }


def step_data(up_delay, down_delay):
    time = np.arange(28e-9, bench.STEP_STOP_S + STEP / 2, STEP)
    edge = bench.STEP_EDGE_S

    def envelope(shift_up, shift_down):
        rise = np.clip((time - bench.STEP_UP_S - shift_up) / edge, 0, 1)
        fall = np.clip((time - bench.STEP_DOWN_S - shift_down) / edge, 0, 1)
        return bench.STEP_LOW + (bench.STEP_HIGH - bench.STEP_LOW) * (rise - fall)

    supply = envelope(0.0, 0.0)
    late = envelope(up_delay, down_delay)
    return {
        "time": time,
        "rfout": amplitude_of(late) * np.cos(2 * math.pi * F0 * time + 0.3),
        "venvpin": supply,
    }


def phase_data(delay):
    """Drive whose phase steps up and back by the bench's step, and an output that is the drive delayed
    whole, carrier and steps alike."""
    time = np.arange(18e-9, bench.PHASE_STOP_S + STEP / 2, STEP)
    edge = 30e-12

    def phase(shift_advance, shift_retard):
        up = np.clip((time - bench.PHASE_ADVANCE_S - shift_advance) / edge, 0, 1)
        down = np.clip((time - bench.PHASE_RETARD_S - shift_retard) / edge, 0, 1)
        return np.radians(bench.PHASE_STEP_DEG) * (up - down)

    omega = 2 * math.pi * F0
    return {
        "time": time,
        "rfsrc": 0.6 + 0.6 * np.cos(omega * time + phase(0.0, 0.0)),
        "rfout": 0.7 * np.cos(omega * (time - delay) + phase(delay, delay)),
    }


def fake_results(up_delay=1.5e-9, down_delay=0.2e-9, phase_delays=(0.35e-9, 0.45e-9)):
    results = {f"grid_{bench.tag(volts)}": (point_data(volts), "grid") for volts in bench.GRID}
    results.update({f"check_{bench.tag(volts)}": (point_data(volts), "check") for volts in bench.CHECKS})
    results["step"] = (step_data(up_delay, down_delay), "step")
    for volts, delay in zip(bench.PHASE_LEVELS, phase_delays):
        results[f"phase_{bench.tag(volts)}"] = (phase_data(delay), "phase")
    return results


def inputs(tmp_path, netlist_text=".subckt pa_stack D G S VCO VSS\n.ends\n"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(netlist_text)
    return str(header), str(netlist)


def test_unwrap_keeps_the_last_point_and_removes_the_jumps():
    phases = np.array([170.0, -175.0, -160.0])
    assert np.allclose(bench.unwrap_from_top(phases), [-190.0, -175.0, -160.0])
    rising = np.array([-170.0, 175.0, 160.0])
    assert np.allclose(bench.unwrap_from_top(rising), [190.0, 175.0, 160.0])


def test_wrapped_difference_in_both_directions():
    assert np.allclose(bench.wrapped([350.0, -350.0, 10.0, -10.0]), [-10.0, 10.0, 10.0, -10.0])


def test_efficiency_of_a_known_point():
    # 1 V peak into 50 ohm is 10 mW, from 1.0 V and 20 mA
    assert bench.efficiency_pct(1.0, 1.0, 0.02) == pytest.approx(50.0)


def test_efficiency_ratio_takes_the_first_point_over_the_last():
    # 50 % at 0.5 V (1 V peak, 0.5 V, 40 mA) against 25 % at 1.1 V (1 V peak, 1.1 V, 36.4 mA)
    ratio, low, full = bench.efficiency_ratio([1.0, 1.0], [0.04, 0.02 / 0.55], [0.5, 1.1])
    assert (low, full) == (pytest.approx(50.0), pytest.approx(25.0))
    assert ratio == pytest.approx(2.0)
    swapped, _, _ = bench.efficiency_ratio([1.0, 1.0], [0.02 / 0.55, 0.04], [1.1, 0.5])
    assert swapped == pytest.approx(0.5)


@pytest.mark.parametrize("current", [[0.04, 0.0], [0.04, float("nan")]])
def test_an_efficiency_ratio_without_a_full_point_is_refused(current):
    with pytest.raises(bench.BenchError):
        bench.efficiency_ratio([1.0, 1.0], current, [0.5, 1.1])


def test_backoff_prints_the_whole_bench_ratio_from_two_points(tmp_path, monkeypatch):
    def two_points(header, netlist, folder, jobs, runs):
        assert sorted(runs) == ["grid_0p50", "grid_1p10"]
        return {name: (point_data(volts), name) for name, (_, volts) in runs.items()}

    monkeypatch.setattr(bench, "simulate", two_points)
    header, netlist = inputs(tmp_path)
    figures = bench.backoff(str(tmp_path), header, netlist, 1)
    low = 100 * amplitude_of(0.5) ** 2 / 100 / (0.5 * current_of(0.5))
    full = 100 * amplitude_of(1.1) ** 2 / 100 / (1.1 * current_of(1.1))
    assert figures["efficiency_ratio"] == pytest.approx(low / full, rel=1e-3)
    assert figures["drain_eff_low_pct"] == pytest.approx(low, rel=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(full, rel=1e-3)
    assert len(bench.read_table(str(tmp_path / "table.txt"))["vdd"]) == 2


def test_held_repeats_each_point():
    venv, phase = bench.held([0.2, 0.7])
    assert list(venv) == [0.2, 0.2, 0.7, 0.7] and not np.any(phase)


POWER_DOWN = (250e-9, {"venv": 2e-6, "vddh": 1e-8, "vdrv": 3e-6, "vc": 4e-7})


def test_bench_figures_from_known_transients(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda header, netlist, folder, jobs, runs: fake_results())
    monkeypatch.setattr(bench, "power_down_figures", lambda results: POWER_DOWN)
    monkeypatch.setattr(bench, "EVM_FRAMES", 1)
    monkeypatch.setattr(bench, "EVM_DATA_SYMBOLS", 2)
    monkeypatch.setattr(bench, "power_down_figures", lambda results: POWER_DOWN)
    header, netlist = inputs(tmp_path)
    figures = bench.bench(str(tmp_path), header, netlist, 1)

    # a parabola of 50 deg/V^2 misses its chord by 50 (0.05)^2 deg halfway between points 0.1 V apart
    assert figures["phase_error_deg"] == pytest.approx(0.125, abs=2e-3)
    assert figures["amplitude_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pm_spread_deg"] == pytest.approx(50.0 * (1.1 ** 2 - 0.5 ** 2), abs=0.05)
    assert figures["pm_spread_wide_deg"] == pytest.approx(50.0 * (1.1 ** 2 - 0.2 ** 2), abs=0.05)
    assert figures["am_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["envelope_ratio"] == pytest.approx(amplitude_of(0.5) / amplitude_of(1.1), rel=1e-3)
    low = 100 * amplitude_of(0.5) ** 2 / 100 / (0.5 * current_of(0.5))
    full = 100 * amplitude_of(1.1) ** 2 / 100 / (1.1 * current_of(1.1))
    assert figures["drain_eff_low_pct"] == pytest.approx(low, rel=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(full, rel=1e-3)
    assert figures["efficiency_ratio"] == pytest.approx(low / full, rel=1e-3)
    assert figures["delay_up_ps"] == pytest.approx(1500, abs=10)
    assert figures["delay_down_ps"] == pytest.approx(200, abs=10)
    assert figures["delay_ps"] == pytest.approx(850, abs=10)
    assert figures["phase_delay_advance_0p50_ps"] == pytest.approx(350, abs=5)
    assert figures["phase_delay_retard_0p50_ps"] == pytest.approx(350, abs=5)
    assert figures["phase_delay_advance_1p00_ps"] == pytest.approx(450, abs=5)
    assert figures["phase_delay_retard_1p00_ps"] == pytest.approx(450, abs=5)
    assert figures["phase_delay_ps"] == pytest.approx(400, abs=5)
    assert figures["misalignment_up_ps"] == pytest.approx(1100, abs=12)
    assert figures["misalignment_down_ps"] == pytest.approx(-200, abs=12)
    assert figures["misalignment_ps"] == pytest.approx(450, abs=12)
    assert figures["table_phase_0p30_deg"] == pytest.approx(phase_of(0.3), abs=0.01)
    assert figures["table_supply_1p10_ma"] == pytest.approx(1e3 * current_of(1.1), rel=1e-3)
    assert "evm_db" in figures and figures["evm_db"] < 0

    table = bench.read_table(str(tmp_path / "table.txt"))
    assert table["envelope_delay_s"] == pytest.approx(850e-12, abs=10e-12)
    assert table["phase_delay_s"] == pytest.approx(400e-12, abs=5e-12)
    assert table["supply_a"][-1] == pytest.approx(current_of(1.1), rel=1e-6)
    assert table["wakeup_s"] == pytest.approx(250e-9)
    assert table["off_current_a"] == {rail: pytest.approx(value) for rail, value in POWER_DOWN[1].items()}
    assert figures["wakeup_ns"] == pytest.approx(250.0)
    assert figures["off_vdrv_ua"] == pytest.approx(3.0) and figures["off_vc_ua"] == pytest.approx(0.4)


def test_power_down_figures_come_from_the_bench_decks_post(tmp_path):
    from test_post import wakeup_ns, write_powerdown, write_wakeup
    (tmp_path / "powerdown").mkdir()
    (tmp_path / "wakeup").mkdir()
    write_powerdown(tmp_path / "powerdown")
    write_wakeup(tmp_path / "wakeup", "low", 0.3, 40e-9)
    write_wakeup(tmp_path / "wakeup", "high", 1.1, 20e-9)
    results = {"powerdown": ({}, str(tmp_path / "powerdown" / "powerdown.dat")),
               "wakeup": ({}, str(tmp_path / "wakeup" / "wakeup_high.dat"))}
    wakeup_s, off = bench.power_down_figures(results)
    assert wakeup_s == pytest.approx(1e-9 * wakeup_ns(0.3, 40e-9), abs=1e-9)
    assert off == {"vddh": pytest.approx(3e-6, abs=2e-8), "vdrv": pytest.approx(4e-6, abs=2e-8),
                   "vc": pytest.approx(5e-6, abs=2e-8), "venv": pytest.approx(6e-6, abs=2e-8)}


def test_a_bench_deck_gets_the_corner_and_the_netlist(tmp_path):
    text = bench.bench_deck("powerdown", "/corner/header.spice", "/cells/netlist.spice")
    assert bench.PA_TOP_INCLUDE not in text
    assert ".include /corner/header.spice\n.include /cells/netlist.spice\n.include " in text
    with pytest.raises(bench.BenchError, match="no_such_bench.sp"):
        bench.bench_deck("no_such_bench", "h", "n")


def test_the_larger_phase_error_is_reported_in_either_order(tmp_path, monkeypatch):
    def shifted(order):
        results = fake_results()
        for name, offset in zip(("check_0p65", "check_0p95"), order):
            data, path = results[name]
            shifted_data = dict(data)
            omega = 2 * math.pi * F0
            volts = float(name[-4:].replace("p", "."))
            shifted_data["rfout"] = amplitude_of(volts) * np.cos(omega * data["time"]
                                                                + math.radians(phase_of(volts) + offset))
            results[name] = (shifted_data, path)
        return results

    monkeypatch.setattr(bench, "EVM_FRAMES", 1)
    monkeypatch.setattr(bench, "EVM_DATA_SYMBOLS", 2)
    monkeypatch.setattr(bench, "power_down_figures", lambda results: POWER_DOWN)
    header, netlist = inputs(tmp_path)
    for order in ((0.6, -0.9), (-0.9, 0.6)):
        monkeypatch.setattr(bench, "simulate", lambda *arguments, order=order: shifted(order))
        figures = bench.bench(str(tmp_path), header, netlist, 1)
        # the model sits 0.125 deg above the parabola, so a transistor 0.9 deg low is 1.025 deg away
        assert figures["phase_error_deg"] == pytest.approx(1.025, abs=3e-3)


def test_the_larger_amplitude_error_is_reported_in_either_order(tmp_path, monkeypatch):
    def scaled(order):
        results = fake_results()
        for name, factor in zip(("check_0p55", "check_1p05"), order):
            data, path = results[name]
            results[name] = (dict(data, rfout=factor * data["rfout"]), path)
        return results

    monkeypatch.setattr(bench, "EVM_FRAMES", 1)
    monkeypatch.setattr(bench, "EVM_DATA_SYMBOLS", 2)
    monkeypatch.setattr(bench, "power_down_figures", lambda results: POWER_DOWN)
    header, netlist = inputs(tmp_path)
    for order, volts in (((1.02, 0.95), 1.05), ((0.95, 1.02), 0.55)):
        monkeypatch.setattr(bench, "simulate", lambda *arguments, order=order: scaled(order))
        figures = bench.bench(str(tmp_path), header, netlist, 1)
        # the straight amplitude is interpolated exactly, so the error is the 5 % scaling alone
        expected = 100 * 0.05 * amplitude_of(volts) / amplitude_of(1.1)
        assert figures["amplitude_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_a_phase_path_that_leads_its_drive_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: fake_results(phase_delays=(-0.3e-9, -0.3e-9)))
    header, netlist = inputs(tmp_path)
    with pytest.raises(bench.BenchError, match="phase-path delay is negative"):
        bench.bench(str(tmp_path), header, netlist, 1)
    assert not os.path.exists(tmp_path / "table.txt")


def test_stepped_drive_moves_the_edges_after_each_step():
    period = bench.DRIVE_PERIOD_S
    text = bench.stepped_drive([(1e-9, 90.0), (2e-9, -90.0)], 3e-9)
    assert text.startswith("pwl(") and text.endswith(")")
    fields = text[4:-1].split()
    moments = [float(field[:-1]) * 1e-12 for field in fields[0::2]]
    rises = moments[0::4]
    # cycles start on the period until 1 ns, a quarter period early until 2 ns, then on the period again
    expected = [k * period - (period / 4 if 1e-9 <= k * period < 2e-9 else 0.0) for k in range(len(rises))]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert moments[1] - moments[0] == pytest.approx(30e-12) and moments[2] - moments[1] == pytest.approx(162.3e-12)
    assert fields[1::2][:4] == ["0", "{vdd}", "{vdd}", "0"]
    with pytest.raises(bench.BenchError, match="folds two edges"):
        bench.stepped_drive([(1e-9, 300.0)], 3e-9)


def test_a_netlist_without_the_stack_is_refused(tmp_path):
    header, netlist = inputs(tmp_path, ".subckt pa_driver IN OUT VDRV VSS\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.bench(str(tmp_path), header, netlist, 1)


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("script", ["exit 1\n", "exit 0\n", "echo 'Error: no such vector'\nexit 0\n"])
def test_a_failed_simulation_fails_the_bench_and_prints_no_figure(tmp_path, script):
    header, netlist = inputs(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                       MODEL_JOBS="2", PATH=fake_ngspice(tools, script) + os.pathsep + os.environ["PATH"])
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "model_bench.py")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "model_bench:" in result.stderr
    assert not os.path.exists(tmp_path / "table.txt")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_the_bench_needs_its_signoff_variables(tmp_path, missing):
    header, netlist = inputs(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    del environment[missing]
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "model_bench.py")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 2 and result.stdout == ""


def test_a_garbled_job_count_is_refused(tmp_path):
    header, netlist = inputs(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                       MODEL_JOBS="two")
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "model_bench.py")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 2 and "MODEL_JOBS" in result.stderr
