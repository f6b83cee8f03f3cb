"""Model SNDR, alias rejection and jitter loss at a corner"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import spectrum  # noqa: E402
from measure.bitstream import MeasureError  # noqa: E402
from model.run_model import ModelError, simulate  # noqa: E402
import model_params  # noqa: E402

FULL_SCALE = 0.6
AMPLITUDE = 0.3
SIGNAL_HZ = 1e6
SETTLE = 1024
JITTER_PS = 10.0
SEEDS = tuple(range(1, 13))
SEED = SEEDS[0]

# self-test gain check
TEST_OFFSET = 5e-3
TEST_WAIT = 2050
TEST_CLOCKS = 4096
TEST_GAIN = 5.0


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # take the parameters from this corner's blocks
    print("model: block simulations", flush=True)
    params = model_params.extract(os.path.join(folder, "params"))
    code = params["code"]
    params_file = os.path.join(folder, "params.txt")
    model_params.write_params(params, params_file)
    print(f"code = {code}")
    print(f"rc_product = {params['rc_product']:.4f}")
    work = os.path.join(folder, "model")

    # run a -6 dBFS sine with twelve noise seeds, clean and with clock jitter
    # One seed's SNDR scatters by about 0.4 dB, so the powers of all runs are pooled.
    frequency = spectrum.coherent_frequency(SIGNAL_HZ)
    runs = {}
    for jitter in (0.0, JITTER_PS):
        runs[jitter] = []
        print(f"model: -6 dBFS sine at {frequency:.6g} Hz, code {code}, {jitter:g} ps rms of clock jitter",
              flush=True)
        for seed in SEEDS:
            bits = simulate(params_file, work, "sine", spectrum.POINTS, amplitude=AMPLITUDE, frequency=frequency,
                            trim=code, seed=seed, settle=SETTLE, jitter_ps=jitter, jitter_seed=seed)
            if jitter == 0.0 and seed == SEED:
                sine_bits = bits
            figures = spectrum.sndr(bits, frequency)
            print(f"model: seed {seed} with {jitter:g} ps reads {figures['sndr_db']:.2f} dB", flush=True)
            runs[jitter].append(figures)

    clean = spectrum.pooled_sndr_db(runs[0.0])
    jittered = spectrum.pooled_sndr_db(runs[JITTER_PS])
    each = [figures["sndr_db"] for figures in runs[0.0]]
    print(f"sndr_db = {clean:.2f}")
    print(f"sndr_seed_min_db = {min(each):.2f}")
    print(f"sndr_seed_max_db = {max(each):.2f}")
    print(f"signal_fs = {runs[0.0][0]['amplitude']:.4f}")
    print(f"sndr_jitter_db = {jittered:.2f}")
    print(f"jitter_loss_db = {clean - jittered:.2f}")

    # compare a tone just above fs with the clean sine in band
    alias_hz = spectrum.alias_frequency(frequency, side=1)
    print(f"model: tone at {alias_hz:.6g} Hz against the same tone in band", flush=True)
    image = simulate(params_file, work, "alias", spectrum.POINTS, amplitude=AMPLITUDE, frequency=alias_hz,
                     trim=code, seed=SEED, settle=SETTLE)
    print(f"alias_rejection_db = {spectrum.alias_rejection_db(sine_bits, frequency, image, alias_hz):.2f}")

    # Shift the integrator's offset and read the count's move in test mode.
    # Both runs share the noise seed, so the noise mostly cancels in the difference.
    counts = {}
    for offset in (0.0, TEST_OFFSET):
        shifted = dict(params, v_os_int=params["v_os_int"] + offset)
        shifted_file = os.path.join(folder, f"params_offset_{offset * 1e3:g}mv.txt")
        model_params.write_params(shifted, shifted_file)
        print(f"model: test mode with {offset * 1e3:g} mV more integrator offset", flush=True)
        bits = simulate(shifted_file, work, "test", TEST_CLOCKS, trim=code, seed=SEED, settle=TEST_WAIT)
        counts[offset] = int(bits.sum())
    predicted = TEST_CLOCKS * TEST_GAIN * TEST_OFFSET / (2 * FULL_SCALE)
    shift = counts[TEST_OFFSET] - counts[0.0]
    print(f"test_ones_zero_offset = {counts[0.0]}")
    print(f"test_count_shift = {shift}")
    # A positive offset at the integrator's input reads as a negative input, so the count falls.
    print(f"test_count_ratio = {-shift / predicted:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, spectrum.MeasureError, OSError, KeyError) as error:
        print(f"model: {error}")
        sys.exit(1)
