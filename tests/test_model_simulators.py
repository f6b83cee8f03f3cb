"""The real-number model in Verilator and in Icarus"""

import os
import re
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import spectrum  # noqa: E402
from model.run_model import MODEL_SOURCES, SIMULATORS, run  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typical.txt")
CLOCKS = 3000


@pytest.mark.parametrize("program", ["verilator", "iverilog", "vvp"])
def test_simulator_is_installed(program):
    assert shutil.which(program), f"{program} is not installed"


def test_same_bits_in_both_simulators(tmp_path):
    frequency = spectrum.coherent_frequency(1e6)
    bits = {}
    for simulator in SIMULATORS:
        print(f"{simulator}: {CLOCKS} clocks of a -6 dBFS sine with noise and 10 ps of clock jitter")
        bits[simulator], _ = run(TYPICAL, str(tmp_path), "sine", CLOCKS, amplitude=0.3, frequency=frequency, seed=7,
                                 jitter_ps=10.0, jitter_seed=7, simulator=simulator)
        print(f"{simulator}: density {bits[simulator].mean():.4f}")
    first, second = (bits[simulator] for simulator in SIMULATORS)
    assert (first == second).all()


def test_model_draws_no_simulator_random_numbers():
    # $random and $urandom give different sequences in each simulator.
    for path in MODEL_SOURCES:
        text = open(path).read()
        found = re.findall(r"\$(?:random|urandom\w*|dist_\w+)", text)
        print(f"{os.path.basename(path)}: {found or 'none'}")
        assert not found
