import os
import re
import stat
import sys
import threading
import warnings
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pa_model_run as model  # noqa: E402
from pa_model_run import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN_TABLE = os.path.join(CASES, "model_table.txt")
STREAM_TABLE = os.path.join(CASES, "model_stream_table.txt")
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


# each simulator is built once for the session, and every later compile_model finds that build
@pytest.fixture(scope="session", params=model.SIMULATORS)
def simulator(request, tmp_path_factory):
    model.compile_model(str(tmp_path_factory.mktemp(f"build_{request.param}")), request.param)
    return request.param


@pytest.fixture(scope="module")
def workdir(tmp_path_factory, simulator):
    return str(tmp_path_factory.mktemp(f"model_{simulator}"))


def delayed_table(folder, delay_s, phase_delay_s=0.0):
    path = os.path.join(folder, f"table_{delay_s * 1e12:g}ps_{phase_delay_s * 1e12:g}ps.txt")
    model.write_table(path, VDD, AMPLITUDE, PHASE, SUPPLY, delay_s, phase_delay_s, comments=["known points"])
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


def test_off_grid_inputs_give_the_interpolated_amplitude_and_phase(workdir, simulator):
    drive = [0.0, 37.0, -80.0, 200.0, 10.0, -10.0, 25.0, -45.0]
    amplitude = [0.15, 0.375, 0.69, 0.85, 0.10, 0.93, 0.10, 0.93]
    phase = [-142.5, -105.0, -60.0, -40.0, -150.0, -30.0, -150.0, -30.0]
    output = model.run_model(KNOWN_TABLE, OFF_GRID_VENV, drive, PERIOD, workdir, simulator=simulator)
    assert isinstance(output, np.ndarray) and output.dtype == complex
    assert np.abs(output) == pytest.approx(amplitude, abs=1e-9)
    assert np.all(np.abs(wrapped_deg(np.degrees(np.angle(output)) - np.add(drive, phase))) < 1e-9)


def test_off_grid_inputs_give_the_interpolated_and_clamped_supply_current(workdir, simulator):
    current = [0.00205, 0.0052, 0.00895, 0.01105, 0.0012, 0.0121, 0.0012, 0.0121]
    output, supply = model.run_model(KNOWN_TABLE, OFF_GRID_VENV, [30.0] * 8, PERIOD, workdir, with_supply=True,
                                     simulator=simulator)
    assert supply == pytest.approx(current, abs=1e-12)
    assert np.abs(output) == pytest.approx([0.15, 0.375, 0.69, 0.85, 0.10, 0.93, 0.10, 0.93], abs=1e-9)


# envelope delay

def step_output(workdir, simulator, table, samples=8, step=4):
    venv = [0.35] * step + [0.8] * (samples - step)
    return model.run_model(table, venv, [0.0] * samples, PERIOD, workdir, with_supply=True, simulator=simulator)


def test_delay_within_a_period_mixes_the_step_sample(tmp_path, workdir, simulator):
    output, supply = step_output(workdir, simulator, delayed_table(tmp_path, 2e-9))
    assert output[0] == pytest.approx(0.32 * ZERO + 0.68 * OLD, abs=1e-9)
    assert output[3] == pytest.approx(OLD, abs=1e-9)
    assert output[4] == pytest.approx(0.32 * OLD + 0.68 * NEW, abs=1e-9)
    assert output[5] == pytest.approx(NEW, abs=1e-9)
    assert supply[[0, 3, 4, 5]] == pytest.approx([0.00392, OLD_SUPPLY, 0.00775, NEW_SUPPLY], abs=1e-12)


def test_no_delay_steps_at_once(workdir, simulator):
    output, supply = step_output(workdir, simulator, KNOWN_TABLE)
    assert output[0] == pytest.approx(OLD, abs=1e-9)
    assert output[3] == pytest.approx(OLD, abs=1e-9)
    assert output[4] == pytest.approx(NEW, abs=1e-9)
    assert supply[[0, 3, 4]] == pytest.approx([OLD_SUPPLY, OLD_SUPPLY, NEW_SUPPLY], abs=1e-12)


def test_delay_over_two_periods_shifts_by_whole_periods_and_the_fraction(tmp_path, workdir, simulator):
    output, supply = step_output(workdir, simulator, delayed_table(tmp_path, 2 * PERIOD + 2e-9), samples=10)
    assert output[1] == pytest.approx(ZERO, abs=1e-9)
    assert output[2] == pytest.approx(0.32 * ZERO + 0.68 * OLD, abs=1e-9)
    assert output[5] == pytest.approx(OLD, abs=1e-9)
    assert output[6] == pytest.approx(0.32 * OLD + 0.68 * NEW, abs=1e-9)
    assert output[7] == pytest.approx(NEW, abs=1e-9)
    assert supply[[1, 2, 5, 6, 7]] == pytest.approx([ZERO_SUPPLY, 0.00392, OLD_SUPPLY, 0.00775, NEW_SUPPLY],
                                                    abs=1e-12)


def test_current_is_averaged_where_amplitude_and_phase_are_flat(tmp_path, workdir, simulator):
    path = str(tmp_path / "flat.txt")
    model.write_table(path, VDD, [0.5] * 4, [-90.0] * 4, SUPPLY, 2e-9, 0.0)
    output, supply = step_output(workdir, simulator, path)
    assert output == pytest.approx(np.full(8, -0.5j), abs=1e-9)
    assert supply[[3, 4, 5]] == pytest.approx([OLD_SUPPLY, 0.00775, NEW_SUPPLY], abs=1e-12)


def test_drive_phase_without_its_own_delay_steps_at_once(tmp_path, workdir, simulator):
    drive = [0.0] * 4 + [50.0] * 4
    output = model.run_model(delayed_table(tmp_path, 2e-9), [0.8] * 8, drive, PERIOD, workdir, simulator=simulator)
    assert output[3] == pytest.approx(NEW, abs=1e-9)
    assert output[4] == pytest.approx(NEW * np.exp(1j * np.radians(50.0)), abs=1e-9)


def test_drive_phase_is_delayed_by_the_phase_delay_alone(tmp_path, workdir, simulator):
    drive = [0.0] * 4 + [50.0] * 4
    venv = [0.35] * 4 + [0.8] * 4
    output = model.run_model(delayed_table(tmp_path, 0.0, 2e-9), venv, drive, PERIOD, workdir, simulator=simulator)
    turned = np.exp(1j * np.radians(50.0))
    assert output[3] == pytest.approx(OLD, abs=1e-9)
    assert output[4] == pytest.approx(0.32 * NEW + 0.68 * NEW * turned, abs=1e-9)
    assert output[5] == pytest.approx(NEW * turned, abs=1e-9)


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
    ("model_no_points_line.txt", "model_no_points_line.txt: no points line"),
    ("model_no_phase_delay.txt", r"model_no_phase_delay.txt:2: expected 'phase_delay_ps D'"),
]


@pytest.mark.parametrize("name, reason", REFUSED)
def test_reader_refuses(name, reason):
    with pytest.raises(ModelError, match=reason):
        model.read_table(os.path.join(CASES, name))


@pytest.mark.parametrize("name, reason", REFUSED)
def test_model_refuses(name, reason, workdir, simulator):
    with pytest.raises(ModelError, match=reason):
        model.run_model(os.path.join(CASES, name), [0.5, 0.6], [0.0, 0.0], PERIOD, workdir, simulator=simulator)


def test_a_current_returned_to_the_supply_is_read_and_interpolated(workdir, simulator):
    # at Vdd = 0 the rectified drive leak can push current back into the envelope source
    path = os.path.join(CASES, "model_returned_current.txt")
    assert model.read_table(path)["supply_a"][0] == pytest.approx(-0.0046)
    _, current = model.run_model(path, [0.0, 0.1, 0.5], [0.0, 0.0, 0.0], PERIOD, workdir, with_supply=True,
                                 simulator=simulator)
    assert current == pytest.approx([-0.0046, -0.0046 + 0.5 * (0.0012 + 0.0046), 0.0058])


# number forms, the same in the reader and in both simulators, whose own %f and %d differ

def table_with_amplitude(folder, word, points="4"):
    path = os.path.join(folder, "table.txt")
    with open(path, "w") as handle:
        handle.write(f"envelope_delay_ps 0\nphase_delay_ps 0\npoints {points}\n0.0 0.10 -150.0 0.0012\n"
                     f"0.2 {word} -120.0 0.0046\n0.5 0.45 -90.0 0.0058\n1.1 0.93 -30.0 0.0121\n")
    return path


ACCEPTED_FORMS = ["0.3", "+0.3", ".3", "+.3", "3e-1", "3.e-1", "3.0E-1", "30e-2", "0.30000"]
REFUSED_FORMS = [".", "-.e1", "1.2.3", "1e", "1e+", "--1", "+-1", "e5", "0x10", "1_0", "1-", "3,0", "0.3O", "inf",
                 "nan", "1e400"]


@pytest.mark.parametrize("word", ACCEPTED_FORMS)
def test_number_form_is_accepted(tmp_path, workdir, simulator, word):
    path = table_with_amplitude(tmp_path, word)
    assert model.read_table(path)["amplitude"][1] == pytest.approx(0.3, abs=1e-15)
    output = model.run_model(path, [0.2], [0.0], PERIOD, workdir, simulator=simulator)
    assert np.abs(output) == pytest.approx([0.3], abs=1e-12)


@pytest.mark.parametrize("word", REFUSED_FORMS)
def test_number_form_is_refused(tmp_path, workdir, simulator, word):
    path = table_with_amplitude(tmp_path, word)
    with pytest.raises(ModelError):
        model.read_table(path)
    with pytest.raises(ModelError, match=r"table.txt:5: expected 'vdd_v amplitude_v phase_deg supply_a'"):
        model.run_model(path, [0.2], [0.0], PERIOD, workdir, simulator=simulator)


@pytest.mark.parametrize("count, reason", [
    ("+4", None),
    ("4x", "expected 'points N'"),
    ("1_0", "expected 'points N'"),
    ("4.0", "expected 'points N'"),
    ("-4", "-4 points, the table holds 2 to 64"),
    ("4294967300", "4294967300 points, the table holds 2 to 64"),
])
def test_points_forms(tmp_path, workdir, simulator, count, reason):
    path = table_with_amplitude(tmp_path, "0.3", points=count)
    if reason is None:
        assert len(model.read_table(path)["vdd"]) == 4
        model.run_model(path, [0.2], [0.0], PERIOD, workdir, simulator=simulator)
        return
    with pytest.raises(ModelError, match=reason):
        model.read_table(path)
    with pytest.raises(ModelError, match=reason):
        model.run_model(path, [0.2], [0.0], PERIOD, workdir, simulator=simulator)


@pytest.mark.parametrize("word, refused", [("+.35", False), ("3.5e-1", False), (".", True), ("1.2.3", True),
                                           ("1e", True), ("--1", True), ("0x10", True)])
def test_stimulus_number_forms(tmp_path, workdir, simulator, word, refused):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text(f"0.35 0\n{word} 0\n")
    if refused:
        with pytest.raises(ModelError, match=r"stimulus.txt:2: expected 'venv_v phase_deg \[en\]'"):
            model.run_stream(KNOWN_TABLE, stimulus, PERIOD, workdir, 2, simulator=simulator)
    else:
        output, _, _ = model.run_stream(KNOWN_TABLE, stimulus, PERIOD, workdir, 2, simulator=simulator)
        assert output[1] == pytest.approx(OLD, abs=1e-9)


# refusals of a run

def test_model_refuses_a_run_without_a_table(tmp_path, workdir, simulator):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0.5 0\n")
    program = model.compile_model(workdir, simulator)
    with pytest.raises(ModelError, match=r"no \+table"):
        model.simulate(program, [f"+stimulus={stimulus}", f"+output={tmp_path / 'output.txt'}", "+period_ps=6250"],
                       simulator)


@pytest.mark.parametrize("left_out, reason", [
    ("stimulus", r"no \+stimulus=FILE"),
    ("output", r"no \+output=FILE"),
    ("period_ps", r"no \+period_ps=T"),
])
def test_testbench_refuses_a_run_without_a_plusarg(tmp_path, workdir, simulator, left_out, reason):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0.5 0\n")
    plusargs = {"table": KNOWN_TABLE, "stimulus": stimulus, "output": tmp_path / "output.txt", "period_ps": "6250"}
    del plusargs[left_out]
    program = model.compile_model(workdir, simulator)
    with pytest.raises(ModelError, match=reason):
        model.simulate(program, [f"+{name}={value}" for name, value in plusargs.items()], simulator)


@pytest.mark.parametrize("contents, period_ps, reason", [
    ("0.5 0\n", "abc", r"\+period_ps=abc is not a period"),
    ("0.5 0\n", "-6250", r"\+period_ps=-6250 is not a period"),
    ("# no samples\n\n", "6250", "holds no samples"),
])
def test_testbench_refuses_a_bad_period_or_an_empty_stimulus(tmp_path, workdir, simulator, contents, period_ps,
                                                            reason):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text(contents)
    program = model.compile_model(workdir, simulator)
    with pytest.raises(ModelError, match=reason):
        model.simulate(program, [f"+table={KNOWN_TABLE}", f"+stimulus={stimulus}",
                                 f"+output={tmp_path / 'output.txt'}", f"+period_ps={period_ps}"], simulator)


def test_testbench_refuses_a_garbled_stimulus_line(workdir, simulator):
    with pytest.raises(ModelError, match=r"model_garbled_stimulus.txt:3: expected 'venv_v phase_deg \[en\]'"):
        model.run_stream(KNOWN_TABLE, os.path.join(CASES, "model_garbled_stimulus.txt"), PERIOD, workdir, 4,
                         simulator=simulator)


@pytest.mark.parametrize("line", ["0.1 0.2 0.003", "0.1 0.2 0.003 0.4 0.5"])
def test_output_reader_refuses_a_line_without_four_numbers(tmp_path, line):
    path = tmp_path / "output.txt"
    path.write_text(f"0.1 0.2 0.003 0\n{line}\n")
    with pytest.raises(ModelError, match=r"output.txt:2: expected 'i q current standby'"):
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
        model.compile_model(tmp_path / "build", "icarus")
    with pytest.raises(ModelError, match="vvp is not on PATH"):
        model.simulate(tmp_path / "build" / "pa_model_tb.vvp", [], "icarus")
    with pytest.raises(ModelError, match="verilator is not on PATH"):
        model.compile_model(tmp_path / "build", "verilator")
    with pytest.raises(ModelError, match="no such program"):
        model.simulate(tmp_path / "build" / "pa_model_tb", [], "verilator")


def fake_tool(folder, name, script):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + script)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


def test_missing_make_is_named_for_verilator(tmp_path, monkeypatch):
    fake_tool(tmp_path, "verilator", "echo 'Verilator 5.046'\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="make is not on PATH"):
        model.compile_model(tmp_path / "build", "verilator")


@pytest.mark.parametrize("simulator_name, program, line", [
    ("icarus", "program.vvp", "FATAL: pa_model.sv:1: refused"),
    ("verilator", "pa_model_tb", "[0] %Fatal: pa_model.sv:1: Assertion failed in TOP.pa_model_tb: refused"),
    ("verilator", "pa_model_tb", "%Error: pa_model.sv:1: Verilog $stop"),
])
def test_failure_line_fails_even_with_exit_code_zero(tmp_path, monkeypatch, simulator_name, program, line):
    script = f"echo '{line}'\nexit 0\n"
    if simulator_name == "icarus":
        fake_tool(tmp_path, "vvp", script)
        monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
        program = tmp_path / program
    else:
        program = fake_tool(tmp_path, program, script)
    with pytest.raises(ModelError, match=re.escape(line)):
        model.simulate(program, [], simulator_name)


# choice of simulator

def test_simulator_is_taken_from_the_argument_then_the_environment(monkeypatch):
    monkeypatch.delenv("PA_MODEL_SIMULATOR", raising=False)
    assert model.choose_simulator() == "icarus"
    monkeypatch.setenv("PA_MODEL_SIMULATOR", "verilator")
    assert model.choose_simulator() == "verilator"
    assert model.choose_simulator("icarus") == "icarus"


def test_environment_choice_reaches_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PA_MODEL_SIMULATOR", "verilator")
    program = model.compile_model(tmp_path / "build")
    assert os.path.basename(os.path.dirname(program)).startswith("verilator-")


@pytest.mark.parametrize("name", ["modelsim", "Verilator", ""])
def test_unknown_simulator_is_refused(tmp_path, monkeypatch, name):
    monkeypatch.setenv("PA_MODEL_SIMULATOR", name)
    with pytest.raises(ModelError, match=f"PA_MODEL_SIMULATOR is '{name}'"):
        model.run_model(KNOWN_TABLE, [0.5], [0.0], PERIOD, tmp_path / "run")
    monkeypatch.delenv("PA_MODEL_SIMULATOR")
    with pytest.raises(ModelError, match=f"simulator is '{name}'"):
        model.run_model(KNOWN_TABLE, [0.5], [0.0], PERIOD, tmp_path / "run", simulator=name)


# the shared Verilator build, with a stand-in for verilator that counts its builds

FAKE_VERILATOR = """if [ "$1" = --version ]; then echo 'Verilator 5.046 stand-in'; exit 0; fi
echo build >> "$BUILD_COUNT"
sleep 0.5
printf '#!/bin/sh\\n' > pa_model_tb
chmod +x pa_model_tb
exit "${BUILD_EXIT:-0}"
"""


@pytest.fixture
def stand_in_verilator(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "verilator", FAKE_VERILATOR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("BUILD_COUNT", str(tmp_path / "count.txt"))
    monkeypatch.setattr(model, "BUILD_ROOT", str(tmp_path / "builds"))
    return tmp_path


def test_threads_building_at_once_share_one_build(stand_in_verilator):
    start = threading.Barrier(4)

    def build(number):
        start.wait()
        return model.compile_model(stand_in_verilator / f"run{number}", "verilator")

    with ThreadPoolExecutor(4) as pool:
        programs = list(pool.map(build, range(4)))
    assert len(set(programs)) == 1 and os.access(programs[0], os.X_OK)
    assert (stand_in_verilator / "count.txt").read_text() == "build\n"
    assert not [name for name in os.listdir(stand_in_verilator / "builds") if name.endswith(".partial")]


def test_failed_build_leaves_no_program(stand_in_verilator, monkeypatch):
    monkeypatch.setenv("BUILD_EXIT", "1")
    with pytest.raises(ModelError, match=r"verilator could not compile the model \(exit 1\)"):
        model.compile_model(stand_in_verilator / "run", "verilator")
    assert [name for name in os.listdir(stand_in_verilator / "builds") if not name.endswith(".lock")] == []

    monkeypatch.setenv("BUILD_EXIT", "0")
    program = model.compile_model(stand_in_verilator / "run", "verilator")
    assert os.access(program, os.X_OK)
    assert (stand_in_verilator / "count.txt").read_text() == "build\nbuild\n"


# one OFDM-like stream through both simulators

STREAM_SAMPLES = 128000
# used only when the outputs differ in text; a difference within it is reported as a warning
STREAM_TOLERANCE = 1e-12


def test_one_stream_gives_the_same_output_in_both_simulators(tmp_path, record_property):
    rng = np.random.default_rng(2600)
    samples = rng.standard_normal(STREAM_SAMPLES) + 1j * rng.standard_normal(STREAM_SAMPLES)
    magnitude = np.abs(samples)
    clip = np.sqrt(np.mean(magnitude ** 2)) * 10 ** (6 / 20)
    venv = 1.1 * np.minimum(magnitude / clip, 1.0)
    phase_deg = np.degrees(np.angle(samples))

    def run(simulator):
        workdir = tmp_path / simulator
        output, current = model.run_model(STREAM_TABLE, venv, phase_deg, PERIOD, workdir, with_supply=True,
                                          simulator=simulator)
        return output, current, (workdir / "output.txt").read_bytes()

    with ThreadPoolExecutor(2) as pool:
        (icarus_output, icarus_current, icarus_text), (verilator_output, verilator_current, verilator_text) = \
            pool.map(run, ["icarus", "verilator"])
    assert len(icarus_output) == STREAM_SAMPLES and np.std(np.abs(icarus_output)) > 0.05
    if icarus_text == verilator_text:
        record_property("stream_outputs", "equal byte for byte")
        return

    difference = max(np.max(np.abs(icarus_output - verilator_output)),
                     np.max(np.abs(icarus_current - verilator_current)))
    assert difference <= STREAM_TOLERANCE, f"the simulators' outputs differ by up to {difference:.3g}"
    record_property("stream_outputs", f"equal within {difference:.3g}")
    warnings.warn(f"the simulators' outputs differ in text, by at most {difference:.3g}")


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


# power-down

POWER_DOWN_TABLE = os.path.join(CASES, "model_power_down_table.txt")
OFF_SUPPLY = 2.5e-6
OFF_RAILS = (0.7 + 1.3 + 0.4) * 1e-6


def stream_with_en(workdir, simulator, en, table=POWER_DOWN_TABLE):
    venv = np.full(len(en), 0.8)
    return model.run_model(table, venv, np.zeros(len(en)), 1e-9, workdir, simulator=simulator, en=en,
                           with_standby=True)


def test_read_table_gives_the_power_down_lines():
    table = model.read_table(POWER_DOWN_TABLE)
    assert table["wakeup_s"] == pytest.approx(2.5e-9)
    assert table["off_current_a"] == {"venv": pytest.approx(2.5e-6), "vddh": pytest.approx(0.7e-6),
                                      "vdrv": pytest.approx(1.3e-6), "vc": pytest.approx(0.4e-6)}
    plain = model.read_table(KNOWN_TABLE)
    assert plain["wakeup_s"] is None and plain["off_current_a"] is None


def test_asleep_the_output_is_zero_and_the_off_currents_flow(workdir, simulator):
    output, current, standby = stream_with_en(workdir, simulator, [1, 1, 0, 0])
    assert np.allclose(output[:2], NEW, atol=1e-9)
    assert np.allclose(output[2:], 0.0, atol=1e-12)
    assert np.allclose(current, [NEW_SUPPLY, NEW_SUPPLY, OFF_SUPPLY, OFF_SUPPLY], rtol=1e-9)
    assert np.allclose(standby, [0.0, 0.0, OFF_RAILS, OFF_RAILS], rtol=1e-9, atol=1e-15)


def test_the_output_returns_one_wake_up_time_after_en_rises(workdir, simulator):
    # EN rises at 1 ns, so the output returns at 3.5 ns: half of the fourth period is on
    output, current, standby = stream_with_en(workdir, simulator, [0, 1, 1, 1, 1])
    assert np.allclose(np.abs(output), [0.0, 0.0, 0.0, 0.5 * abs(NEW), abs(NEW)], atol=1e-9)
    assert current[3] == pytest.approx(0.5 * (OFF_SUPPLY + NEW_SUPPLY), rel=1e-9)
    assert standby[3] == pytest.approx(0.5 * OFF_RAILS, rel=1e-9)


def test_a_rise_that_a_fall_overtakes_does_not_wake_the_output(workdir, simulator):
    # rises at 1 and 3 ns with a fall at 2 ns between: only the rise at 3 ns counts, so on at 5.5 ns
    output, _, _ = stream_with_en(workdir, simulator, [0, 1, 0, 1, 1, 1, 1])
    assert np.allclose(np.abs(output), [0.0, 0.0, 0.0, 0.0, 0.0, 0.5 * abs(NEW), abs(NEW)], atol=1e-9)


def test_en_low_needs_the_power_down_lines(workdir, simulator):
    with pytest.raises(ModelError, match="EN is low, and the table has no power-down lines"):
        stream_with_en(workdir, simulator, [1, 0], table=KNOWN_TABLE)


@pytest.mark.parametrize("lines, message", [
    ("wakeup_ps 2500\n", "wakeup_ps line without its off_current_ua line"),
    ("wakeup_ps 2500\noff_current_ua 2.5 0.7 1.3\n", "expected 'off_current_ua VENV VDDH VDRV VC'"),
    ("wakeup_ps 2500\noff_current_ua 2.5 0.7 1.3 x\n", "expected 'off_current_ua VENV VDDH VDRV VC'"),
    ("wakeup_ps -5\noff_current_ua 2.5 0.7 1.3 0.4\n", "negative delay"),
    ("off_current_ua 2.5 0.7 1.3 0.4\nwakeup_ps 2500\n", "expected 'points N'"),
])
def test_garbled_power_down_lines_are_refused_by_reader_and_model(tmp_path, workdir, simulator, lines, message):
    path = tmp_path / "table.txt"
    path.write_text("envelope_delay_ps 0\nphase_delay_ps 0\n" + lines + "points 2\n0.0 0.1 0 0.001\n1.1 0.9 0 0.01\n")
    with pytest.raises(ModelError, match=re.escape(message)):
        model.read_table(str(path))
    with pytest.raises(ModelError, match=re.escape(message)):
        stream_with_en(workdir, simulator, [1, 1], table=str(path))


def test_written_power_down_lines_read_back(tmp_path):
    path = str(tmp_path / "table.txt")
    off = {"venv": 2.5e-6, "vddh": 0.7e-6, "vdrv": 1.3e-6, "vc": -0.4e-6}
    model.write_table(path, VDD, AMPLITUDE, PHASE, SUPPLY, 0.0, 0.0, wakeup_s=123.4567891e-9, off_current_a=off)
    table = model.read_table(path)
    assert table["wakeup_s"] == pytest.approx(123.456789e-9, abs=1e-16)
    assert table["off_current_a"] == {rail: pytest.approx(value) for rail, value in off.items()}


@pytest.mark.parametrize("wakeup_s, off", [
    (1e-9, None),
    (None, {"venv": 0.0, "vddh": 0.0, "vdrv": 0.0, "vc": 0.0}),
    (1e-9, {"venv": 0.0, "vddh": 0.0, "vdrv": 0.0}),
    (-1e-9, {"venv": 0.0, "vddh": 0.0, "vdrv": 0.0, "vc": 0.0}),
    (1e-9, {"venv": float("nan"), "vddh": 0.0, "vdrv": 0.0, "vc": 0.0}),
])
def test_write_table_refuses_half_or_bad_power_down_lines(tmp_path, wakeup_s, off):
    path = tmp_path / "table.txt"
    with pytest.raises(ModelError):
        model.write_table(str(path), VDD, AMPLITUDE, PHASE, SUPPLY, 0.0, 0.0, wakeup_s=wakeup_s, off_current_a=off)
    assert not path.exists()


def test_run_model_refuses_an_en_that_is_not_a_level(workdir):
    with pytest.raises(ModelError, match="en must hold 0 or 1"):
        model.run_model(POWER_DOWN_TABLE, [0.5, 0.5], [0.0, 0.0], 1e-9, workdir, en=[1, 2])
