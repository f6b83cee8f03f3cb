"""Tests of the finger merge for extracted netlists"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402


def read_case():
    with open(os.path.join(ROOT, "tests", "cases", "fingers.spice")) as handle:
        return handle.readlines()


def test_identical_fingers_become_one_instance():
    lines, fingers, count = merge(read_case())
    devices = [line.split() for line in lines if "sg13_lv_pmos" in line]
    assert (fingers, count) == (4, 3)
    merged = devices[0]
    assert merged[0] == "X0" and merged[1:5] == ["A", "B", "C", "VDD"]
    assert "m=2" in merged and "w=5u" in merged
    assert "ad=1p" in merged and "as=2p" in merged and "pd=5u" in merged and "ps=6u" in merged


def test_finger_with_other_junctions_stays_apart():
    lines, _, _ = merge(read_case())
    end = [line.split() for line in lines if line.startswith("X2 ")][0]
    assert "as=3p" in end and "m=1" in end
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_lines_are_kept_in_order():
    lines, _, _ = merge(read_case())
    assert lines[0].startswith("*")
    assert any(line.startswith("C0 A VSS") for line in lines)
    assert lines[-1].startswith(".ends")


def test_garbled_device_fails():
    lines = read_case()
    lines[2] = "X0 A B C VDD sg13_lv_pmos ad=1p w=five l=0.3u\n"
    with pytest.raises(NetlistError):
        merge(lines)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(["X0 A B C VDD sg13_lv_pmos w=5u l=0.3u\n"])
