# Saturation margins from ngspice device tables
import math
import sys

# Devices with less than this across them are closed switches (the C_I trim switches), dummies, or the
# start-up device that holds its node at VSS once the bias runs, so they are counted but not judged.
MIN_VDS = 0.02
QUANTITIES = ("vds", "vdss", "vgs", "ids")


class TableError(Exception):
    pass


# Read one "show" table, a column for each MOS device
# ngspice cuts device names to 20 characters, so two devices can share a name; each column is kept apart.
# Each block of columns follows a line that names its device model. Only the kit's MOS model (PSP) has a
# saturation voltage; the resistors' blocks print question marks and are passed over.
def read_table(path):
    devices = []
    block = []
    kind = ""
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0].endswith(":") and words[0] != "device":
                kind = words[0]
                block = []
            elif words[0] == "device":
                if not kind:
                    raise TableError(f"{path}:{number}: a block without its model line")
                block = [[name, {}] for name in words[1:]]
                if kind.startswith("PSP"):
                    devices.extend(block)
                else:
                    block = None
            elif block is None:
                continue
            elif words[0] in QUANTITIES:
                if len(words) != len(block) + 1:
                    raise TableError(f"{path}:{number}: {len(words) - 1} values for {len(block)} devices")
                for entry, text in zip(block, words[1:]):
                    try:
                        entry[1][words[0]] = float(text)
                    except ValueError:
                        raise TableError(f"{path}:{number}: not a number: {text}") from None
    return [(name, values) for name, values in devices]


# Judge the devices under one instance
def margins(path, prefix):
    judged, skipped = [], []
    for name, values in read_table(path):
        if not name.startswith(prefix):
            continue
        if "vds" not in values or "vdss" not in values:
            raise TableError(f"{path}: {name} has no vds or vdss")
        margin = abs(values["vds"]) - abs(values["vdss"])
        if math.isnan(margin):
            raise TableError(f"{path}: {name} has no finite margin")
        entry = (margin, name, values)
        if abs(values["vds"]) < MIN_VDS:
            skipped.append(entry)
        else:
            judged.append(entry)
    if not judged:
        raise TableError(f"{path}: no devices of {prefix}")
    return judged, skipped


def main(arguments):
    if len(arguments) < 2:
        raise TableError("usage: sat_margin.py PREFIX TABLE...")
    prefix = arguments[0]
    worst = None
    for path in arguments[1:]:
        judged, skipped = margins(path, prefix)
        margin, name, values = min(judged, key=lambda entry: entry[0])
        print("sat_margin: %s worst %s at %.1f mV (vds %.3f V, vdss %.3f V, %.1f uA), %d devices judged, %d under %.0f mV"
              % (path, name, margin * 1e3, values["vds"], values["vdss"], values.get("ids", 0.0) * 1e6,
                 len(judged), len(skipped), MIN_VDS * 1e3))
        if worst is None or margin < worst:
            worst = margin
    print("sat_margin_mv = %.2f" % (worst * 1e3))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, TableError) as error:
        print(f"sat_margin: {error}")
        sys.exit(1)
