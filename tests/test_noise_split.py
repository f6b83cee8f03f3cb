"""Tests of the noise bench's split by device"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import subprocess  # noqa: E402

import pytest  # noqa: E402

from noise_split import SplitError, device_totals, group_totals  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "noise_split.py")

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


def split(tmp_path, text=PRINT):
    path = tmp_path / "noise_devices.txt"
    path.write_text(text)
    totals = device_totals(str(path))
    return totals, group_totals(totals)


def test_partial_sources_are_left_out(tmp_path):
    totals, _ = split(tmp_path)
    assert sorted(totals) == ["n.x1.x3.nsg13_lv_nmos", "n.x1.x8.nr1", "n.x1.x9.nr1", "n.x2.x5.nsg13_lv_pmos", "rinp"]


def test_groups_add_in_power(tmp_path):
    _, sums = split(tmp_path)
    assert abs(sums["noise_rin_uvrms"] - 5.0e-05) < 1e-12
    assert abs(sums["noise_frontend_switches_uvrms"] - 1.0e-06) < 1e-15
    assert abs(sums["integrator_noise_uvrms"] - 2.0e-05) < 1e-12


def test_script_prints_microvolts(tmp_path):
    print("noise split: the script prints each group in uV")
    path = tmp_path / "noise_devices.txt"
    path.write_text(PRINT)
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "integrator_noise_uvrms = 20" in result.stdout
    assert "noise_rin_uvrms = 50" in result.stdout


def test_missing_group_fails(tmp_path):
    print("noise split: a print without the integrator's devices fails")
    text = "".join(line + "\n" for line in PRINT.splitlines() if ".x2." not in line)
    with pytest.raises(SplitError):
        split(tmp_path, text)


def test_garbled_or_missing_print_fails(tmp_path):
    print("noise split: a garbled value and a missing file fail")
    with pytest.raises(SplitError):
        split(tmp_path, PRINT.replace("2.0e-05", "2.0e-0x"))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "uvrms =" not in result.stdout
