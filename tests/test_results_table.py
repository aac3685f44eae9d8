import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import results_table  # noqa: E402


def post_log(folder, bench, corner, text):
    path = folder / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "post.log").write_text(text)


def test_each_figure_lands_in_its_own_corner(tmp_path):
    post_log(tmp_path, "sweep", "ss_hot", "pout_dbm = 8.25\n")
    post_log(tmp_path, "sweep", "ff_cold", "pout_dbm = 10.5\n")
    lines = results_table.table("rows", results_table.collect([str(tmp_path)])).splitlines()
    power = next(line for line in lines if line.startswith("| output power"))
    assert [text.strip() for text in power.split("|")[3:8]] == ["", "", "8.25", "10.50", ""]


def test_a_later_folder_wins(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    post_log(first, "typ", "tt", "pm_spread_deg = 6\n")
    post_log(second, "typ", "tt", "pm_spread_deg = 5\n")
    runs = results_table.collect([str(first), str(second)])
    assert runs[("typ", "tt")]["pm_spread_deg"] == 5


@pytest.mark.parametrize("text", ["pout_dbm = nine\n", "pout_dbm 9\n", "sweep tt: pout_dbm=9\n"])
def test_garbled_post_log_fails(tmp_path, text):
    post_log(tmp_path, "sweep", "tt", text)
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "results_table.py"), "rows", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "results_table:" in result.stderr and not result.stdout


def test_missing_folder_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.collect([str(tmp_path / "missing")])


def test_mismatch_picks_the_worst_sample_in_either_order(tmp_path):
    post_log(tmp_path, "track", "tt_sample_1", "vco_error_mv = 6.5\n")
    post_log(tmp_path, "track", "tt_sample_2", "vco_error_mv = 2.0\n")
    post_log(tmp_path, "track", "ss_hot_sample_1", "vco_error_mv = 1.0\n")
    post_log(tmp_path, "track", "ss_hot_sample_2", "vco_error_mv = 9.25\n")
    text = results_table.mismatch_table(results_table.collect_samples([str(tmp_path)]))
    assert "| tt | 2 | 6.50 | 1 |" in text
    assert "| ss_hot | 2 | 9.25 | 2 |" in text


def test_mismatch_without_samples_fails(tmp_path):
    post_log(tmp_path, "sweep", "tt", "pout_dbm = 9\n")
    with pytest.raises(results_table.TableError):
        results_table.collect_samples([str(tmp_path)])


def test_the_model_bench_is_read_from_its_command_log(tmp_path):
    path = tmp_path / "model" / "ff_hot"
    path.mkdir(parents=True)
    (path / "command.log").write_text("phase_error_deg = 0.125\nevm_db = -22.5\n")
    lines = results_table.table("rows", results_table.collect([str(tmp_path)])).splitlines()
    row = next(line for line in lines if line.startswith("| model phase"))
    assert [text.strip() for text in row.split("|")[3:8]] == ["", "", "", "", "0.12"]
    evm = next(line for line in lines if line.startswith("| EVM"))
    assert evm.split("|")[7].strip() == "-22.5"


def test_a_garbled_command_log_fails(tmp_path):
    path = tmp_path / "model" / "tt"
    path.mkdir(parents=True)
    (path / "command.log").write_text("model_bench: ngspice exit code 1\n")
    with pytest.raises(results_table.TableError):
        results_table.collect([str(tmp_path)])


def test_rst_csv_table_keeps_every_cell_in_its_place():
    text = results_table.rst('| row | tt | ss_hot |\n|---|---|---|\n| power | 9.5 |  |\n| spread | | 2.25 |\n'
                             '| band, 0.3 to 1.1 V | 1 | say "x" |')
    assert text.splitlines() == [
        ".. csv-table::", "   :header-rows: 1", "",
        "   row, tt, ss_hot",
        "   power, 9.5,",
        "   spread, , 2.25",
        '   "band, 0.3 to 1.1 V", 1, "say ""x"""',
    ]


@pytest.mark.parametrize("text", ["| a | b |\n| 1 |", "| a | b |", "a | b\n1 | 2"])
def test_rst_refuses_a_ragged_or_bare_table(text):
    with pytest.raises(results_table.TableError):
        results_table.rst(text)
