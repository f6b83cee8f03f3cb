# Saturation margins from ngspice device tables
import math
import sys

# Devices with less than this across them are closed switches (the C_I trim switches), dummies, or the
# start-up device that holds its node at VSS once the bias runs, so they are counted but not judged.
MIN_VDS = 0.02


def read_table(path):
    devices = {}
    order = []
    columns = []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            columns = words[1:]
            for name in columns:
                if name not in devices:
                    devices[name] = {}
                    order.append(name)
        elif columns and len(words) == len(columns) + 1 and words[0] in ("vds", "vdss", "vgs", "ids"):
            for name, value in zip(columns, words[1:]):
                try:
                    devices[name][words[0]] = float(value)
                except ValueError:
                    pass
    return [(name, devices[name]) for name in order]


# Keep the integrator's MOS devices, which are the only ones with a saturation voltage
def margins(path, prefix):
    judged, skipped = [], []
    for name, values in read_table(path):
        if not name.startswith(prefix) or "vdss" not in values or "vds" not in values:
            continue
        margin = abs(values["vds"]) - abs(values["vdss"])
        entry = (margin, name, values)
        if abs(values["vds"]) < MIN_VDS:
            skipped.append(entry)
        else:
            judged.append(entry)
    return judged, skipped


worst = None
prefix = sys.argv[1]
for path in sys.argv[2:]:
    judged, skipped = margins(path, prefix)
    if not judged:
        print("sat_margin: no devices of %s in %s" % (prefix, path))
        worst = (-1.0, "none", {}, path)
        break
    judged.sort(key=lambda entry: entry[0])
    margin, name, values = judged[0]
    print("sat_margin: %s worst %s at %.1f mV (vds %.3f V, vdss %.3f V, %.1f uA), %d devices judged, %d under %.0f mV"
          % (path, name, margin * 1e3, values["vds"], values["vdss"], values.get("ids", 0.0) * 1e6, len(judged),
             len(skipped), MIN_VDS * 1e3))
    if worst is None or margin < worst[0]:
        worst = (margin, name, values, path)

margin = worst[0] if worst and not math.isnan(worst[0]) else -1.0
print("sat_margin_mv = %.2f" % (margin * 1e3))
