"""Saturation margin reader"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "sat_margin.py")


def table(columns):
    names = [name for name, _ in columns]
    lines = [" PSP103VA: A simulator independent device loaded with OSDI",
             "     device " + " ".join(names),
             "      model " + " ".join("sg13g2_lv_nmos" for _ in names)]
    for quantity in ("vds", "vdss", "vgs", "ids"):
        lines.append(f"        {quantity} " + " ".join(str(values[quantity]) for _, values in columns))
    return "\n".join(lines) + "\n\n"


def device(vds, vdss):
    return {"vds": vds, "vdss": vdss, "vgs": 0.5, "ids": 1e-5}


def run(tmp_path, *tables):
    paths = []
    for index, text in enumerate(tables):
        path = tmp_path / f"table{index}.txt"
        path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, SCRIPT, "n.xdut."] + paths, capture_output=True, text=True)


def figure(result):
    for line in result.stdout.splitlines():
        if line.startswith("sat_margin_mv = "):
            return float(line.split("=")[1])
    return None


def test_worst_device_in_both_orders(tmp_path):
    print("sat_margin: worst of two devices, both orders")
    first = [("n.xdut.xma.nsg13_lv", device(0.30, 0.12)), ("n.xdut.xmb.nsg13_lv", device(-0.20, -0.15))]
    for columns in (first, first[::-1]):
        result = run(tmp_path, table(columns))
        assert result.returncode == 0, result.stdout
        assert figure(result) == pytest.approx(50.0)


def test_devices_of_other_instances_ignored(tmp_path):
    print("sat_margin: a load device in triode does not count")
    columns = [("n.xload.xm1.nsg13_lv", device(0.01, 0.12)), ("n.xdut.xma.nsg13_lv", device(0.25, 0.12))]
    assert figure(run(tmp_path, table(columns))) == pytest.approx(130.0)


def test_cut_names_kept_apart(tmp_path):
    print("sat_margin: two devices under one cut name are both judged")
    name = "n.xdut.xmncn.nsg13_l"
    columns = [(name, device(0.14, 0.13)), (name, device(0.40, 0.13))]
    for order in (columns, columns[::-1]):
        assert figure(run(tmp_path, table(order))) == pytest.approx(10.0)


def test_resistor_blocks_passed_over(tmp_path):
    print("sat_margin: a resistor block of question marks is passed over")
    resistors = (" r3_cmc: A simulator independent device loaded with OSDI\n"
                 "     device n.xdut.xrep.nr1\n      model xdut.xrep:res_rppd\n"
                 + "".join(f"        {quantity} ?????????\n" for quantity in ("vds", "vdss", "vgs", "ids")) + "\n")
    mos = table([("n.xdut.xma.nsg13_lv", device(0.30, 0.12))])
    for text in (resistors + mos, mos + resistors):
        result = run(tmp_path, text)
        assert result.returncode == 0, result.stdout
        assert figure(result) == pytest.approx(180.0)


def test_worst_over_tables(tmp_path):
    print("sat_margin: worst over the balance and both swing ends")
    balance = table([("n.xdut.xma.nsg13_lv", device(0.30, 0.12))])
    end = table([("n.xdut.xma.nsg13_lv", device(0.10, 0.12))])
    assert figure(run(tmp_path, balance, end)) == pytest.approx(-20.0)
    assert figure(run(tmp_path, end, balance)) == pytest.approx(-20.0)


def test_missing_table_fails(tmp_path):
    print("sat_margin: a missing table fails")
    result = subprocess.run([sys.executable, SCRIPT, "n.xdut.", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert figure(result) is None


def test_garbled_table_fails(tmp_path):
    print("sat_margin: a garbled value, a short row and an empty table fail")
    good = table([("n.xdut.xma.nsg13_lv", device(0.30, 0.12))])
    for text in (good.replace("0.12", "0.1x2"), good.replace(" 0.12\n", "\n"), good.replace("0.12", "?????????"),
                 "no table here\n"):
        result = run(tmp_path, text)
        assert result.returncode != 0, text
        assert figure(result) is None
