"""Join the fingers of an extracted netlist's transistors into the schematic's instances.

usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]

Magic writes one instance for every gate finger, which makes a transient of the whole PA about six
times slower than the schematic. Fingers of one model with the same length, finger width, gate,
bulk and pair of source/drain nets form a group. Where the schematic has instances of that model,
length and finger width on the same four nets, the group is cut into instances with the
schematic's finger counts, so that the kit's per-instance gate resistance is the schematic's;
otherwise it becomes one instance. Width, finger count, junction areas and perimeters are the sums
of the fingers'. Joined devices get pre_layout=1, because Magic's pre_layout=0 drops the overlap
capacitance that its capacitance-only extraction does not put back. Every other line is kept as it
is. Anything that cannot be read is an error, and no output is written then.
"""

import os
import re
import sys
import tempfile

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg]?)$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """SPICE lines with '+' continuations joined, as (line number, text)."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def parse_mos(fields, where):
    if len(fields) < 6:
        raise MergeError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{where}: not a parameter: {field}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise MergeError(f"{where}: {name} has no w or l")
    if "m" in params and number(params["m"]) != 1:
        raise MergeError(f"{where}: {name} has a multiplier, which this merge does not handle")
    fingers = int(round(number(params.get("ng", "1"))))
    if fingers < 1:
        raise MergeError(f"{where}: {name} has no fingers")
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model, "params": params, "fingers": fingers,
        "width": number(params["w"]), "length": number(params["l"]),
    }


def group_key(device):
    others = tuple(sorted((key, value) for key, value in device["params"].items()
                          if key not in ("w", "l", "ng") + SUMMED))
    pair = tuple(sorted((device["drain"], device["source"])))
    finger_width = round(device["width"] / device["fingers"] * 1e9)
    return (device["model"], round(device["length"] * 1e9), finger_width,
            device["gate"], device["bulk"], pair, others)


def merged_line(devices, name):
    first = devices[0]
    drain, source = sorted((first["drain"], first["source"]))
    totals = {key: 0.0 for key in SUMMED}
    for device in devices:
        params = device["params"]
        missing = [key for key in SUMMED if key not in params]
        if missing:
            raise MergeError(f"{device['name']}: no {', '.join(missing)} from the extraction")
        flipped = device["drain"] != drain
        totals["ad"] += number(params["as" if flipped else "ad"])
        totals["as"] += number(params["ad" if flipped else "as"])
        totals["pd"] += number(params["ps" if flipped else "pd"])
        totals["ps"] += number(params["pd" if flipped else "ps"])
    width = sum(device["width"] for device in devices)
    fingers = sum(device["fingers"] for device in devices)
    fields = [name, drain, first["gate"], source, first["bulk"], first["model"],
              f"w={width:.6g}", f"l={first['length']:.6g}", f"ng={fingers}"]
    fields += [f"{key}={totals[key]:.6g}" for key in SUMMED]
    fields += [f"{key}={value}" for key, value in first["params"].items()
               if key not in ("w", "l", "ng", "pre_layout") + SUMMED]
    fields.append("pre_layout=1")
    return " ".join(fields)


def schematic_groups(text):
    """Finger counts of the schematic's transistors, by model, length, finger width and nets."""
    groups = {}
    for where, line in logical_lines(text):
        fields = line.split(";")[0].split()
        if len(fields) < 6 or fields[0][0].upper() != "X" or not MOS_MODEL.match(fields[5]):
            continue
        device = parse_mos(fields, f"schematic line {where}")
        key = group_key(device)[:6]
        groups.setdefault(key, []).append(device["fingers"])
    return groups


def split(devices, counts, where):
    """The group's fingers cut into instances of the schematic's finger counts, in netlist order."""
    fingers = sum(device["fingers"] for device in devices)
    if sum(counts) != fingers:
        raise MergeError(f"{where}: {fingers} extracted fingers against {sum(counts)} in the schematic")
    parts = []
    start = 0
    for count in counts:
        taken = 0
        part = []
        while taken < count:
            device = devices[start]
            if taken + device["fingers"] > count:
                raise MergeError(f"{where}: an extracted device of {device['fingers']} fingers "
                                 f"straddles two schematic instances")
            part.append(device)
            taken += device["fingers"]
            start += 1
        parts.append(part)
    return parts


def joined_lines(devices, schematic):
    first = devices[0]
    key = group_key(first)[:6]
    counts = schematic.get(key) if schematic else None
    if not counts or len(counts) == 1:
        return [merged_line(devices, first["name"])]
    where = f"{first['model']} on {first['gate']}"
    return [merged_line(part, f"{first['name']}_{index}")
            for index, part in enumerate(split(devices, counts, where), start=1)]


def merge(text, schematic_text=None):
    schematic = schematic_groups(schematic_text) if schematic_text is not None else {}
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise MergeError("no .ends in the netlist")

    output = []
    groups = {}
    for where, line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            output.append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) >= 6 and MOS_MODEL.match(fields[5]):
            device = parse_mos(fields, f"line {where}")
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(device)
        elif kind in "XCR":
            output.append(line)
        else:
            raise MergeError(f"line {where}: cannot read: {line}")
    if not groups:
        raise MergeError("no transistors of the kit in the netlist")
    merged = []
    for item in output:
        merged += joined_lines(groups[item], schematic) if isinstance(item, tuple) else [item]
    return "\n".join(merged) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = arguments[:2]
    try:
        texts = []
        for path in [source] + arguments[2:]:
            if not os.path.isfile(path):
                raise MergeError(f"{path}: no such netlist")
            with open(path) as handle:
                texts.append(handle.read())
        text = merge(*texts)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(os.path.abspath(target))
    os.makedirs(folder, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=folder, suffix=".part")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(scratch, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
