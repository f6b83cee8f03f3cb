"""Merge an extracted netlist's identical MOS fingers into one instance each"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?[\d.]+(e[-+]?\d+)?[fpnum]?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def parameters(text):
    values = OrderedDict()
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"not a parameter: {field}")
        name, value = field.split("=", 1)
        if name.lower() in ("w", "l", "ad", "as", "pd", "ps", "ng", "m") and not NUMBER.fullmatch(value):
            raise NetlistError(f"not a number: {field}")
        values[name.lower()] = value
    return values


def merge(lines):
    """Return the lines with identical fingers of each MOS as one instance with m.

    Fingers join when their nets (drain and source in either order), width, length,
    junction areas and perimeters are all equal, so the instance with m simulates
    exactly as the fingers did. The kit scales a device's mismatch with m*w*l.
    """
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    groups = OrderedDict()
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        match = MOS.match(line.strip())
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"{name} has no {key}")
        if "m" in values:
            raise NetlistError(f"{name} already has m")
        if source < drain:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in values or b in values:
                    values[a], values[b] = values.get(b, "0"), values.get(a, "0")
        key = (model, drain, gate, source, bulk, tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = {"name": name, "values": values, "count": 0, "place": len(kept)}
            kept.append(None)
        groups[key]["count"] += 1

    for key, group in groups.items():
        model, drain, gate, source, bulk = key[:5]
        fields = " ".join(f"{k}={v}" for k, v in group["values"].items())
        kept[group["place"]] = f"{group['name']} {drain} {gate} {source} {bulk} {model} {fields} m={group['count']}\n"
    return kept, sum(g["count"] for g in groups.values()), len(groups)


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    merged, fingers, count = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* {source} with identical MOS fingers merged by layout/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} fingers into {count} instances, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
