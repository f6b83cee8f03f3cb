"""Merge an extracted netlist's parallel MOS fingers into multi-finger devices"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    values = OrderedDict()
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"not a parameter: {field}")
        name, value = field.split("=", 1)
        values[name.lower()] = value
    return values


def merge(lines):
    """Return the lines with parallel fingers of each MOS joined into one device."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    devices = OrderedDict()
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
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                values[a], values[b] = values.get(b, "0"), values.get(a, "0")
        key = (model.lower(), drain, gate, source, bulk, values["l"],
               tuple(sorted((k, v) for k, v in values.items() if k not in SUMMED + ("ng",))))
        fingers = int(values.get("ng", "1"))
        if key not in devices:
            devices[key] = {"name": name, "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0,
                            "other": [(k, v) for k, v in values.items() if k not in SUMMED + ("ng",)],
                            "place": len(kept)}
            kept.append(None)
        device = devices[key]
        device["ng"] += fingers
        for field in SUMMED:
            device["sums"][field] += number(values.get(field, "0"))

    for key, device in devices.items():
        model, drain, gate, source, bulk = key[:5]
        sums = device["sums"]
        fields = [f"w={sums['w'] * 1e6:.6g}u", f"ng={device['ng']}"]
        fields += [f"{field}={sums[field] * 1e12:.6g}p" for field in ("ad", "as")]
        fields += [f"{field}={sums[field] * 1e6:.6g}u" for field in ("pd", "ps")]
        fields += [f"{k}={v}" for k, v in device["other"]]
        kept[device["place"]] = f"{device['name']} {drain} {gate} {source} {bulk} {model} {' '.join(fields)}\n"
    return kept, sum(d["ng"] for d in devices.values()), len(devices)


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    merged, fingers, count = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* {source} with parallel MOS fingers merged by layout/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} fingers into {count} devices, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
