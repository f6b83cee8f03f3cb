"""Tests of the datasheet curves script"""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "curves.py")
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typical.txt")

specification = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(curves)

LEVELS = [-30, -12, -6, -3, -2, -1, 0]


def write_params(folder, corner, header):
    path = folder / corner / "params.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = "".join(line for line in open(TYPICAL) if not line.startswith("#"))
    path.write_text(header + "\n" + body)
    return path


@pytest.mark.parametrize(
    "values, expected, collapsed",
    [
        ([38, 56, 62, 64, 62, 59, 40], -1, True),
        ([38, 56, 62, 64, 58.5, 57.5, 60], -2, True),
        ([38, 56, 62, 64, 50, 63, 63], -3, True),
        ([38, 56, 62, 63, 64, 65, 66], 0, False),
        ([38, 56, 62, 64, 63, math.nan, 62], -2, True),
    ],
)
def test_largest_stable_level(values, expected, collapsed):
    print(f"SNDR {values}: expect {expected} dBFS")
    assert curves.largest_stable_level(LEVELS, values) == (expected, collapsed)


def test_largest_stable_level_in_either_order():
    values = [38, 56, 62, 64, 62, 59, 40]
    print("same sweep listed from the top level down")
    assert curves.largest_stable_level(LEVELS[::-1], values[::-1]) == (-1, True)


def test_largest_stable_level_rejects_bad_lists():
    with pytest.raises(curves.CurvesError):
        curves.largest_stable_level([-6, 0], [60])
    with pytest.raises(curves.CurvesError):
        curves.largest_stable_level([-6, 0], [math.nan, math.nan])


@pytest.mark.parametrize("level, volts", [(0, 0.6), (-6.0206, 0.3), (-20, 0.06)])
def test_amplitude_of_level(level, volts):
    assert curves.amplitude_v(level) == pytest.approx(volts, rel=1e-4)


def test_spectrum_reads_dbfs():
    points = 16384
    frequency = 65 * curves.spectrum.FS_HZ / points
    samples = 0.5 * np.sin(2 * math.pi * frequency / curves.spectrum.FS_HZ * np.arange(points) + 0.4)
    hertz, level = curves.spectrum_dbfs(samples)
    peak = int(np.argmax(level))
    print(f"half-scale tone reads {level[peak]:.3f} dBFS at {hertz[peak]:.0f} Hz")
    assert hertz[peak] == pytest.approx(frequency)
    assert level[peak] == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("offset", [0.1e6, 1e6, 1.9e6])
def test_alias_points_fold_into_band(offset):
    points = curves.SHORT_POINTS
    in_band, below, above = curves.alias_points(offset, points)
    print(f"{offset / 1e6} MHz: {in_band:.0f}, {below:.0f}, {above:.0f} Hz")
    assert abs(in_band - offset) <= curves.spectrum.bin_width(points)
    assert below < curves.spectrum.FS_HZ < above
    assert curves.spectrum.folded_bin(in_band, points) <= curves.spectrum.band_bins(points) - curves.spectrum.TONE_BINS


def test_code_read_from_header(tmp_path):
    for corner, code in (("tt", 3), ("slow", 0), ("fast", 7)):
        write_params(tmp_path, corner, f"# model parameters at corner {corner}, TRIM code {code}")
    files = curves.parameter_files(str(tmp_path / "{corner}" / "params.txt"))
    assert {corner: code for corner, (_, code) in files.items()} == {"tt": 3, "slow": 0, "fast": 7}


@pytest.mark.parametrize(
    "header",
    [
        "# model parameters at corner slow, TRIM code 3",
        "# model parameters at corner tt, TRIM code 9",
        "# model parameters at corner tt",
        "r_in 2e4",
    ],
)
def test_bad_header_fails(tmp_path, header):
    path = write_params(tmp_path, "tt", header)
    with pytest.raises(curves.CurvesError):
        curves.read_code(str(path), "tt")


def test_pattern_needs_corner_field():
    with pytest.raises(curves.CurvesError):
        curves.parameter_files(TYPICAL)


def test_missing_file_fails(tmp_path):
    write_params(tmp_path, "tt", "# model parameters at corner tt, TRIM code 3")
    write_params(tmp_path, "fast", "# model parameters at corner fast, TRIM code 6")
    pattern = str(tmp_path / "{corner}" / "params.txt")
    print("slow is missing: the script must stop before any run")
    result = subprocess.run([sys.executable, SCRIPT, "--params", pattern, "--out", str(tmp_path / "doc"),
                             "--workdir", str(tmp_path / "work")], capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "missing parameter file for slow" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_failed_run_stops_the_script(monkeypatch):
    def fake_run(task, workdir):
        if task["level"] == -3:
            raise curves.ModelError("model run failed (1)")
        return np.array([0, 1] * 8), 0.0

    def describe(key, task, bits):
        return {"text": f"level {key}"}

    monkeypatch.setattr(curves, "run_tone", fake_run)
    tasks = {level: {"level": level} for level in (-12, -6, -3, 0)}
    print("the run at -3 dBFS fails")
    with pytest.raises(curves.ModelError):
        curves.run_all(tasks, "unused", 2, describe)
