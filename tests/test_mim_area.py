import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, TOOLS)
import mim_area  # noqa: E402


def test_known_plates_add_up_and_comments_do_not():
    area, count = mim_area.mim_area_um2(os.path.join(CASES, "mim_known.sp"))
    assert count == 3
    assert area == pytest.approx(200.0 + 2.0 + 900.0)


@pytest.mark.parametrize("name, message", [("mim_garbled.sp", "not a length: 10um"),
                                           ("mim_no_length.sp", "without w and l"),
                                           ("mim_missing.sp", "No such file")])
def test_a_garbled_or_missing_netlist_is_refused(name, message):
    with pytest.raises(mim_area.AreaError, match=message):
        mim_area.mim_area_um2(os.path.join(CASES, name))


def test_the_command_fails_over_the_share_and_on_a_garbled_file(tmp_path):
    large = tmp_path / "large.sp"
    large.write_text("XC1 A VSS cap_cmim w=210u l=210u\n")
    small = tmp_path / "small.sp"
    small.write_text("XC1 A VSS cap_cmim w=200u l=200u\n")
    command = [sys.executable, os.path.join(TOOLS, "mim_area.py")]
    assert subprocess.run(command + [str(small)], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(large)], capture_output=True).returncode == 1
    garbled = subprocess.run(command + [str(small), os.path.join(CASES, "mim_garbled.sp")], capture_output=True,
                             text=True)
    assert garbled.returncode == 2 and garbled.stdout == ""
