"""Input noise of the real-number model"""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import spectrum  # noqa: E402
from model.run_model import simulate  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests"))
from test_model import read_settings  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typical.txt")
FULL_SCALE_V = 0.6
PERIOD_S = 1 / 256e6
SOURCE_OHM = 50
TRIM = 3
SEEDS = range(1, 9)
# 2.8 mV rms over the band, about 30 dB above the loop's own quantization noise
DENSITY = 2e-6


def test_in_band_noise_follows_the_density(tmp_path):
    settings = read_settings()
    lines = [f"noise_density {DENSITY!r}" if line.startswith("noise_density") else line
             for line in open(TYPICAL).read().splitlines()]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")

    # The bitstream's mean follows the input by Ts / (R C1) of full scale, as the DC tests show.
    gain = PERIOD_S / ((settings["r_in"] + SOURCE_OHM) * settings[f"c1_{TRIM}"]) / FULL_SCALE_V
    top = spectrum.band_bins()
    band_hz = (top - spectrum.DC_BINS + 1) * spectrum.bin_width()
    expected = DENSITY**2 * band_hz * gain**2
    print(f"expect {math.sqrt(expected):.3e} rms of full scale over {band_hz / 1e6:.3f} MHz, gain {gain:.4f} /V")

    # pool the in-band power of the inputs shorted to VCM over several seeds
    powers = []
    for seed in SEEDS:
        bits = simulate(str(params), str(tmp_path), "dc", spectrum.POINTS, amplitude=0.0, trim=TRIM, seed=seed,
                        settle=1024)
        power = spectrum.power_spectrum(spectrum.levels(bits))
        powers.append(float(np.sum(power[spectrum.DC_BINS : top + 1])))
        print(f"seed {seed}: {10 * math.log10(powers[-1] / expected):+.2f} dB against the density")
    error_db = 10 * math.log10(np.mean(powers) / expected)
    print(f"pooled: {error_db:+.3f} dB")
    assert abs(error_db) < 0.3
