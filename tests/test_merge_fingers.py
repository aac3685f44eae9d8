import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, TOOLS)
import merge_fingers  # noqa: E402


def merged(name):
    with open(os.path.join(CASES, name)) as handle:
        return merge_fingers.merge(handle.read())


def instance(text, name):
    for line in text.splitlines():
        if line.split() and line.split()[0] == name:
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            return fields[:6], params
    raise AssertionError(f"{name} not in the output")


def test_fingers_add_up_with_drain_and_source_kept_apart():
    text = merged("fingers.spice")
    nets, params = instance(text, "X0")
    assert nets == ["X0", "S", "G", "VSS", "VSS", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(30e-6)
    assert params["ng"] == "3"
    # X1 has its drain on VSS, so its source area belongs to S
    assert float(params["ad"]) == pytest.approx((1 + 8 + 16) * 1e-12)
    assert float(params["as"]) == pytest.approx((2 + 4 + 32) * 1e-12)
    assert float(params["pd"]) == pytest.approx((10 + 80 + 160) * 1e-6)
    assert float(params["ps"]) == pytest.approx((20 + 40 + 320) * 1e-6)
    assert float(params["l"]) == pytest.approx(0.13e-6)
    # pre_layout=0 would drop the overlap capacitance that the extraction does not add back
    assert params["pre_layout"] == "1"


def test_continuation_lines_and_other_elements_are_kept():
    text = merged("fingers.spice")
    nets, params = instance(text, "X3")
    assert nets[1:] == ["D", "VCO", "S", "VSS", "sg13_hv_nmos"]
    assert float(params["w"]) == pytest.approx(10e-6)
    assert params["ng"] == "2"
    assert "X5 S VSS cap_cmim l=28.4u w=28.4u" in text
    assert "Cw0 D S 1.385e-13" in text
    assert "X1 " not in text and "X2 " not in text and "X4 " not in text
    assert text.count("sg13_") == 2


def test_unequal_fingers_stay_apart():
    source = open(os.path.join(CASES, "fingers.spice")).read().replace(
        "X2 S G VSS VSS sg13_lv_nmos ad=16p pd=160u as=32p ps=320u w=10u",
        "X2 S G VSS VSS sg13_lv_nmos ad=16p pd=160u as=32p ps=320u w=20u")
    text = merge_fingers.merge(source)
    assert instance(text, "X0")[1]["ng"] == "2"
    assert instance(text, "X2")[1]["ng"] == "1"


def test_a_multiplier_is_refused():
    source = open(os.path.join(CASES, "fingers.spice")).read().replace("l=0.13u pre_layout=0", "l=0.13u m=2", 1)
    with pytest.raises(merge_fingers.MergeError, match="multiplier"):
        merge_fingers.merge(source)


@pytest.mark.parametrize("name", ["fingers_garbled.spice", "fingers_bad_value.spice"])
def test_garbled_netlists_fail(name):
    with pytest.raises(merge_fingers.MergeError):
        merged(name)


def test_command_writes_nothing_on_a_missing_or_garbled_input(tmp_path):
    target = tmp_path / "merged.spice"
    for source in [tmp_path / "missing.spice", os.path.join(CASES, "fingers_garbled.spice")]:
        result = subprocess.run([sys.executable, os.path.join(TOOLS, "merge_fingers.py"), str(source), str(target)],
                                capture_output=True, text=True)
        assert result.returncode == 1
        assert "merge_fingers:" in result.stderr
        assert not target.exists()
        assert not list(tmp_path.glob("*.part"))


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "merge_fingers.py"),
                             os.path.join(CASES, "fingers.spice"), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == merged("fingers.spice")


SCHEMATIC = """.subckt stack D G S VCO VSS
XM1 S G VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3 ; switch
XM2_1 D VCO S VSS sg13_hv_nmos w=5u l=0.45u ng=1
XM2_2 D VCO S VSS sg13_hv_nmos w=5u l=0.45u ng=1
.ends stack
"""


def test_fingers_follow_the_schematics_instances():
    source = open(os.path.join(CASES, "fingers.spice")).read()
    text = merge_fingers.merge(source, SCHEMATIC)
    assert instance(text, "X0")[1]["ng"] == "3"
    for name in ("X3_1", "X3_2"):
        nets, params = instance(text, name)
        assert nets[1:] == ["D", "VCO", "S", "VSS", "sg13_hv_nmos"]
        assert params["ng"] == "1"
        assert float(params["w"]) == pytest.approx(5e-6)
        assert params["pre_layout"] == "1"
    assert "X3 " not in text
    assert text.count("sg13_hv_nmos") == 2


def test_unequal_schematic_instances_take_their_own_finger_counts():
    source = open(os.path.join(CASES, "fingers.spice")).read()
    schematic = SCHEMATIC.replace("XM1 S G VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3",
                                  "XM1_1 S G VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2\n"
                                  "XM1_2 S G VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1")
    text = merge_fingers.merge(source, schematic)
    assert instance(text, "X0_1")[1]["ng"] == "2"
    assert instance(text, "X0_2")[1]["ng"] == "1"
    # the first two fingers in netlist order, X1 turned round
    assert float(instance(text, "X0_1")[1]["ad"]) == pytest.approx((1 + 8) * 1e-12)
    assert float(instance(text, "X0_2")[1]["ad"]) == pytest.approx(16e-12)


def test_a_finger_count_unlike_the_schematics_is_refused():
    source = open(os.path.join(CASES, "fingers.spice")).read()
    schematic = SCHEMATIC.replace("XM2_2 D VCO S VSS sg13_hv_nmos w=5u l=0.45u ng=1",
                                  "XM2_2 D VCO S VSS sg13_hv_nmos w=10u l=0.45u ng=2")
    with pytest.raises(merge_fingers.MergeError, match="2 extracted fingers against 3"):
        merge_fingers.merge(source, schematic)


def test_a_schematic_instance_between_two_extracted_devices_is_refused():
    source = open(os.path.join(CASES, "fingers.spice")).read().replace(
        "X2 S G VSS VSS sg13_lv_nmos ad=16p pd=160u as=32p ps=320u w=10u l=0.13u pre_layout=0",
        "X2 S G VSS VSS sg13_lv_nmos ad=16p pd=160u as=32p ps=320u w=20u l=0.13u ng=2 pre_layout=0").replace(
        "X0 S G VSS VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0\n", "")
    schematic = SCHEMATIC.replace("XM1 S G VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3",
                                  "XM1_1 S G VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2\n"
                                  "XM1_2 S G VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1")
    with pytest.raises(merge_fingers.MergeError, match="straddles"):
        merge_fingers.merge(source, schematic)


def test_command_follows_a_schematic(tmp_path):
    schematic = tmp_path / "stack.sp"
    schematic.write_text(SCHEMATIC)
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "merge_fingers.py"),
                             os.path.join(CASES, "fingers.spice"), str(target), str(schematic)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "X3_2 " in target.read_text()
    missing = subprocess.run([sys.executable, os.path.join(TOOLS, "merge_fingers.py"),
                              os.path.join(CASES, "fingers.spice"), str(target), str(tmp_path / "none.sp")],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "no such netlist" in missing.stderr
