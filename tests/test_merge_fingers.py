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


def test_parallel_fingers_become_one_device():
    lines, fingers, count = merge(read_case())
    devices = [line for line in lines if "sg13_lv_pmos" in line]
    assert (fingers, count) == (4, 2)
    merged = devices[0].split()
    assert merged[1:5] == ["A", "B", "C", "VDD"]
    assert "w=15u" in merged and "ng=3" in merged
    assert "ad=3p" in merged and "as=6p" in merged
    assert "pd=15u" in merged and "ps=18u" in merged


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
