"""Tests of the bitstream spectra"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bitstream import MeasureError, ones_density  # noqa: E402
from measure.spectrum import (  # noqa: E402
    BAND_HZ,
    DC_BINS,
    FS_HZ,
    POINTS,
    TONE_BINS,
    alias_frequency,
    alias_rejection_db,
    band_bins,
    bin_width,
    coherent_frequency,
    folded_bin,
    pooled_sndr_db,
    read_bits,
    sample_sndr,
    sndr_db,
    tone_amplitude,
)

FIN_HZ = coherent_frequency(1e6)


def tone(amplitude, frequency_hz, phase=0.3, points=POINTS):
    n = np.arange(points)
    return amplitude * np.cos(2 * math.pi * frequency_hz / FS_HZ * n + phase)


def noise_bins():
    """In-band bins that count as noise for a tone at FIN_HZ."""
    return band_bins() - DC_BINS + 1 - (2 * TONE_BINS + 1)


def first_order_bits(level, count):
    """First-order modulator with a DC input in full scale, -1 to 1."""
    accumulator = 0.0
    bits = np.empty(count, dtype=int)
    for k in range(count):
        bit = 1 if accumulator >= 0 else 0
        accumulator += level - (2 * bit - 1)
        bits[k] = bit
    return bits


def second_order_bits(amplitude, frequency_hz, count=POINTS):
    """Ideal second-order loop driven by a sine, full scale 1."""
    first = second = 0.0
    bits = np.empty(count, dtype=int)
    signal = tone(amplitude, frequency_hz, points=count)
    for k in range(count):
        feedback = 1.0 if second >= 0 else -1.0
        bits[k] = 1 if feedback > 0 else 0
        first += signal[k] - feedback
        second += first - 2 * feedback
    return bits


def test_coherent_frequency_is_an_odd_bin():
    print(f"coherent 1 MHz tone at {FIN_HZ:.2f} Hz")
    cycles = FIN_HZ / bin_width()
    assert cycles == int(cycles) and int(cycles) % 2 == 1
    assert abs(FIN_HZ - 1e6) <= bin_width()
    assert folded_bin(alias_frequency(FIN_HZ, 1)) == folded_bin(FIN_HZ)
    assert folded_bin(alias_frequency(FIN_HZ, -1)) == folded_bin(FIN_HZ)
    assert alias_frequency(FIN_HZ, -1) < FS_HZ < alias_frequency(FIN_HZ, 1)


def test_sndr_of_sine_in_white_noise():
    print("sine of known SNR in white noise")
    amplitude, sigma = 0.5, 0.01
    in_band_noise = sigma**2 * noise_bins() / (POINTS / 2)
    expected = 10 * math.log10(amplitude**2 / 2 / in_band_noise)

    # average four records, since one reads within about 0.25 dB
    readings = []
    for seed in range(4):
        generator = np.random.default_rng(seed)
        samples = tone(amplitude, FIN_HZ) + generator.normal(0.0, sigma, POINTS)
        readings.append(sample_sndr(samples, FIN_HZ))
    measured = np.mean([reading["sndr_db"] for reading in readings])
    print(f"measured {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.25)
    assert readings[0]["amplitude"] == pytest.approx(amplitude, rel=1e-3)


def test_half_the_amplitude_reads_6_db_lower():
    generator = np.random.default_rng(5)
    noise = generator.normal(0.0, 0.01, POINTS)
    full = sample_sndr(tone(0.5, FIN_HZ) + noise, FIN_HZ)["sndr_db"]
    half = sample_sndr(tone(0.25, FIN_HZ) + noise, FIN_HZ)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_harmonic_counts_as_distortion():
    print("sine with a third harmonic 60 dB down")
    low = coherent_frequency(300e3)
    samples = tone(0.5, low) + tone(0.5e-3, 3 * low, phase=1.1)
    measured = sample_sndr(samples, low)
    print(f"SNDR {measured['sndr_db']:.2f} dB, THD {measured['thd_db']:.2f} dB")
    assert measured["sndr_db"] == pytest.approx(60.0, abs=0.1)
    assert measured["thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert measured["snr_db"] > 120


def test_second_order_loop_sndr():
    print("ideal second-order loop at -6 dBFS")
    bits = second_order_bits(0.5, FIN_HZ)
    measured = sndr_db(bits, FIN_HZ)
    inverted = sndr_db(1 - bits, FIN_HZ)
    print(f"SNDR {measured:.1f} dB")
    # This loop reads 68.0 dB, some 5 dB under the linear estimate, as single-bit loops do.
    assert measured == pytest.approx(68.0, abs=1.5)
    assert inverted == pytest.approx(measured, abs=1e-9)
    assert tone_amplitude(bits, FIN_HZ) == pytest.approx(0.5, rel=0.01)


def test_known_alias_attenuation():
    print("second-order loop: tone at f against a tone 54 dB smaller at fs - f")
    image_hz = alias_frequency(FIN_HZ, -1)
    wanted = second_order_bits(0.5, FIN_HZ)
    image = second_order_bits(0.5 * 10 ** (-54 / 20), image_hz)
    rejection = alias_rejection_db(wanted, FIN_HZ, image, image_hz)
    print(f"alias rejection {rejection:.2f} dB")
    assert rejection == pytest.approx(54.0, abs=0.3)
    swapped = alias_rejection_db(image, FIN_HZ, wanted, image_hz)
    assert swapped == pytest.approx(-54.0, abs=0.3)


def test_alias_of_another_frequency_fails():
    bits = second_order_bits(0.5, FIN_HZ)
    with pytest.raises(MeasureError):
        alias_rejection_db(bits, FIN_HZ, bits, FS_HZ + 2 * FIN_HZ)


def test_density_from_file(tmp_path):
    bits = first_order_bits(-0.4, 4096)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    read = read_bits(path)
    assert np.array_equal(read, bits)
    assert ones_density(read) == pytest.approx(0.3, abs=1 / 4096)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_bits(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "0\n1\n2\n", "0\nx\n", "0 1\n1\n", "1\n\n0\n", "0.5\n"])
def test_garbled_bits_fail(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_bits(path)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        sndr_db(np.zeros(POINTS - 1, dtype=int), FIN_HZ)


def test_non_binary_record_fails():
    bits = second_order_bits(0.5, FIN_HZ)
    bits[100] = 2
    with pytest.raises(MeasureError):
        sndr_db(bits, FIN_HZ)


def test_tone_outside_band_fails():
    bits = second_order_bits(0.5, FIN_HZ)
    with pytest.raises(MeasureError):
        sndr_db(bits, coherent_frequency(1.5 * BAND_HZ))
    with pytest.raises(MeasureError):
        sndr_db(bits, FIN_HZ + 0.3 * bin_width())


def test_pooled_sndr_weights_powers_not_decibels():
    print("test: pooled SNDR of two runs")
    runs = [{"signal": 1.0, "noise": 1e-6, "distortion": 0.0}, {"signal": 1.0, "noise": 3e-6, "distortion": 0.0}]
    # 2 / 4e-6 is 57.0 dB, where the mean of 60 and 55.2 dB would read 57.6 dB
    assert pooled_sndr_db(runs) == pytest.approx(56.99, abs=0.01)
    runs[1]["distortion"] = 4e-6
    assert pooled_sndr_db(runs) == pytest.approx(10 * math.log10(2 / 8e-6), abs=1e-9)


def test_pooled_sndr_refuses_empty_input():
    print("test: pooled SNDR of nothing")
    with pytest.raises(MeasureError):
        pooled_sndr_db([])
