"""Markdown tables of the bench figures for the README, from the run folders that signoff leaves.

usage: results_table.py [--rst] rows|prints|mismatch SPEC_FOLDER [SPEC_FOLDER ...]

SPEC_FOLDER is a 'spec' folder of a signoff run or sim (build/signoff/pa/spec, or the --out folder
of a sim followed by /spec). Each BENCH/CORNER/post.log in it gives the figures of that run (for
the command bench model, BENCH/CORNER/command.log); where two folders hold the same run, the later
folder wins. A figure that no folder holds is printed as
an empty cell, and a post.log line that is not 'name = number' is an error. The mismatch table
gives the worst Vco error of the track bench's samples (track/CORNER_sample_N) at each corner.
The tables are Markdown, or reStructuredText CSV tables with --rst.
"""

import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LINE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")

ROWS = [
    ("output power at 1.1 V (dBm)", ">= 8", "sweep", "pout_dbm", "{:.2f}"),
    ("drain efficiency at 1.1 V (%)", ">= 20", "sweep", "drain_eff_pct", "{:.1f}"),
    ("drain efficiency at 0.5 V (%), stretch", ">= 15", "sweep", "drain_eff_low_pct", "{:.1f}"),
    ("switch peak Vds (V)", "<= 1.5", "sweep", "vds_switch_peak_v", "{:.3f}"),
    ("cascode peak Vds (V)", "<= 3.6", "sweep", "vds_cascode_peak_v", "{:.2f}"),
    ("cascode peak Vgd (V)", "<= 3.6", "sweep", "vgd_cascode_peak_v", "{:.2f}"),
    ("phase spread, 0.5 to 1.1 V (deg)", "<= 8", "sweep", "pm_spread_deg", "{:.2f}"),
    ("AM error from best line (% of full scale)", "<= 5", "sweep", "am_error_pct", "{:.2f}"),
    ("envelope ratio A(0.5 V)/A(1.1 V)", "0.35 to 0.60", "sweep", "envelope_ratio", "{:.3f}"),
    ("phase spread, fine sweep (deg)", "<= 8", "typ", "pm_spread_deg", "{:.2f}"),
    ("Vco error, 0.3 to 1.1 V (mV)", "<= 30", "sweep", "vco_error_mv", "{:.2f}"),
    ("tracking bandwidth at Vdd 0.3, 0.7 and 1.1 V (MHz)", ">= 30", "loop", "track_bw_mhz", "{:.1f}"),
    ("phase margin (deg)", ">= 55", "loop", "phase_margin_deg", "{:.1f}"),
    ("Vco error after start-up (mV)", "<= 30", "startup", "vco_error_mv", "{:.2f}"),
    ("control-rail current (mA)", "<= 3", "sweep", "ictl_ma", "{:.2f}"),
    ("Vco error from a steady rail (mV), project row", "<= 30", "startup", "steady_rail_error_mv", "{:.2f}"),
    ("VENV current, drive idle (mA), project row", "<= 1", "startup", "venv_idle_ma", "{:.3f}"),
    ("model phase against transistors, 0.55 to 1.05 V (deg)", "<= 1.5", "model", "phase_error_deg", "{:.2f}"),
    ("model efficiency at 0.5 V over that at 1.1 V, project row", ">= 0.6", "model", "efficiency_ratio",
     "{:.3f}"),
    ("EVM through the model, receiver of IEEE 802.11a (dB), stretch", "<= -25", "model", "evm_db", "{:.1f}"),
    ("H2 at 1.1 V, one-point bench (dBc), project row", "<= -30", "harm", "h2_dbc", "{:.1f}"),
    ("H3 at 1.1 V, one-point bench (dBc), project row", "<= -30", "harm", "h3_dbc", "{:.1f}"),
    ("efficiency ratio of a two-point table, project row", ">= 0.6", "backoff", "efficiency_ratio", "{:.3f}"),
    ("VDDH current, EN low (uA), project row", "<= 10", "powerdown", "vddh_ua", "{:.3f}"),
    ("VDRV current, EN low (uA), project row", "<= 10", "powerdown", "vdrv_ua", "{:.3f}"),
    ("VC current, EN low (uA), project row", "<= 10", "powerdown", "vc_ua", "{:.4f}"),
    ("VENV current, EN low (uA), project row", "<= 10", "powerdown", "venv_ua", "{:.3f}"),
    ("wake-up to Vco within 30 mV (ns), project row", "<= 1000", "wakeup", "wakeup_ns", "{:.0f}"),
    ("switch peak Vds across EN edges (V), project row", "<= 1.5", "enedge", "vds_switch_peak_v", "{:.3f}"),
    ("cascode peak Vds across EN edges (V), project row", "<= 3.6", "enedge", "vds_cascode_peak_v", "{:.2f}"),
    ("cascode peak Vgd across EN edges (V), project row", "<= 3.6", "enedge", "vgd_cascode_peak_v", "{:.2f}"),
]

PRINTS = [
    ("output at Vdd = 0 against A(1.1 V) (dB)", "sweep", "feedthrough_db", "{:.1f}"),
    ("phase at Vdd = 0 (deg)", "sweep", "feedthrough_phase_deg", "{:.0f}"),
    ("phase spread, 0.2 to 1.1 V (deg)", "typ", "pm_spread_low_deg", "{:.1f}"),
    ("AM error from a line through zero, 0.5 to 1.1 V (% of full scale)", "sweep", "am_error_zero_pct",
     "{:.2f}"),
    ("H2 at 1.1 V (dBc)", "sweep", "h2_dbc", "{:.1f}"),
    ("H3 at 1.1 V (dBc)", "sweep", "h3_dbc", "{:.1f}"),
    ("efficiency over all rails at 1.1 V (%)", "sweep", "total_eff_pct", "{:.1f}"),
    ("envelope-supply current at 1.1 V (mA)", "sweep", "venv_current_ma", "{:.1f}"),
    ("driver-rail power at 1.1 V (mW)", "sweep", "driver_mw", "{:.1f}"),
    ("control-rail power at 1.1 V (mW)", "sweep", "control_mw", "{:.1f}"),
    ("driver-rail ripple at the pins, 1.1 V (mV p-p)", "sweep", "vdrv_ripple_mv", "{:.0f}"),
    ("driver rail at the pins, least (V)", "sweep", "vdrv_min_v", "{:.3f}"),
    ("driver rail at the pins, greatest (V)", "sweep", "vdrv_max_v", "{:.3f}"),
    ("M1 Vds at the gate's 10 % point, 1.1 V (V)", "sweep", "turnon_vds_v", "{:.2f}"),
    ("switch-gate rise, 10 to 90 % (ps)", "sweep", "gate_rise_ps", "{:.0f}"),
    ("switch-gate fall, 90 to 10 % (ps)", "sweep", "gate_fall_ps", "{:.0f}"),
    ("model amplitude against transistors, 0.55 to 1.05 V (% of A(1.1 V))", "model", "amplitude_error_pct",
     "{:.2f}"),
    ("model phase spread, 0.5 to 1.1 V (deg)", "model", "pm_spread_deg", "{:.2f}"),
    ("model phase spread, 0.2 to 1.1 V (deg)", "model", "pm_spread_wide_deg", "{:.1f}"),
    ("model AM error from best line (% of full scale)", "model", "am_error_pct", "{:.2f}"),
    ("model drain efficiency at 0.5 V (%)", "model", "drain_eff_low_pct", "{:.1f}"),
    ("model drain efficiency at 1.1 V (%)", "model", "drain_eff_pct", "{:.1f}"),
    ("envelope-path delay, step up (ps)", "model", "delay_up_ps", "{:.0f}"),
    ("envelope-path delay, step down (ps)", "model", "delay_down_ps", "{:.0f}"),
    ("envelope-path delay in the model, mean (ps)", "model", "delay_ps", "{:.0f}"),
    ("phase-path delay in the model, mean of four steps (ps)", "model", "phase_delay_ps", "{:.0f}"),
    ("amplitude behind phase, envelope step up (ps)", "model", "misalignment_up_ps", "{:.0f}"),
    ("amplitude behind phase, envelope step down (ps)", "model", "misalignment_down_ps", "{:.0f}"),
    ("EVM, known-data fit of one gain (dB)", "model", "evm_fit_db", "{:.1f}"),
    ("EVM, AM term (dB)", "model", "evm_am_db", "{:.1f}"),
    ("EVM, PM term (dB)", "model", "evm_pm_db", "{:.1f}"),
    ("EVM, delay term (dB)", "model", "evm_delay_db", "{:.1f}"),
    ("EVM, clipping alone (dB)", "model", "evm_clip_db", "{:.1f}"),
    ("EVM behind a static predistortion from the table (dB)", "model", "evm_predistorted_db", "{:.1f}"),
    ("EVM behind the best affine map of the envelope (dB)", "model", "evm_affine_db", "{:.1f}"),
    ("offset of that map at zero envelope (V)", "model", "affine_offset_v", "{:.3f}"),
    ("wake-up at Vdd = 0.3 V (ns)", "wakeup", "wakeup_low_ns", "{:.0f}"),
    ("wake-up at Vdd = 1.1 V (ns)", "wakeup", "wakeup_high_ns", "{:.0f}"),
    ("cascode peak Vds, 200 ns after EN falls (V)", "enedge", "vds_cascode_fall_v", "{:.2f}"),
    ("cascode peak Vds, 200 ns after EN rises (V)", "enedge", "vds_cascode_rise_v", "{:.2f}"),
]


class TableError(Exception):
    pass


def read_post_log(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            match = LINE.match(text)
            if not match:
                raise TableError(f"{path}:{number}: not 'name = number': {text}")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {match.group(2)}") from None
    return figures


def collect(folders):
    runs = {}
    for folder in folders:
        if not os.path.isdir(folder):
            raise TableError(f"{folder}: no such folder")
        for bench in sorted(os.listdir(folder)):
            for corner in CORNERS:
                for name in ("post.log", "command.log"):
                    path = os.path.join(folder, bench, corner, name)
                    if os.path.isfile(path):
                        runs[(bench, corner)] = read_post_log(path)
                        break
    if not runs:
        raise TableError("no post.log or command.log under " + ", ".join(folders))
    return runs


def collect_samples(folders):
    samples = {}
    for folder in folders:
        track = os.path.join(folder, "track")
        if not os.path.isdir(track):
            continue
        for name in sorted(os.listdir(track)):
            match = re.fullmatch(r"([a-z_]+)_sample_(\d+)", name)
            path = os.path.join(track, name, "post.log")
            if match and match.group(1) in CORNERS and os.path.isfile(path):
                figures = read_post_log(path)
                if "vco_error_mv" not in figures:
                    raise TableError(f"{path}: no vco_error_mv")
                samples.setdefault(match.group(1), {})[int(match.group(2))] = figures["vco_error_mv"]
    if not samples:
        raise TableError("no track samples under " + ", ".join(folders))
    return samples


def mismatch_table(samples):
    lines = ["| corner | samples | worst Vco error (mV) | worst sample | limit |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner in samples:
            worst_sample = max(samples[corner], key=samples[corner].get)
            lines.append(f"| {corner} | {len(samples[corner])} | {samples[corner][worst_sample]:.2f} "
                         f"| {worst_sample} | <= 30 |")
    return "\n".join(lines)


def cell(runs, bench, corner, figure, form):
    value = runs.get((bench, corner), {}).get(figure)
    return "" if value is None else form.format(value)


def table(kind, runs):
    if kind == "rows":
        lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
        for label, limit, bench, figure, form in ROWS:
            cells = [cell(runs, bench, corner, figure, form) for corner in CORNERS]
            lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    else:
        lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for label, bench, figure, form in PRINTS:
            cells = [cell(runs, bench, corner, figure, form) for corner in CORNERS]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def rst(markdown):
    """A Markdown pipe table as a reStructuredText CSV table, a cell with a comma or quote quoted."""
    rows = []
    for line in markdown.splitlines():
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"not a table line: {line}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if all(set(cell) <= {"-"} and cell for cell in cells):
            continue
        rows.append(cells)
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise TableError("a table needs a header and rows of equal length")
    lines = [".. csv-table::", "   :header-rows: 1", ""]
    for row in rows:
        cells = ['"' + cell.replace('"', '""') + '"' if "," in cell or '"' in cell else cell for cell in row]
        lines.append(("   " + ", ".join(cells)).rstrip())
    return "\n".join(lines)


def main(arguments):
    as_rst = "--rst" in arguments
    arguments = [argument for argument in arguments if argument != "--rst"]
    if len(arguments) < 2 or arguments[0] not in ("rows", "prints", "mismatch"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        if arguments[0] == "mismatch":
            text = mismatch_table(collect_samples(arguments[1:]))
        else:
            text = table(arguments[0], collect(arguments[1:]))
        print(rst(text) if as_rst else text)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
