"""Tests of the bitstream measurements"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bitstream import (  # noqa: E402
    FS_HZ,
    MeasureError,
    band_limit,
    bitstream_sinad,
    lowpass_taps,
    ones_density,
    read_columns,
    sample_bits,
    sine_fit,
    sinad_db,
)

FIN_HZ = 1e6
SAMPLES = 262144


def filter_gain(frequency_hz):
    taps = lowpass_taps()
    phase = -2j * math.pi * frequency_hz / FS_HZ * np.arange(len(taps))
    return abs(np.sum(taps * np.exp(phase)))


def noisy_sine(amplitude, sigma, seed=7, sign=1.0):
    generator = np.random.default_rng(seed)
    n = np.arange(SAMPLES)
    sine = sign * amplitude * np.cos(2 * math.pi * FIN_HZ / FS_HZ * n + 0.3)
    return sine + generator.normal(0.0, sigma, SAMPLES)


def expected_sinad_db(amplitude, sigma):
    signal = (amplitude * filter_gain(FIN_HZ)) ** 2 / 2
    noise = sigma**2 * np.sum(lowpass_taps() ** 2)
    return 10 * math.log10(signal / noise)


def first_order_bits(density, count):
    """Bits of a first-order modulator with a DC input, whose density is exact to 1/count."""
    accumulator = 0.0
    bits = []
    for _ in range(count):
        accumulator += density
        bit = 1 if accumulator >= 0.5 else 0
        accumulator -= bit
        bits.append(bit)
    return np.array(bits)


def second_order_bits(amplitude, count):
    """Ideal second-order loop driven by a sine of the given amplitude (full scale 1)."""
    first = second = 0.0
    bits = np.empty(count, dtype=int)
    for k in range(count):
        feedback = 1.0 if second >= 0 else -1.0
        bits[k] = 1 if feedback > 0 else 0
        sample = amplitude * math.sin(2 * math.pi * FIN_HZ / FS_HZ * k)
        first += sample - feedback
        second += first - 2 * feedback
    return bits


def test_sinad_of_known_noise():
    print("sine with white noise through the band filter")
    measured = sinad_db(sine_fit(band_limit(noisy_sine(0.5, 0.05)), FIN_HZ))
    expected = expected_sinad_db(0.5, 0.05)
    print(f"measured {measured:.2f} dB, expected {expected:.2f} dB")
    assert abs(measured - expected) < 0.5


def test_twice_the_amplitude_reads_6_db_higher():
    single = sine_fit(band_limit(noisy_sine(0.25, 0.05)), FIN_HZ)
    double = sine_fit(band_limit(noisy_sine(0.5, 0.05)), FIN_HZ)
    assert double["amplitude"] / single["amplitude"] == pytest.approx(2.0, rel=0.01)
    assert sinad_db(double) - sinad_db(single) == pytest.approx(6.02, abs=0.5)


def test_swapped_sign_reads_opposite_phase():
    original = sine_fit(band_limit(noisy_sine(0.5, 0.05)), FIN_HZ)
    swapped = sine_fit(band_limit(noisy_sine(0.5, 0.05, sign=-1.0)), FIN_HZ)
    turn = (swapped["phase"] - original["phase"]) % (2 * math.pi)
    assert turn == pytest.approx(math.pi, abs=0.02)
    assert swapped["amplitude"] == pytest.approx(original["amplitude"], rel=0.01)


def test_fit_amplitude_is_the_filtered_amplitude():
    fit = sine_fit(band_limit(noisy_sine(0.5, 0.0)), FIN_HZ)
    assert fit["amplitude"] == pytest.approx(0.5 * filter_gain(FIN_HZ), rel=1e-3)


@pytest.mark.parametrize("density", [0.3, 0.5, 0.75])
def test_density_of_known_bitstream(density):
    bits = first_order_bits(density, 4096)
    assert ones_density(bits) == pytest.approx(density, abs=1 / 4096)


def test_second_order_loop_sinad_and_sign():
    print("ideal second-order loop at -6 dBFS")
    bits = second_order_bits(0.5, 8192)
    sinad, fit = bitstream_sinad(bits, FIN_HZ)
    inverted, inverted_fit = bitstream_sinad(1 - bits, FIN_HZ)
    print(f"SINAD {sinad:.1f} dB")
    assert 45 < sinad < 75
    assert inverted == pytest.approx(sinad, abs=0.01)
    turn = (inverted_fit["phase"] - fit["phase"]) % (2 * math.pi)
    assert turn == pytest.approx(math.pi, abs=0.01)


def write_waveform(path, bits, glitch_at_rise=True, period=1 / FS_HZ, points=40):
    """Write clock and BIT as ngspice's wrdata does: time, value, time, value."""
    rows = []
    for k, bit in enumerate(bits):
        for j in range(points):
            fraction = j / points
            time = (k + fraction) * period
            clock = 1.2 if fraction < 0.5 else 0.0
            level = 1.2 * bit
            # Make BIT wrong around the rising edge so that sampling on the wrong edge is caught.
            if glitch_at_rise and (fraction < 0.2 or fraction > 0.9):
                level = 1.2 * (1 - bit)
            rows.append(f"{time:.6e} {level:.4f} {time:.6e} {clock:.4f}")
    path.write_text("\n".join(rows) + "\n")


def test_falling_edge_sampling(tmp_path):
    bits = first_order_bits(0.3, 512)
    path = tmp_path / "wave.dat"
    write_waveform(path, bits)
    table = read_columns(path, 4)
    _, sampled = sample_bits(table[:, 0], table[:, 3], table[:, 1])
    assert ones_density(sampled) == pytest.approx(0.3, abs=2 / 512)
    assert np.array_equal(sampled, bits[: len(sampled)])


def write_late_waveform(path, bits, settle_fraction=0.6, period=1 / FS_HZ, points=40):
    """Write clock and BIT where each decision settles after the falling edge and holds a whole period."""
    rows = []
    for k in range(len(bits)):
        for j in range(points):
            fraction = j / points
            time = (k + fraction) * period
            clock = 1.2 if fraction < 0.5 else 0.0
            # BIT still shows the previous decision until it settles late in the cycle.
            held = bits[k] if fraction >= settle_fraction else (bits[k - 1] if k else 0)
            rows.append(f"{time:.6e} {1.2 * held:.4f} {time:.6e} {clock:.4f}")
    path.write_text("\n".join(rows) + "\n")


def test_rising_edge_reads_late_decisions(tmp_path):
    bits = first_order_bits(0.3, 512)
    path = tmp_path / "late.dat"
    write_late_waveform(path, bits)
    table = read_columns(path, 4)
    _, held = sample_bits(table[:, 0], table[:, 3], table[:, 1], edge="rising")
    _, early = sample_bits(table[:, 0], table[:, 3], table[:, 1])
    assert np.array_equal(held, bits[: len(held)])
    assert len(held) == len(bits) - 1
    # The falling edge comes before each decision and reads the one before it.
    assert np.array_equal(early[1:], bits[: len(early) - 1])


def test_unknown_edge_fails(tmp_path):
    path = tmp_path / "wave.dat"
    write_waveform(path, first_order_bits(0.5, 64))
    table = read_columns(path, 4)
    with pytest.raises(MeasureError):
        sample_bits(table[:, 0], table[:, 3], table[:, 1], edge="both")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.dat", 4)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_columns(path, 4)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("1e-9 1.2 1e-9 0.0\n2e-9 1.2 2e-9 x0.0\n")
    with pytest.raises(MeasureError):
        read_columns(path, 4)


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("1e-9 1.2 1e-9 0.0\n2e-9 1.2\n")
    with pytest.raises(MeasureError):
        read_columns(path, 4)


def test_still_clock_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError):
        sample_bits(time, np.zeros_like(time), np.ones_like(time))


def test_non_binary_bits_fail():
    with pytest.raises(MeasureError):
        ones_density([0, 1, 2])
    with pytest.raises(MeasureError):
        ones_density([])


# phi2 settling of the C1 bottom plates

def _phi2_case(error_p=0.0, error_n=0.0, swap=False):
    from measure.settling import plate_settling
    vdd = 1.2
    period = 3.90625e-9
    time = np.arange(0, 8 * period, 5e-12)
    phase = (time % period) / period
    phi2 = np.where((phase > 0.55) & (phase < 0.95), vdd, 0.0)
    select = np.where((time // period) % 2 == 0, 1.0, 0.0) * phi2
    selp, seln = select, phi2 - select
    if swap:
        selp, seln = seln, selp
    vrefp = np.full_like(time, 0.65)
    vrefn = np.full_like(time, 0.05)
    one = ((time // period) % 2 == 0) != swap
    bottom_p = np.where(one, 0.05 + error_p, 0.65 + error_n)
    bottom_n = np.where(one, 0.65, 0.05)
    return plate_settling(time, phi2, selp, seln, (bottom_p, bottom_n), (vrefp, vrefn), vdd)


def test_settling_reads_each_value_of_bit():
    one, zero = _phi2_case(error_p=0.002, error_n=-0.005)
    assert one == pytest.approx(0.002, abs=1e-6)
    assert zero == pytest.approx(0.005, abs=1e-6)


def test_settling_errors_follow_the_select_lines():
    one, zero = _phi2_case(error_p=0.005, error_n=0.002, swap=True)
    assert one == pytest.approx(0.005, abs=1e-6)
    assert zero == pytest.approx(0.002, abs=1e-6)


def test_settling_rejects_phi2_that_never_ends():
    from measure.bitstream import MeasureError
    from measure.settling import plate_settling
    time = np.linspace(0, 1e-8, 100)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        plate_settling(time, flat, flat, flat, (flat, flat), (flat, flat), 1.2)
