"""Integration step of the real-number model"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import spectrum  # noqa: E402
from model.run_model import STEPS, simulate  # noqa: E402
from model_bench import AMPLITUDE, SEEDS, SETTLE, SIGNAL_HZ  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typical.txt")


def test_half_the_step_keeps_the_sndr(tmp_path):
    frequency = spectrum.coherent_frequency(SIGNAL_HZ)
    pooled = {}
    for steps in (STEPS, 2 * STEPS):
        runs = []
        for seed in SEEDS:
            bits = simulate(TYPICAL, str(tmp_path), "sine", spectrum.POINTS, amplitude=AMPLITUDE, frequency=frequency,
                            seed=seed, settle=SETTLE, steps=steps)
            runs.append(spectrum.sndr(bits, frequency))
        pooled[steps] = spectrum.pooled_sndr_db(runs)
        each = ", ".join(f"{run['sndr_db']:.2f}" for run in runs)
        print(f"Ts/{steps}: pooled {pooled[steps]:.3f} dB from {each}")
    assert abs(pooled[STEPS] - pooled[2 * STEPS]) < 0.1


def test_half_the_step_keeps_the_bits(tmp_path):
    frequency = spectrum.coherent_frequency(SIGNAL_HZ)
    for seed in SEEDS[:3]:
        bits = {steps: simulate(TYPICAL, str(tmp_path), "sine", 4000, amplitude=AMPLITUDE, frequency=frequency,
                                seed=seed, steps=steps) for steps in (STEPS, 2 * STEPS)}
        differ = np.nonzero(bits[STEPS] != bits[2 * STEPS])[0]
        print(f"seed {seed}: first differing bit {differ[0] if differ.size else 'none'} of 4000")
        assert differ.size == 0
