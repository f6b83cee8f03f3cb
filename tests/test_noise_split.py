"""Tests of the noise bench's split by device"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from noise_split import GROUPS, device_totals  # noqa: E402

PRINT = """inoise_total = 5.0e-05
inoise_total_n.x1.x8.nr1 = 3.0e-05
inoise_total_n.x1.x8.nr1_body thermal noise = 9.0e-01
inoise_total_n.x1.x9.nr1 = 4.0e-05
inoise_total_n.x1.x3.nsg13_lv_nmos = 1.0e-06
inoise_total_n.x1.x3.nsg13_lv_nmos_idid = 7.0e-01
inoise_total_n.x2.x5.nsg13_lv_pmos = 2.0e-05
inoise_total_n.x2.x5.nsg13_lv_pmos_flicker = 0.0e+00
inoise_total_n.x2.x5.nsg13_lv_pmos_flicker = 5.0e-01
onoise_total_n.x2.x5.nsg13_lv_pmos = 9.0e-01
inoise_total_rinp = 1.0e-06
"""


def split(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text(PRINT)
    totals = device_totals(str(path))
    sums = {}
    for group, member in GROUPS.items():
        sums[group] = sum(value * value for name, value in totals.items() if member(name)) ** 0.5
    return totals, sums


def test_partial_sources_are_left_out(tmp_path):
    totals, _ = split(tmp_path)
    assert sorted(totals) == ["n.x1.x3.nsg13_lv_nmos", "n.x1.x8.nr1", "n.x1.x9.nr1", "n.x2.x5.nsg13_lv_pmos", "rinp"]


def test_groups_add_in_power(tmp_path):
    _, sums = split(tmp_path)
    assert abs(sums["noise_rin_uvrms"] - 5.0e-05) < 1e-12
    assert abs(sums["noise_frontend_switches_uvrms"] - 1.0e-06) < 1e-15
    assert abs(sums["integrator_noise_uvrms"] - 2.0e-05) < 1e-12
