"""Noise split of the noise bench by instance"""

import sys
from collections import defaultdict

GROUPS = {
    "noise_rin_uvrms": lambda name: name.startswith("n.x1.") and name.endswith(".nr1"),
    "noise_frontend_switches_uvrms": lambda name: name.startswith("n.x1.") and "sg13_lv_" in name,
    "integrator_noise_uvrms": lambda name: name.startswith(("n.x2.", "r.x2.")),
}


def device_totals(path):
    """Return each device's integrated input-referred noise from a noise2 print."""
    totals = {}
    for line in open(path):
        if " = " not in line or not line.startswith("inoise_total_"):
            continue
        name, value = line.rsplit(" = ", 1)
        name = name.strip()[len("inoise_total_"):]
        # keep the device's own total, not its partial sources
        parts = name.split(".")
        if len(parts) > 1 and ("_" in parts[-1] or " " in parts[-1]) and not parts[-1].startswith("nsg13_lv_"):
            continue
        if parts[-1].startswith("nsg13_lv_") and parts[-1] not in ("nsg13_lv_nmos", "nsg13_lv_pmos"):
            continue
        totals.setdefault(name, float(value))
    return totals


def main():
    totals = device_totals(sys.argv[1])
    sums = defaultdict(float)
    for name, value in totals.items():
        for group, member in GROUPS.items():
            if member(name):
                sums[group] += value * value
    for group in GROUPS:
        print("%s = %.4g" % (group, sums[group] ** 0.5 * 1e6))


if __name__ == "__main__":
    main()
