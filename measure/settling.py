"""Feedback plate settling at the end of phi2"""

import numpy as np

from measure.bitstream import MeasureError, crossings


def plate_settling(time, phi2, selp, seln, plates, references, vdd, lead=100e-12):
    """Worst error of the C1 bottom plates against their references as phi2 ends.

    Each plate is read lead seconds before phi2 falls through 90% of the supply,
    so the charge that the switches inject as they open is not taken as settling.

    plates is (positive, negative) and references is (vrefp, vrefn). SELP high
    connects the positive plate to VREFN and the negative one to VREFP, SELN the
    other way round. Returns the worst error in volts with SELP and with SELN.
    """
    ends = crossings(time, phi2, 0.9 * vdd, rising=False) - lead
    ends = ends[ends > time[0]]
    if len(ends) < 2:
        raise MeasureError("phi2 does not end twice")

    plate_p, plate_n = plates
    vrefp, vrefn = references
    errors = {"selp": [], "seln": []}
    for end in ends:
        high_p = np.interp(end, time, selp) > 0.5 * vdd
        high_n = np.interp(end, time, seln) > 0.5 * vdd
        if high_p == high_n:
            raise MeasureError(f"SELP and SELN agree at {end:.3e} s")
        p = np.interp(end, time, plate_p)
        n = np.interp(end, time, plate_n)
        refp = np.interp(end, time, vrefp)
        refn = np.interp(end, time, vrefn)
        if high_p:
            errors["selp"].append(max(abs(p - refn), abs(n - refp)))
        else:
            errors["seln"].append(max(abs(p - refp), abs(n - refn)))

    for name, values in errors.items():
        if not values:
            raise MeasureError(f"no phi2 with {name.upper()} high")
    return max(errors["selp"]), max(errors["seln"])
