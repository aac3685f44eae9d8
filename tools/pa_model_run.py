"""Table files of the PA's real-number model, and runs of model/pa_model.sv in Icarus Verilog or Verilator.

The reader refuses what the model refuses, and every failure of a run raises ModelError. Each run
takes its simulator from its simulator argument, else from the environment variable
PA_MODEL_SIMULATOR (icarus or verilator), else Icarus.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "pa_model.sv"), os.path.join(ROOT, "model", "pa_model_tb.sv")]
TOP = "pa_model_tb"
MAX_POINTS = 64
DELAY_LINES = ("envelope_delay_ps", "phase_delay_ps")
# the power-down lines, both or neither, between the delays and the points line
OFF_RAILS = ("venv", "vddh", "vdrv", "vc")

SIMULATORS = ("icarus", "verilator")
SIMULATOR_VARIABLE = "PA_MODEL_SIMULATOR"
BUILD_ROOT = os.path.join(ROOT, "build", "model_sim")
PROGRAMS = {"icarus": f"{TOP}.vvp", "verilator": TOP}
BUILD_JOBS = 2

# never -march=native, which gcc 12.2 miscompiles on some hosts
VERILATOR_FLAGS = ("--binary", "--timing", "-j", str(BUILD_JOBS), "--top-module", TOP, "-o", TOP, "--Mdir", ".")
ICARUS_FLAGS = ("-g2012", "-s", TOP, "-o", PROGRAMS["icarus"])

# make flags, a jobserver or compiler flags inherited from a caller would reach the C++ build
INHERITED_BUILD_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CXXFLAGS", "CPPFLAGS", "CFLAGS", "LDFLAGS",
                             "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL")

# the failure lines of vvp (FATAL, ERROR) and of a Verilator program ([0] %Fatal, %Error)
FAILURE = re.compile(r"\s*(\[[^\]]*\]\s*)?(FATAL|ERROR|%Fatal|%Error)")

# the number forms that the model accepts
REAL = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INTEGER = re.compile(r"[-+]?\d+")


class ModelError(Exception):
    pass


def _real(text, where):
    if not REAL.fullmatch(text):
        raise ModelError(f"{where}: not a number: {text}")
    value = float(text)
    if not np.isfinite(value):
        raise ModelError(f"{where}: out of range: {text}")
    return value


def _check_delay(delay_s, name, source):
    delay_s = float(delay_s)
    if not np.isfinite(delay_s) or delay_s < 0:
        raise ModelError(f"{source}: {name} delay {delay_s:g} s is not a delay")
    return delay_s


def _check_table(vdd, amplitude, phase_deg, supply_a, envelope_delay_s, phase_delay_s, source):
    columns = [np.asarray(column, dtype=float) for column in (vdd, amplitude, phase_deg, supply_a)]
    vdd, amplitude, phase_deg, supply_a = columns
    if vdd.ndim != 1 or any(column.shape != vdd.shape for column in columns):
        raise ModelError(f"{source}: vdd, amplitude, phase and supply current must be vectors of one length")
    if not 2 <= len(vdd) <= MAX_POINTS:
        raise ModelError(f"{source}: {len(vdd)} points, the table holds 2 to {MAX_POINTS}")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelError(f"{source}: holds nan or inf")
    for row in range(1, len(vdd)):
        if not vdd[row] > vdd[row - 1]:
            raise ModelError(f"{source}: row {row + 1}: vdd {vdd[row]:g} V does not rise above {vdd[row - 1]:g} V")
    for row in range(len(vdd)):
        if amplitude[row] < 0:
            raise ModelError(f"{source}: row {row + 1}: negative amplitude {amplitude[row]:g} V")
    envelope_delay_s = _check_delay(envelope_delay_s, "envelope", source)
    phase_delay_s = _check_delay(phase_delay_s, "phase", source)
    return vdd, amplitude, phase_deg, supply_a, envelope_delay_s, phase_delay_s


def read_table(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot open the table: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text table") from None

    # the header lines, in this order, before the rows
    delays = {}
    wakeup = None
    off = None
    points = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"

        if len(delays) < len(DELAY_LINES):
            name = DELAY_LINES[len(delays)]
            if len(fields) != 2 or fields[0] != name:
                raise ModelError(f"{where}: expected '{name} D', got: {line.strip()}")
            delays[name] = _real(fields[1], where)
            if delays[name] < 0:
                raise ModelError(f"{where}: negative delay {delays[name]:g} ps")

        elif points is None and wakeup is None and fields[0] == "wakeup_ps":
            if len(fields) != 2:
                raise ModelError(f"{where}: expected 'wakeup_ps D', got: {line.strip()}")
            wakeup = _real(fields[1], where)
            if wakeup < 0:
                raise ModelError(f"{where}: negative delay {wakeup:g} ps")

        elif points is None and wakeup is not None and off is None and fields[0] == "off_current_ua":
            if len(fields) != 5 or not all(REAL.fullmatch(field) for field in fields[1:]):
                raise ModelError(f"{where}: expected 'off_current_ua VENV VDDH VDRV VC', got: {line.strip()}")
            off = [_real(field, where) for field in fields[1:]]

        elif points is None:
            if len(fields) != 2 or fields[0] != "points" or not INTEGER.fullmatch(fields[1]):
                raise ModelError(f"{where}: expected 'points N', got: {line.strip()}")
            points = int(fields[1])
            if not 2 <= points <= MAX_POINTS:
                raise ModelError(f"{where}: {points} points, the table holds 2 to {MAX_POINTS}")

        elif len(rows) < points:
            if len(fields) != 4 or not all(REAL.fullmatch(field) for field in fields):
                raise ModelError(f"{where}: expected 'vdd_v amplitude_v phase_deg supply_a', got: {line.strip()}")
            rows.append([_real(field, where) for field in fields])

        else:
            raise ModelError(f"{where}: text after the last of {points} rows: {line.strip()}")

    for name in DELAY_LINES:
        if name not in delays:
            raise ModelError(f"{path}: no {name} line")
    if wakeup is not None and off is None:
        raise ModelError(f"{path}: a wakeup_ps line without its off_current_ua line")
    if points is None:
        raise ModelError(f"{path}: no points line")
    if len(rows) < points:
        raise ModelError(f"{path}: {len(rows)} of {points} rows")

    data = np.array(rows)
    vdd, amplitude, phase_deg, supply_a, envelope_delay_s, phase_delay_s = _check_table(
        *data.T, delays["envelope_delay_ps"] * 1e-12, delays["phase_delay_ps"] * 1e-12, path)
    return dict(envelope_delay_s=envelope_delay_s, phase_delay_s=phase_delay_s, vdd=vdd, amplitude=amplitude,
                phase_deg=phase_deg, supply_a=supply_a, wakeup_s=None if wakeup is None else wakeup * 1e-12,
                off_current_a=None if off is None else {rail: value * 1e-6 for rail, value in zip(OFF_RAILS, off)})


def _check_power_down(wakeup_s, off_current_a, source):
    if (wakeup_s is None) != (off_current_a is None):
        raise ModelError(f"{source}: a wake-up time and the off currents go together")
    if wakeup_s is None:
        return None, None
    wakeup_s = _check_delay(wakeup_s, "wake-up", source)
    if sorted(off_current_a) != sorted(OFF_RAILS):
        raise ModelError(f"{source}: off currents of {', '.join(sorted(off_current_a))}, not of "
                         f"{', '.join(OFF_RAILS)}")
    off = {rail: float(off_current_a[rail]) for rail in OFF_RAILS}
    if not all(np.isfinite(value) for value in off.values()):
        raise ModelError(f"{source}: an off current is nan or inf")
    return wakeup_s, off


def write_table(path, vdd, amplitude, phase_deg, supply_a, envelope_delay_s, phase_delay_s, comments=(),
                wakeup_s=None, off_current_a=None):
    """A table file; wakeup_s and off_current_a (A for each of OFF_RAILS) add the power-down lines."""
    vdd, amplitude, phase_deg, supply_a, envelope_delay_s, phase_delay_s = _check_table(
        vdd, amplitude, phase_deg, supply_a, envelope_delay_s, phase_delay_s, path)
    wakeup_s, off = _check_power_down(wakeup_s, off_current_a, path)
    comments = [str(comment) for comment in comments]
    for comment in comments:
        if "\n" in comment or "\r" in comment:
            raise ModelError(f"{path}: a comment must be one line: {comment!r}")

    # the model resolves 1 fs, so each delay is written to that step
    lines = [f"# {comment}".rstrip() for comment in comments]
    lines.append(f"envelope_delay_ps {round(envelope_delay_s * 1e15) / 1e3!r}")
    lines.append(f"phase_delay_ps {round(phase_delay_s * 1e15) / 1e3!r}")
    if wakeup_s is not None:
        lines.append(f"wakeup_ps {round(wakeup_s * 1e15) / 1e3!r}")
        lines.append("off_current_ua " + " ".join(repr(off[rail] * 1e6) for rail in OFF_RAILS))
    lines.append(f"points {len(vdd)}")
    for row in zip(vdd, amplitude, phase_deg, supply_a):
        lines.append(" ".join(repr(float(value)) for value in row))

    def write(temporary):
        with open(temporary, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines) + "\n")

    replace_file(path, write)


def replace_file(path, write):
    """Call write(temporary) on a file beside path, then move it onto path; on any failure no file is left."""
    folder = os.path.dirname(os.path.abspath(path))
    handle = tempfile.NamedTemporaryFile(dir=folder, prefix=f".{os.path.basename(path)}.", suffix=".tmp",
                                         delete=False)
    handle.close()
    try:
        write(handle.name)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        if os.path.exists(handle.name):
            os.remove(handle.name)
        raise


def choose_simulator(simulator=None):
    """The simulator named, else the one in PA_MODEL_SIMULATOR, else icarus."""
    where = "simulator"
    if simulator is None:
        simulator = os.environ.get(SIMULATOR_VARIABLE, "icarus")
        where = SIMULATOR_VARIABLE
    if simulator not in SIMULATORS:
        raise ModelError(f"{where} is {simulator!r}; the model runs in {' or '.join(SIMULATORS)}")
    return simulator


def _tool(name, purpose="the model runs in Icarus Verilog (iverilog and vvp)"):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} is not on PATH; {purpose}")
    return found


def _build_command(simulator):
    """The compile command, with sources and output relative to the build folder, and the tool's version."""
    if simulator == "icarus":
        tool = _tool("iverilog")
        version_command = [tool, "-V"]
        command = [tool, *ICARUS_FLAGS]
    else:
        purpose = "the model is built by verilator --binary, which runs make and c++"
        tool = _tool("verilator", purpose)
        _tool("make", purpose)
        _tool("c++", purpose)
        version_command = [tool, "--version"]
        command = [tool, *VERILATOR_FLAGS]
    result = subprocess.run(version_command, capture_output=True, text=True)
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise ModelError(f"{' '.join(version_command)} gave no version (exit {result.returncode}):\n"
                         f"{(result.stdout + result.stderr).strip()}")
    return command, version


def compile_model(workdir, simulator=None):
    """Build the model and its testbench once for each simulator and state of the sources; return the program.

    Builds are kept in BUILD_ROOT, in a folder named by a hash of the tool's version, the command and
    the sources, and workdir is only made if missing. A build is made in a scratch folder from copies
    of the hashed sources, under a lock file, and renamed into place only when complete, so threads
    and processes can share it.
    """
    simulator = choose_simulator(simulator)
    os.makedirs(workdir, exist_ok=True)
    command, version = _build_command(simulator)

    # sources
    sources = {}
    for source in SOURCES:
        try:
            with open(source, "rb") as handle:
                sources[os.path.basename(source)] = handle.read()
        except OSError:
            raise ModelError(f"{source}: no such source") from None

    key = hashlib.sha256()
    for part in [simulator, version, *command[1:]]:
        key.update(part.encode() + b"\0")
    for name, content in sources.items():
        key.update(name.encode() + b"\0" + content + b"\0")
    folder = os.path.join(BUILD_ROOT, f"{simulator}-{key.hexdigest()[:16]}")
    program = os.path.join(folder, PROGRAMS[simulator])
    if os.path.isfile(program):
        return program

    # one build at a time for each folder
    os.makedirs(BUILD_ROOT, exist_ok=True)
    with open(folder + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(program):
            return program

        partial = folder + ".partial"
        shutil.rmtree(partial, ignore_errors=True)
        try:
            os.makedirs(partial)
            for name, content in sources.items():
                with open(os.path.join(partial, name), "wb") as handle:
                    handle.write(content)
            environment = {name: value for name, value in os.environ.items()
                           if name not in INHERITED_BUILD_VARIABLES}
            result = subprocess.run([*command, *sources], cwd=partial, env=environment,
                                    capture_output=True, text=True)
            log = result.stdout + result.stderr
            with open(os.path.join(partial, "build.log"), "w") as handle:
                handle.write(log)
            if result.returncode != 0 or not os.path.isfile(os.path.join(partial, PROGRAMS[simulator])):
                tool = os.path.basename(command[0])
                raise ModelError(f"{tool} could not compile the model (exit {result.returncode}):\n"
                                 + "\n".join(log.strip().splitlines()[-40:]))
            os.rename(partial, folder)
        except BaseException:
            shutil.rmtree(partial, ignore_errors=True)
            raise
    return program


def simulate(program, plusargs, simulator=None):
    """Run a compiled testbench and return its log.

    vvp of Icarus 13 and a Verilator program both exit with 1 after $fatal, and the log is searched
    for their failure lines as well, so that a run that exits with 0 after a failure is caught too.
    """
    simulator = choose_simulator(simulator)
    if simulator == "icarus":
        command = [_tool("vvp"), "-n", str(program)]
    else:
        if not (os.path.isfile(program) and os.access(program, os.X_OK)):
            raise ModelError(f"{program}: no such program")
        command = [str(program)]
    result = subprocess.run([*command, *plusargs], capture_output=True, text=True)
    log = result.stdout + result.stderr
    failures = [line for line in log.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or failures:
        name = os.path.basename(command[0])
        raise ModelError(f"{name} failed (exit {result.returncode}):\n"
                         + "\n".join(failures or log.splitlines()[-20:]))
    return log


def _read_output(path, samples):
    """Complex output, supply current and standby current of each sample, from the testbench's lines of
    i q current standby."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: the testbench wrote no output")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) != samples:
        raise ModelError(f"{path}: {len(lines)} output lines for {samples} samples")
    values = np.empty(samples, dtype=complex)
    currents = np.empty(samples)
    standby = np.empty(samples)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) != 4:
            raise ModelError(f"{where}: expected 'i q current standby', got: {line}")
        inphase, quadrature, current, rails = (_real(field, where) for field in fields)
        values[number - 1] = complex(inphase, quadrature)
        currents[number - 1] = current
        standby[number - 1] = rails
    return values, currents, standby


def run_stream(table_path, stimulus_path, period_s, workdir, samples, simulator=None):
    """Run the stream testbench on a stimulus file of samples lines; return the output, the supply current and
    the standby current."""
    simulator = choose_simulator(simulator)
    period_s = float(period_s)
    if not (np.isfinite(period_s) and period_s > 0):
        raise ModelError(f"period {period_s:g} s is not a period")
    program = compile_model(workdir, simulator)
    output = os.path.join(workdir, "output.txt")
    if os.path.exists(output):
        os.remove(output)
    log = simulate(program, [f"+table={os.path.abspath(table_path)}",
                             f"+stimulus={os.path.abspath(stimulus_path)}",
                             f"+output={os.path.abspath(output)}",
                             f"+period_ps={period_s * 1e12!r}"], simulator)
    with open(os.path.join(workdir, "simulation.log"), "w") as handle:
        handle.write(log)
    return _read_output(output, samples)


def run_model(table_path, venv, phase_deg, period_s, workdir, with_supply=False, simulator=None, en=None,
              with_standby=False):
    """Complex output (V peak) averaged over each sample period, one for each sample of venv and phase_deg.

    en, if given, holds EN (0 or 1) for each sample; EN stays high without it. With with_supply, the
    supply current (A) averaged over each period is returned as well, and with with_standby also the
    standby current from the other rails (A).
    """
    venv = np.asarray(venv, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if venv.ndim != 1 or phase_deg.shape != venv.shape or len(venv) == 0:
        raise ModelError("venv and phase_deg must be vectors of one length, with one sample or more")
    if not (np.all(np.isfinite(venv)) and np.all(np.isfinite(phase_deg))):
        raise ModelError("venv or phase_deg holds nan or inf")
    if en is not None:
        en = np.asarray(en)
        if en.shape != venv.shape or not np.all((en == 0) | (en == 1)):
            raise ModelError("en must hold 0 or 1 for each sample of venv")
    simulator = choose_simulator(simulator)

    os.makedirs(workdir, exist_ok=True)
    stimulus = os.path.join(workdir, "stimulus.txt")
    with open(stimulus, "w") as handle:
        for index, sample in enumerate(zip(venv, phase_deg)):
            state = "" if en is None else f" {int(en[index])}"
            handle.write(f"{float(sample[0])!r} {float(sample[1])!r}{state}\n")
    output, current, standby = run_stream(table_path, stimulus, period_s, workdir, len(venv), simulator)
    if with_standby:
        return output, current, standby
    return (output, current) if with_supply else output
