"""Model bench: the PA's amplitude and phase table from whole-PA transients, and the model against them.

usage: model_bench.py [backoff]

With backoff it runs only the table's points at 0.5 and 1.1 V and prints the model's efficiency ratio
from that two-point table, which equals the whole bench's because the model returns its table's rows
at their own Vdd.

Run by signoff as the command of bench model, at one corner: it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints figures as 'name = value'. MODEL_JOBS sets how many
ngspice runs go at once (default 4), each with one thread and its own folder. Any failed run, missing
file or unmeasurable figure is an error (exit 1), and then no figure is printed.
"""

import os
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pa_measure import (MeasureError, best_line_error_pct, cycle_means, envelope_track,  # noqa: E402
                        fundamental, phase_track, read_wrdata, relative_phase_deg, step_delay_s, vector,
                        window_mean)
from pa_evm import evm_figures  # noqa: E402
from pa_post import powerdown as powerdown_figures, wakeup as wakeup_figures  # noqa: E402
from pa_model_run import ModelError, read_table, run_model, write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CARRIER_HZ = 2.6e9
MEASURED_CYCLES = 10
POINT_STOP_S = 32e-9
LOAD_OHM = 50.0

GRID = [round(0.1 * step, 2) for step in range(12)]
CHECKS = [round(0.55 + 0.1 * step, 2) for step in range(6)]
FINE_LOW = [round(0.2 + 0.01 * step, 2) for step in range(91)]

# the efficiency ratio compares these two envelope levels, both on the grid
BACKOFF_LOW = 0.5
BACKOFF_FULL = 1.1

# envelope steps: settle at the low level, step up, settle, step down, settle
STEP_LOW = 0.5
STEP_HIGH = 1.0
STEP_EDGE_S = 0.5e-9
STEP_UP_S = 36e-9
STEP_DOWN_S = 60e-9
STEP_STOP_S = 84e-9
SETTLE_S = 4e-9
GUARD_S = 1e-9

# drive-phase steps at a fixed envelope: the drive's edges move earlier by PHASE_STEP_DEG at
# PHASE_ADVANCE_S and back at PHASE_RETARD_S, and the output phase is tracked against the drive's.
# Advance and retard differ by about 60 ps at tt even for 10 deg steps, so their mean is taken,
# as for the envelope steps.
PHASE_LEVELS = [0.5, 1.0]
PHASE_STEP_DEG = 30.0
PHASE_ADVANCE_S = 26e-9
PHASE_RETARD_S = 36e-9
PHASE_STOP_S = 46e-9
PHASE_BEFORE_S = 4e-9

# the drive of every run: 30 ps edges, 162.3 ps high, a period of 384.6 ps
DRIVE_PERIOD_S = 384.6e-12
DRIVE_EDGE_S = 30e-12
DRIVE_HIGH_S = 162.3e-12

MODEL_PERIOD_S = 10e-9
EVM_FRAMES = 20
EVM_DATA_SYMBOLS = 16

# the EVM's twelve model runs of 256,000 samples take about 21 CPU seconds each in Icarus and 4 in
# Verilator, whose output equals that of Icarus (tests/test_model.py)
SIMULATOR = "verilator"

# power-down figures for the table, from the project's own decks of those benches run on this netlist
POWER_DOWN_DECKS = {"powerdown": ("powerdown.dat", 150e-9), "wakeup": ("wakeup_high.dat", 2.1e-6)}
PA_TOP_INCLUDE = ".include ../circuits/pa_top.sp"

KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BenchError(Exception):
    pass


def tag(volts):
    return f"{volts:.2f}".replace(".", "p")


def spiceinit():
    kit = os.environ.get("PDK_ROOT", "")
    folder = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"the kit's compiled model {path} is missing (PDK_ROOT={kit!r})")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


PULSE = "pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)"


def stepped_drive(steps, stop_s):
    """A pwl drive equal to PULSE, whose edges move earlier by deg from each (time, deg) of steps on."""
    points = []
    cycle = 0
    while True:
        start = cycle * DRIVE_PERIOD_S
        start -= sum(deg for moment, deg in steps if start >= moment) / 360.0 * DRIVE_PERIOD_S
        if start > stop_s:
            break
        edges = (start, start + DRIVE_EDGE_S, start + DRIVE_EDGE_S + DRIVE_HIGH_S,
                 start + 2 * DRIVE_EDGE_S + DRIVE_HIGH_S)
        if points and edges[0] <= points[-1][0]:
            raise BenchError("a phase step of the drive folds two edges together")
        points += [(edges[0], "0"), (edges[1], "{vdd}"), (edges[2], "{vdd}"), (edges[3], "0")]
        cycle += 1
    return "pwl(" + " ".join(f"{moment * 1e12:.3f}p {level}" for moment, level in points) + ")"


def deck(title, header, netlist, envelope, stop_s, saved, file_name, drive=PULSE):
    names = " ".join(name for name, _ in saved)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in saved)
    probes = " ".join(expression for _, expression in saved)
    return f"""{title}
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'circuits', 'pa_top.sp')}

* drive, envelope and control
Vrf rfsrc 0 {drive}
Rrf rfsrc rfin 50
Venv envsrc 0 {envelope}
Renv envsrc venvpin 1
Vc vcsrc 0 1.4
Rc vcsrc vcpin 50

* rails through a package feed
Vvddh vddhsrc 0 {{vddh}}
Lvddh vddhsrc vddhfeed 1n
Rvddh vddhfeed vddh 0.5
Vvdrv vdrvsrc 0 {{vdd}}
Lvdrv vdrvsrc vdrvfeed 1n
Rvdrv vdrvfeed vdrv 0.5

* enable held high by a logic output
Ven ensrc 0 {{vdd}}
Ren ensrc en 100

Rload rfout 0 50
Xpa rfin rfout venvpin vcpin vddh vdrv 0 en pa_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran 2p {stop_s * 1e9:g}n 0 2p
{lets}
wrdata {file_name} {names}
.endc
.end
"""


def point_deck(header, netlist, volts):
    saved = [("rfsrc", "v(rfsrc)"), ("rfout", "v(rfout)"), ("venvpin", "v(venvpin)"), ("ienv", "-i(venv)")]
    return deck(f"model bench point at Vdd = {volts:.2f} V", header, netlist, f"{volts:.4f}",
                POINT_STOP_S, saved, "point.dat")


def step_deck(header, netlist):
    rise = STEP_UP_S + STEP_EDGE_S
    fall = STEP_DOWN_S + STEP_EDGE_S
    envelope = (f"pwl(0 {STEP_LOW} {STEP_UP_S * 1e9:g}n {STEP_LOW} {rise * 1e9:g}n {STEP_HIGH} "
                f"{STEP_DOWN_S * 1e9:g}n {STEP_HIGH} {fall * 1e9:g}n {STEP_LOW})")
    saved = [("rfout", "v(rfout)"), ("venvpin", "v(venvpin)")]
    return deck("model bench envelope steps", header, netlist, envelope, STEP_STOP_S, saved, "step.dat")


def phase_deck(header, netlist, volts):
    saved = [("rfsrc", "v(rfsrc)"), ("rfout", "v(rfout)")]
    drive = stepped_drive([(PHASE_ADVANCE_S, PHASE_STEP_DEG), (PHASE_RETARD_S, -PHASE_STEP_DEG)], PHASE_STOP_S)
    return deck(f"model bench drive-phase step at Vdd = {volts:.2f} V", header, netlist, f"{volts:.4f}",
                PHASE_STOP_S, saved, "phase.dat", drive)


def bench_deck(name, header, netlist):
    """A deck of benches/ with the corner's header, the netlist and pa_top in place of its own include."""
    path = os.path.join(ROOT, "benches", f"{name}.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if text.count(PA_TOP_INCLUDE) != 1:
        raise BenchError(f"{path}: expected one line '{PA_TOP_INCLUDE}'")
    includes = f".include {header}\n.include {netlist}\n.include {os.path.join(ROOT, 'circuits', 'pa_top.sp')}"
    return text.replace(PA_TOP_INCLUDE, includes)


def power_down_figures(results):
    """Wake-up time (s) and the off current of each rail (A), the largest over the bench's envelope levels."""
    off, _ = powerdown_figures(os.path.dirname(results["powerdown"][1]))
    wake, _ = wakeup_figures(os.path.dirname(results["wakeup"][1]))
    return wake["wakeup_ns"] * 1e-9, {rail: off[f"{rail}_ua"] * 1e-6 for rail in ("venv", "vddh", "vdrv", "vc")}


def run_ngspice(folder, text, data_name, stop_s):
    """One ngspice run in its own folder; returns the data it wrote, or raises BenchError."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    data_path = os.path.join(folder, data_name)
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exit code {result.returncode} (run.log)")
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            if line.strip().lower().startswith("error"):
                raise BenchError(f"{folder}: ngspice: {line.strip()}")
    try:
        data = read_wrdata(data_path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    end = vector(data, "time", data_path)[-1]
    if end < stop_s * (1 - 1e-6):
        raise BenchError(f"{folder}: the transient stopped at {end:.4g} s of {stop_s:.4g} s")
    return data, data_path


def point_figures(data, path):
    """Amplitude and phase of the output fundamental, and the mean envelope-supply current."""
    time = vector(data, "time", path)
    stop = time[-1]
    start = stop - MEASURED_CYCLES / CARRIER_HZ
    output = fundamental(time, vector(data, "rfout", path), CARRIER_HZ, MEASURED_CYCLES)
    drive = fundamental(time, vector(data, "rfsrc", path), CARRIER_HZ, MEASURED_CYCLES)
    current = window_mean(time, vector(data, "ienv", path), start, stop)
    return abs(output), relative_phase_deg(output, drive), current


def envelope_delays(data, path):
    """Delay of the output amplitude behind the VENV pin for the up and the down step."""
    time = vector(data, "time", path)
    start = STEP_UP_S - SETTLE_S
    centres, amplitude = envelope_track(time, vector(data, "rfout", path), CARRIER_HZ, start, STEP_STOP_S)
    _, supply = cycle_means(time, vector(data, "venvpin", path), CARRIER_HZ, start, STEP_STOP_S)
    last = centres[-1]

    # the level windows end a guard before each edge, since a one-cycle window reaches half a cycle ahead
    low = (start, STEP_UP_S - GUARD_S)
    high = (STEP_DOWN_S - SETTLE_S, STEP_DOWN_S - GUARD_S)
    settled = (last - SETTLE_S, last)
    up = step_delay_s(centres, amplitude, supply, low, high, STEP_UP_S - SETTLE_S / 2, STEP_DOWN_S - SETTLE_S / 2)
    down = step_delay_s(centres, amplitude, supply, high, settled, STEP_DOWN_S - SETTLE_S / 2, last - SETTLE_S / 2)
    return up, down


def phase_delays(data, path):
    """Delay of the output phase behind the drive's phase for the advance and the retard of the drive."""
    time = vector(data, "time", path)
    start = PHASE_ADVANCE_S - PHASE_BEFORE_S
    centres, output = phase_track(time, vector(data, "rfout", path), CARRIER_HZ, start, PHASE_STOP_S)
    _, drive = phase_track(time, vector(data, "rfsrc", path), CARRIER_HZ, start, PHASE_STOP_S)
    last = centres[-1]
    before = (start, PHASE_ADVANCE_S - GUARD_S)
    advanced = (PHASE_RETARD_S - SETTLE_S / 2, PHASE_RETARD_S - GUARD_S)
    after = (last - SETTLE_S / 2, last)
    advance = step_delay_s(centres, output, drive, before, advanced, PHASE_ADVANCE_S - SETTLE_S / 2,
                           PHASE_RETARD_S - SETTLE_S / 2)
    retard = step_delay_s(centres, output, drive, advanced, after, PHASE_RETARD_S - SETTLE_S / 2, last - SETTLE_S / 2)
    return advance, retard


def unwrap_from_top(phases_deg):
    """Phases along the grid made continuous, with the last point kept where it was measured."""
    unwrapped = np.degrees(np.unwrap(np.radians(phases_deg)))
    return unwrapped - 360.0 * round((unwrapped[-1] - phases_deg[-1]) / 360.0)


def held(points, repeats=2):
    """A model stimulus that holds each point for `repeats` periods; the last period of each is read."""
    venv = np.repeat(np.asarray(points, dtype=float), repeats)
    return venv, np.zeros_like(venv)


def model_response(table, points, workdir):
    """Amplitude, phase and supply current of the model at each point, held until the delay has passed."""
    venv, phase = held(points)
    output, current = run_model(table, venv, phase, MODEL_PERIOD_S, workdir, with_supply=True, simulator=SIMULATOR)
    return np.abs(output[1::2]), np.degrees(np.angle(output[1::2])), current[1::2]


def efficiency_pct(amplitude, volts, current):
    supply_w = volts * current
    if not supply_w > 0:
        raise BenchError(f"no supply power at {volts:g} V and {current:g} A, so no drain efficiency")
    return 100.0 * (amplitude ** 2 / (2.0 * LOAD_OHM)) / supply_w


def wrapped(difference_deg):
    return (np.asarray(difference_deg) + 180.0) % 360.0 - 180.0


def all_runs():
    runs = {f"grid_{tag(volts)}": ("point", volts) for volts in GRID}
    runs.update({f"check_{tag(volts)}": ("point", volts) for volts in CHECKS})
    runs["step"] = ("step", None)
    runs.update({f"phase_{tag(volts)}": ("phase", volts) for volts in PHASE_LEVELS})
    runs.update({name: ("deck", name) for name in POWER_DOWN_DECKS})
    return runs


def simulate(header, netlist, folder, jobs, runs):

    def one(name):
        kind, volts = runs[name]
        place = os.path.join(folder, "runs", name)
        if kind == "point":
            return run_ngspice(place, point_deck(header, netlist, volts), "point.dat", POINT_STOP_S)
        if kind == "phase":
            return run_ngspice(place, phase_deck(header, netlist, volts), "phase.dat", PHASE_STOP_S)
        if kind == "deck":
            data_name, stop_s = POWER_DOWN_DECKS[volts]
            return run_ngspice(place, bench_deck(volts, header, netlist), data_name, stop_s)
        return run_ngspice(place, step_deck(header, netlist), "step.dat", STEP_STOP_S)

    # the longest runs start first
    longest = [name for name in ["step"] + [f"phase_{tag(volts)}" for volts in PHASE_LEVELS] if name in runs]
    order = longest + [name for name in runs if name not in longest]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name) for name in order}
        results = {}
        failures = []
        for name in order:
            try:
                results[name] = futures[name].result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return results


def check_inputs(header, netlist):
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    with open(netlist) as handle:
        if ".subckt pa_stack" not in handle.read().lower():
            raise BenchError(f"{netlist}: holds no pa_stack")


def efficiency_ratio(amplitude, current, volts):
    """Drain efficiency at the first Vdd over that at the last, with the efficiencies (%)."""
    low = efficiency_pct(amplitude[0], volts[0], current[0])
    full = efficiency_pct(amplitude[-1], volts[-1], current[-1])
    if not (np.isfinite(low) and np.isfinite(full) and full > 0):
        raise BenchError(f"drain efficiency {low:.4g} % and {full:.4g} % give no ratio")
    return float(low / full), float(low), float(full)


def cpu_figures(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"cpu_s": children.ru_utime + children.ru_stime, "wall_s": clock.time() - started}


def backoff(folder, header, netlist, jobs):
    """The model's efficiency ratio from a table of the two points that it compares."""
    started = clock.time()
    check_inputs(header, netlist)
    levels = [BACKOFF_LOW, BACKOFF_FULL]
    runs = {f"grid_{tag(volts)}": ("point", volts) for volts in levels}
    results = simulate(header, netlist, folder, jobs, runs)
    points = [point_figures(*results[f"grid_{tag(volts)}"]) for volts in levels]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    table = os.path.join(folder, "table.txt")
    write_table(table, levels, [point[0] for point in points], [point[1] for point in points],
                [point[2] for point in points], 0.0, 0.0, comments=[
                    f"two-point pa_model table at corner {corner}, generated by tools/model_bench.py backoff; "
                    "do not edit"])
    amplitude, _, current = model_response(table, levels, os.path.join(folder, "model"))
    ratio, low, full = efficiency_ratio(amplitude, current, levels)
    return {"efficiency_ratio": ratio, "drain_eff_pct": full, "drain_eff_low_pct": low, **cpu_figures(started)}


def bench(folder, header, netlist, jobs):
    started = clock.time()
    check_inputs(header, netlist)
    results = simulate(header, netlist, folder, jobs, all_runs())

    # table from the grid runs
    grid = [point_figures(*results[f"grid_{tag(volts)}"]) for volts in GRID]
    amplitude = np.array([point[0] for point in grid])
    phase = unwrap_from_top(np.array([point[1] for point in grid]))
    current = np.array([point[2] for point in grid])
    up, down = envelope_delays(*results["step"])
    delay = 0.5 * (up + down)
    if delay < 0:
        raise BenchError(f"the measured envelope-path delay is negative ({delay * 1e12:.0f} ps)")
    steps = {volts: phase_delays(*results[f"phase_{tag(volts)}"]) for volts in PHASE_LEVELS}
    drive_delay = float(np.mean([value for pair in steps.values() for value in pair]))
    if drive_delay < 0:
        raise BenchError(f"the measured phase-path delay is negative ({drive_delay * 1e12:.0f} ps)")
    wakeup_s, off_current_a = power_down_figures(results)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    table = os.path.join(folder, "table.txt")
    levels = " and ".join(f"{volts} V ({pair[0] * 1e12:.1f} and {pair[1] * 1e12:.1f} ps)"
                          for volts, pair in steps.items())
    write_table(table, GRID, amplitude, phase, current, delay, drive_delay, comments=[
        f"pa_model table at corner {corner}, generated by tools/model_bench.py; do not edit",
        f"from whole-PA transients of the netlist {netlist}",
        f"envelope delay: mean of the step up ({up * 1e12:.1f} ps) and down ({down * 1e12:.1f} ps), "
        f"{STEP_LOW} to {STEP_HIGH} V",
        f"phase delay: mean of {PHASE_STEP_DEG:g} deg drive-phase advances and retards at {levels}",
        "wake-up and off currents: benches/wakeup.sp (the later of 0.3 and 1.1 V) and benches/powerdown.sp "
        "(the largest magnitude over 0, 0.5 and 1.1 V)",
    ], wakeup_s=wakeup_s, off_current_a=off_current_a)
    read_table(table)

    # model against transistor runs off the grid
    model_folder = os.path.join(folder, "model")
    checks = [point_figures(*results[f"check_{tag(volts)}"]) for volts in CHECKS]
    model_amplitude, model_phase, _ = model_response(table, CHECKS, model_folder)
    phase_errors = np.abs(wrapped(model_phase - np.array([point[1] for point in checks])))
    full_scale = amplitude[-1]
    amplitude_errors = 100.0 * np.abs(model_amplitude - np.array([point[0] for point in checks])) / full_scale

    # the model's own envelope figures
    fine_amplitude, fine_phase, fine_current = model_response(table, FINE_LOW, model_folder)
    fine_phase = np.degrees(np.unwrap(np.radians(fine_phase)))
    envelope = np.array(FINE_LOW) >= 0.5 - 1e-9
    half = FINE_LOW.index(BACKOFF_LOW)
    top = fine_amplitude[-1]
    low = fine_amplitude[half]
    ratio, efficiency_low, efficiency_full = efficiency_ratio(
        [low, top], [fine_current[half], fine_current[-1]], [BACKOFF_LOW, FINE_LOW[-1]])
    figures = {
        "phase_error_deg": float(np.max(phase_errors)),
        "amplitude_error_pct": float(np.max(amplitude_errors)),
        "pm_spread_deg": float(np.ptp(fine_phase[envelope])),
        "pm_spread_wide_deg": float(np.ptp(fine_phase)),
        "am_error_pct": best_line_error_pct(np.array(FINE_LOW)[envelope], fine_amplitude[envelope], top),
        "envelope_ratio": float(low / top),
        "efficiency_ratio": ratio,
        "drain_eff_pct": float(efficiency_full),
        "drain_eff_low_pct": float(efficiency_low),
        "delay_ps": 1e12 * delay,
        "delay_up_ps": 1e12 * up,
        "delay_down_ps": 1e12 * down,
        "phase_delay_ps": 1e12 * drive_delay,
        "misalignment_up_ps": 1e12 * (up - drive_delay),
        "misalignment_down_ps": 1e12 * (down - drive_delay),
        "misalignment_ps": 1e12 * (delay - drive_delay),
        "wakeup_ns": 1e9 * wakeup_s,
        **{f"off_{rail}_ua": 1e6 * current for rail, current in off_current_a.items()},
    }

    evm = evm_figures(table, os.path.join(folder, "evm"), frames=EVM_FRAMES, data_symbols=EVM_DATA_SYMBOLS, jobs=jobs,
                      simulator=SIMULATOR)
    for name in ("evm_db", "evm_fit_db", "evm_am_db", "evm_pm_db", "evm_delay_db", "evm_clip_db", "evm_predistorted_db",
                 "evm_affine_db", "affine_offset_v", "rms_v", "clipped_fraction", "below_0p5_fraction", "clip_db"):
        figures[name] = evm[name]

    for volts, (advance, retard) in steps.items():
        figures[f"phase_delay_advance_{tag(volts)}_ps"] = 1e12 * advance
        figures[f"phase_delay_retard_{tag(volts)}_ps"] = 1e12 * retard
    for volts, error in zip(CHECKS, phase_errors):
        figures[f"phase_error_{tag(volts)}_deg"] = float(error)
    for volts, value_amplitude, value_phase, value_current in zip(GRID, amplitude, phase, current):
        figures[f"table_amplitude_{tag(volts)}_v"] = float(value_amplitude)
        figures[f"table_phase_{tag(volts)}_deg"] = float(value_phase)
        figures[f"table_supply_{tag(volts)}_ma"] = 1e3 * float(value_current)
    figures.update(cpu_figures(started))
    return figures


def main(arguments):
    if arguments not in ([], ["backoff"]):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not folder or not header or not netlist:
        print("model_bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        jobs = int(os.environ.get("MODEL_JOBS", "4"))
    except ValueError:
        print(f"model_bench: MODEL_JOBS={os.environ['MODEL_JOBS']!r} is not a whole number", file=sys.stderr)
        return 2
    if jobs < 1:
        print("model_bench: MODEL_JOBS must be 1 or more", file=sys.stderr)
        return 2
    try:
        figures = (backoff if arguments else bench)(folder, header, netlist, jobs)
    except (BenchError, MeasureError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
