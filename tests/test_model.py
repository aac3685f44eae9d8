import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pa_model_run as model  # noqa: E402
from pa_model_run import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN_TABLE = os.path.join(CASES, "model_table.txt")
PERIOD = 6.25e-9

# the points of model_table.txt
VDD = [0.0, 0.2, 0.5, 1.1]
AMPLITUDE = [0.10, 0.30, 0.45, 0.93]
PHASE = [-150.0, -120.0, -90.0, -30.0]
# currents unlike every other column, so that a mix-up of columns shows
SUPPLY = [0.0012, 0.0046, 0.0058, 0.0121]

OLD = 0.375 * np.exp(1j * np.radians(-105.0))   # venv 0.35 V
NEW = 0.69 * np.exp(1j * np.radians(-60.0))     # venv 0.8 V
ZERO = 0.10 * np.exp(1j * np.radians(-150.0))   # venv 0 V
OLD_SUPPLY, NEW_SUPPLY, ZERO_SUPPLY = 0.0052, 0.00895, 0.0012


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def delayed_table(folder, delay_s):
    path = os.path.join(folder, f"table_{delay_s * 1e12:g}ps.txt")
    model.write_table(path, VDD, AMPLITUDE, PHASE, SUPPLY, delay_s, 0.0, comments=["known points"])
    return path


def wrapped_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


# interpolation

def test_read_table_skips_comments_and_blank_lines():
    table = model.read_table(KNOWN_TABLE)
    assert table["envelope_delay_s"] == 0.0
    assert table["phase_delay_s"] == 0.0
    assert np.array_equal(table["vdd"], VDD)
    assert np.array_equal(table["amplitude"], AMPLITUDE)
    assert np.array_equal(table["phase_deg"], PHASE)
    assert np.array_equal(table["supply_a"], SUPPLY)


OFF_GRID_VENV = [0.05, 0.35, 0.8, 1.0, 0.0, 1.1, -0.2, 1.5]


def test_off_grid_inputs_give_the_interpolated_amplitude_and_phase(workdir):
    drive = [0.0, 37.0, -80.0, 200.0, 10.0, -10.0, 25.0, -45.0]
    amplitude = [0.15, 0.375, 0.69, 0.85, 0.10, 0.93, 0.10, 0.93]
    phase = [-142.5, -105.0, -60.0, -40.0, -150.0, -30.0, -150.0, -30.0]
    output = model.run_model(KNOWN_TABLE, OFF_GRID_VENV, drive, PERIOD, workdir)
    assert isinstance(output, np.ndarray) and output.dtype == complex
    assert np.abs(output) == pytest.approx(amplitude, abs=1e-9)
    assert np.all(np.abs(wrapped_deg(np.degrees(np.angle(output)) - np.add(drive, phase))) < 1e-9)


def test_off_grid_inputs_give_the_interpolated_and_clamped_supply_current(workdir):
    current = [0.00205, 0.0052, 0.00895, 0.01105, 0.0012, 0.0121, 0.0012, 0.0121]
    output, supply = model.run_model(KNOWN_TABLE, OFF_GRID_VENV, [30.0] * 8, PERIOD, workdir, with_supply=True)
    assert supply == pytest.approx(current, abs=1e-12)
    assert np.abs(output) == pytest.approx([0.15, 0.375, 0.69, 0.85, 0.10, 0.93, 0.10, 0.93], abs=1e-9)


# envelope delay

def step_output(workdir, table, samples=8, step=4):
    venv = [0.35] * step + [0.8] * (samples - step)
    return model.run_model(table, venv, [0.0] * samples, PERIOD, workdir, with_supply=True)


def test_delay_within_a_period_mixes_the_step_sample(tmp_path, workdir):
    output, supply = step_output(workdir, delayed_table(tmp_path, 2e-9))
    assert output[0] == pytest.approx(0.32 * ZERO + 0.68 * OLD, abs=1e-9)
    assert output[3] == pytest.approx(OLD, abs=1e-9)
    assert output[4] == pytest.approx(0.32 * OLD + 0.68 * NEW, abs=1e-9)
    assert output[5] == pytest.approx(NEW, abs=1e-9)
    assert supply[[0, 3, 4, 5]] == pytest.approx([0.00392, OLD_SUPPLY, 0.00775, NEW_SUPPLY], abs=1e-12)


def test_no_delay_steps_at_once(workdir):
    output, supply = step_output(workdir, KNOWN_TABLE)
    assert output[0] == pytest.approx(OLD, abs=1e-9)
    assert output[3] == pytest.approx(OLD, abs=1e-9)
    assert output[4] == pytest.approx(NEW, abs=1e-9)
    assert supply[[0, 3, 4]] == pytest.approx([OLD_SUPPLY, OLD_SUPPLY, NEW_SUPPLY], abs=1e-12)


def test_delay_over_two_periods_shifts_by_whole_periods_and_the_fraction(tmp_path, workdir):
    output, supply = step_output(workdir, delayed_table(tmp_path, 2 * PERIOD + 2e-9), samples=10)
    assert output[1] == pytest.approx(ZERO, abs=1e-9)
    assert output[2] == pytest.approx(0.32 * ZERO + 0.68 * OLD, abs=1e-9)
    assert output[5] == pytest.approx(OLD, abs=1e-9)
    assert output[6] == pytest.approx(0.32 * OLD + 0.68 * NEW, abs=1e-9)
    assert output[7] == pytest.approx(NEW, abs=1e-9)
    assert supply[[1, 2, 5, 6, 7]] == pytest.approx([ZERO_SUPPLY, 0.00392, OLD_SUPPLY, 0.00775, NEW_SUPPLY],
                                                    abs=1e-12)


def test_current_is_averaged_where_amplitude_and_phase_are_flat(tmp_path, workdir):
    path = str(tmp_path / "flat.txt")
    model.write_table(path, VDD, [0.5] * 4, [-90.0] * 4, SUPPLY, 2e-9, 0.0)
    output, supply = step_output(workdir, path)
    assert output == pytest.approx(np.full(8, -0.5j), abs=1e-9)
    assert supply[[3, 4, 5]] == pytest.approx([OLD_SUPPLY, 0.00775, NEW_SUPPLY], abs=1e-12)


def test_drive_phase_has_no_delay(tmp_path, workdir):
    drive = [0.0] * 4 + [50.0] * 4
    output = model.run_model(delayed_table(tmp_path, 2e-9), [0.8] * 8, drive, PERIOD, workdir)
    assert output[3] == pytest.approx(NEW, abs=1e-9)
    assert output[4] == pytest.approx(NEW * np.exp(1j * np.radians(50.0)), abs=1e-9)


# refusals of the table, by the reader and by the model

REFUSED = [
    ("model_missing.txt", "cannot open the table"),
    ("model_garbled_number.txt", r"model_garbled_number.txt:5: expected 'vdd_v amplitude_v phase_deg supply_a'"),
    ("model_short_row.txt", r"model_short_row.txt:6: expected 'vdd_v amplitude_v phase_deg supply_a'"),
    ("model_too_few_rows.txt", "3 of 4 rows"),
    ("model_too_many_rows.txt", "model_too_many_rows.txt:7: text after the last of 3 rows"),
    ("model_vdd_not_increasing.txt", "vdd 0.2 V does not rise above 0.2 V"),
    ("model_negative_amplitude.txt", "negative amplitude -0.3 V"),
    ("model_negative_delay.txt", "negative delay -5 ps"),
]


@pytest.mark.parametrize("name, reason", REFUSED)
def test_reader_refuses(name, reason):
    with pytest.raises(ModelError, match=reason):
        model.read_table(os.path.join(CASES, name))


@pytest.mark.parametrize("name, reason", REFUSED)
def test_model_refuses(name, reason, workdir):
    with pytest.raises(ModelError, match=reason):
        model.run_model(os.path.join(CASES, name), [0.5, 0.6], [0.0, 0.0], PERIOD, workdir)


def test_a_current_returned_to_the_supply_is_read_and_interpolated(workdir):
    # at Vdd = 0 the rectified drive leak can push current back into the envelope source
    path = os.path.join(CASES, "model_returned_current.txt")
    assert model.read_table(path)["supply_a"][0] == pytest.approx(-0.0046)
    _, current = model.run_model(path, [0.0, 0.1, 0.5], [0.0, 0.0, 0.0], PERIOD, workdir, with_supply=True)
    assert current == pytest.approx([-0.0046, -0.0046 + 0.5 * (0.0012 + 0.0046), 0.0058])


def test_model_refuses_a_run_without_a_table(tmp_path, workdir):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0.5 0\n")
    program = model.compile_model(workdir)
    with pytest.raises(ModelError, match=r"no \+table"):
        model.simulate(program, [f"+stimulus={stimulus}", f"+output={tmp_path / 'output.txt'}", "+period_ps=6250"])


def test_testbench_refuses_a_garbled_stimulus_line(workdir):
    with pytest.raises(ModelError, match="model_garbled_stimulus.txt:3: expected 'venv_v phase_deg'"):
        model.run_stream(KNOWN_TABLE, os.path.join(CASES, "model_garbled_stimulus.txt"), PERIOD, workdir, 4)


@pytest.mark.parametrize("line", ["0.1 0.2", "0.1 0.2 0.003 0.4"])
def test_output_reader_refuses_a_line_without_three_numbers(tmp_path, line):
    path = tmp_path / "output.txt"
    path.write_text(f"0.1 0.2 0.003\n{line}\n")
    with pytest.raises(ModelError, match=r"output.txt:2: expected 'i q current'"):
        model._read_output(str(path), 2)


# writing tables

def test_written_table_reads_back(tmp_path):
    path = tmp_path / "table.txt"
    model.write_table(path, VDD, AMPLITUDE, PHASE, SUPPLY, 412.5e-12, 316.25e-12, comments=["tt", "grid 0 to 1.1 V"])
    table = model.read_table(path)
    assert table["envelope_delay_s"] == pytest.approx(412.5e-12, abs=1e-18)
    assert table["phase_delay_s"] == pytest.approx(316.25e-12, abs=1e-18)
    assert np.array_equal(table["vdd"], VDD)
    assert np.array_equal(table["amplitude"], AMPLITUDE)
    assert np.array_equal(table["phase_deg"], PHASE)
    assert np.array_equal(table["supply_a"], SUPPLY)


@pytest.mark.parametrize("vdd, amplitude, phase, supply, delay_s", [
    ([0.0, 0.2, 0.2, 1.1], AMPLITUDE, PHASE, SUPPLY, 0.0),
    ([0.0, 0.5, 0.2, 1.1], AMPLITUDE, PHASE, SUPPLY, 0.0),
    (VDD, [0.10, -0.30, 0.45, 0.93], PHASE, SUPPLY, 0.0),
    (VDD, AMPLITUDE, PHASE, SUPPLY, -1e-12),
    (VDD, AMPLITUDE, [-150.0, np.nan, -90.0, -30.0], SUPPLY, 0.0),
    (VDD, AMPLITUDE, PHASE, [0.0012, 0.0046, np.inf, 0.0121], 0.0),
    ([0.0], [0.1], [-150.0], [0.0012], 0.0),
    (np.linspace(0, 1.1, 65), np.ones(65), np.zeros(65), np.zeros(65), 0.0),
    (VDD, AMPLITUDE[:3], PHASE, SUPPLY, 0.0),
    (VDD, AMPLITUDE, PHASE, SUPPLY[:3], 0.0),
])
def test_write_table_refuses_a_bad_table_and_leaves_no_file(tmp_path, vdd, amplitude, phase, supply, delay_s):
    with pytest.raises(ModelError):
        model.write_table(tmp_path / "table.txt", vdd, amplitude, phase, supply, delay_s, 0.0)
    assert os.listdir(tmp_path) == []


# the simulator itself

def test_missing_simulator_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        model.compile_model(tmp_path / "build")
    with pytest.raises(ModelError, match="vvp is not on PATH"):
        model.simulate(tmp_path / "build" / "pa_model_tb.vvp", [])


def test_fatal_line_fails_even_with_exit_code_zero(tmp_path, monkeypatch):
    fake = tmp_path / "vvp"
    fake.write_text("#!/bin/sh\necho 'FATAL: pa_model.sv:1: refused'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ModelError, match="FATAL: pa_model.sv:1: refused"):
        model.simulate(tmp_path / "program.vvp", [])


def test_replace_file_keeps_the_old_file_when_the_writer_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("old\n")

    def broken(temporary):
        with open(temporary, "w") as handle:
            handle.write("half")
        raise OSError("disk full")

    with pytest.raises(OSError):
        model.replace_file(str(path), broken)
    assert path.read_text() == "old\n"
    assert os.listdir(tmp_path) == ["table.txt"]
