"""Noise split of the noise bench by instance"""

import sys

GROUPS = {
    "noise_rin_uvrms": lambda name: name.startswith("n.x1.") and name.endswith(".nr1"),
    "noise_frontend_switches_uvrms": lambda name: name.startswith("n.x1.") and "sg13_lv_" in name,
    "integrator_noise_uvrms": lambda name: name.startswith(("n.x2.", "r.x2.")),
}


class SplitError(Exception):
    pass


def device_totals(path):
    """Return each device's integrated input-referred noise from a noise2 print."""
    totals = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if " = " not in line or not line.startswith("inoise_total_"):
                continue
            name, text = line.rsplit(" = ", 1)
            name = name.strip()[len("inoise_total_"):]

            # keep the device's own total, not its partial sources
            parts = name.split(".")
            if len(parts) > 1 and ("_" in parts[-1] or " " in parts[-1]) and not parts[-1].startswith("nsg13_lv_"):
                continue
            if parts[-1].startswith("nsg13_lv_") and parts[-1] not in ("nsg13_lv_nmos", "nsg13_lv_pmos"):
                continue
            try:
                value = float(text)
            except ValueError:
                raise SplitError(f"{path}:{number}: not a number: {text.strip()}") from None
            if not value >= 0.0:
                raise SplitError(f"{path}:{number}: not a noise total: {text.strip()}")
            totals.setdefault(name, value)
    return totals


def group_totals(totals):
    """Add each group's devices in power; a group with no device is an error."""
    sums = {}
    for group, member in GROUPS.items():
        values = [value for name, value in totals.items() if member(name)]
        if not values:
            raise SplitError(f"no device of {group} in the noise print")
        sums[group] = sum(value * value for value in values) ** 0.5
    return sums


def main(path):
    for group, total in group_totals(device_totals(path)).items():
        print("%s = %.4g" % (group, total * 1e6))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (IndexError, OSError, SplitError) as error:
        print(f"noise split: {error}")
        sys.exit(1)
