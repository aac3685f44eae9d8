import os
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import pa_plots  # noqa: E402
from pa_model_run import write_table  # noqa: E402

VDD = np.round(np.arange(12) * 0.1, 2)


def tables(folder, skip=None):
    for index, corner in enumerate(pa_plots.CORNERS):
        if corner == skip:
            continue
        (folder / corner).mkdir(parents=True)
        write_table(str(folder / corner / "table.txt"), VDD, 0.04 + 0.85 * VDD + 0.01 * index,
                    -80.0 + 5.0 * VDD, 0.0003 + 0.027 * VDD, 0.9e-9, 0.3e-9)


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "pa_plots.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_curves_of_a_known_table():
    table = {"vdd": np.array([0.0, 0.2, 0.5, 1.1]), "amplitude": np.array([0.05, 0.1, 0.5, 1.0]),
             "phase_deg": np.array([-120.0, -100.0, -85.0, -80.0]),
             "supply_a": np.array([-0.0001, 0.001, 0.01, 0.02])}
    curve = pa_plots.curves(table)
    assert curve["pout"][1:] == pytest.approx([10 * np.log10(0.1 ** 2 / 100 / 1e-3),
                                               10 * np.log10(0.5 ** 2 / 100 / 1e-3), 10.0])
    assert list(curve["phase"]) == [-40.0, -20.0, -5.0, 0.0]
    assert list(curve["efficiency_vdd"]) == [0.5, 1.1]
    assert curve["efficiency"] == pytest.approx([100 * 0.0025 / 0.005, 100 * 0.01 / 0.022])


def test_both_plots_are_written(tmp_path):
    tables(tmp_path / "model")
    result = run(tmp_path / "model", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("pa_amplitude_phase.png", "pa_power_efficiency.png"):
        with open(tmp_path / name, "rb") as handle:
            assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_a_missing_corner_writes_no_plot(tmp_path):
    tables(tmp_path / "model", skip="ff_hot")
    result = run(tmp_path / "model", tmp_path)
    assert result.returncode == 1 and "ff_hot" in result.stderr
    assert not [name for name in os.listdir(tmp_path) if name.endswith(".png")]


def test_a_garbled_table_writes_no_plot(tmp_path):
    tables(tmp_path / "model")
    path = tmp_path / "model" / "ss_hot" / "table.txt"
    path.write_text(path.read_text().replace("points 12", "points twelve"))
    result = run(tmp_path / "model", tmp_path)
    assert result.returncode == 1 and "pa_plots:" in result.stderr
    assert not [name for name in os.listdir(tmp_path) if name.endswith(".png")]
