"""MIM area of the IP's circuits against the kit's recommended total per chip.

usage: mim_area.py CIRCUIT.sp ...

Sums w times l of every cap_cmim instance in the files, a line each, and prints the total against
a quarter of rule MIM.gR (174,800 um2 per chip). Exits 1 over that share, and 2 on a missing or
garbled file.
"""

import re
import sys

CHIP_MIM_UM2 = 174800.0
SHARE = 0.25
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class AreaError(Exception):
    pass


def length_um(text, where):
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([mun]?)", text)
    if not match:
        raise AreaError(f"{where}: not a length: {text}")
    return float(match.group(1) + (match.group(2) or "")) * SCALE[match.group(3)] * 1e6


def mim_area_um2(path):
    """Total plate area (um2) and count of the cap_cmim instances of one netlist."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}") from None
    total = 0.0
    count = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*") or "cap_cmim" not in [field.lower() for field in fields]:
            continue
        where = f"{path}:{number}"
        sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise AreaError(f"{where}: cap_cmim without w and l: {line.strip()}")
        total += length_um(sizes["w"], where) * length_um(sizes["l"], where)
        count += 1
    return total, count


def main(arguments):
    if not arguments:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        areas = {path: mim_area_um2(path) for path in arguments}
    except AreaError as error:
        print(f"mim_area: {error}", file=sys.stderr)
        return 2
    total = sum(area for area, _ in areas.values())
    budget = SHARE * CHIP_MIM_UM2
    for path, (area, count) in areas.items():
        print(f"{path}: {count} cap_cmim, {area:.0f} um2")
    print(f"total {total:.0f} um2, {100 * total / CHIP_MIM_UM2:.1f} % of MIM.gR ({CHIP_MIM_UM2:.0f} um2); "
          f"at most {budget:.0f} um2")
    return 0 if total <= budget else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
