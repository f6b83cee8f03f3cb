"""Finger width of every MOS device in the circuits"""

import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_UM = 10.0
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


def devices(path):
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if re.search(r"\bsg13_lv_(nmos|pmos)\b", line) and not line.lstrip().startswith("*"):
                yield number, line


def finger_um(line):
    width = re.search(r"\bw=([\d.]+)([unm])", line)
    if not width:
        raise ValueError(f"no width in: {line.strip()}")
    fingers = re.search(r"\bng=(\d+)", line)
    count = int(fingers.group(1)) if fingers else 1
    return float(width.group(1)) * SCALE[width.group(2)] / count


def test_finger_rule_reads_width_and_fingers():
    assert finger_um("XM a b c d sg13_lv_pmos w=40u l=0.13u ng=4") == pytest.approx(10.0)
    assert finger_um("XM a b c d sg13_lv_nmos w=500n l=0.13u") == pytest.approx(0.5)
    with pytest.raises(ValueError):
        finger_um("XM a b c d sg13_lv_nmos l=0.13u")


def test_every_finger_is_at_most_10_um():
    paths = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))
    assert paths, "no circuits found"
    wide = []
    for path in paths:
        print(f"fingers: reading {os.path.relpath(path, ROOT)}")
        for number, line in devices(path):
            if finger_um(line) > LIMIT_UM + 1e-9:
                wide.append(f"{os.path.basename(path)}:{number}: {line.strip()}")
    assert not wide, "fingers wider than 10 um:\n" + "\n".join(wide)
