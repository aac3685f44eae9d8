import glob
import math
import os
import re
import sys

import pytest

CIRCUITS = os.path.join(os.path.dirname(__file__), "..", "circuits")
CARRIER_HZ = 2.6e9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a value: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def netlist_lines():
    lines = []
    for path in sorted(glob.glob(os.path.join(CIRCUITS, "*.sp"))):
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                text = line.split(";")[0].strip()
                if text and not text.startswith("*"):
                    lines.append((os.path.basename(path), number, text))
    return lines


def test_no_ideal_sources_or_controlled_elements_in_the_blocks():
    for name, number, text in netlist_lines():
        assert text[0].upper() not in "VIEGBFHS", f"{name}:{number}: {text}"


def test_no_multiplier_on_the_projects_own_subcircuits():
    own = set()
    for name, number, text in netlist_lines():
        if text.lower().startswith(".subckt"):
            own.add(text.split()[1].lower())
    for name, number, text in netlist_lines():
        fields = text.lower().split()
        if fields[0].startswith("x") and own & set(fields):
            assert not any(field.startswith("m=") for field in fields), f"{name}:{number}: {text}"


def test_plain_resistors_are_metal_losses_with_its_temperature_coefficient():
    for name, number, text in netlist_lines():
        if text[0].upper() == "R":
            assert "tc1=3.53e-3" in text.lower(), f"{name}:{number}: {text}"


def test_coil_losses_give_a_q_of_10_at_the_carrier():
    lines = [text for name, _, text in netlist_lines() if name == "pa_outnet.sp"]
    coils = {fields[0]: fields for fields in (text.split() for text in lines) if fields[0][0] in "Ll"}
    resistors = {fields[1]: fields for fields in (text.split() for text in lines) if fields[0][0] in "Rr"}
    assert sorted(coils) == ["L0", "L2", "Lp"]
    for coil in coils.values():
        inductance = value(coil[3])
        loss = resistors[coil[2]]
        quality = 2 * math.pi * CARRIER_HZ * inductance / value(loss[3])
        assert quality == pytest.approx(10.0, rel=0.02), coil


def test_the_ips_mim_stays_within_a_quarter_of_the_chips_recommended_total():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
    import mim_area

    paths = sorted(glob.glob(os.path.join(CIRCUITS, "*.sp")))
    total = sum(mim_area.mim_area_um2(path)[0] for path in paths)
    assert total <= mim_area.SHARE * mim_area.CHIP_MIM_UM2, f"{total:.0f} um2 of cap_cmim"
