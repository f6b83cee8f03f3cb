"""Bitstream spectra: SNDR and in-band tone amplitude"""

import math

import numpy as np

from measure.bitstream import MeasureError, ones_density, read_lines

FS_HZ = 256e6
BAND_HZ = 2e6
POINTS = 65536
TONE_BINS = 2
DC_BINS = 3
HARMONICS = 9


def read_bits(path):
    """Read a bitstream written one bit a line."""
    lines = read_lines(path)

    bits = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text not in ("0", "1"):
            raise MeasureError(f"{path}:{number}: expected 0 or 1, got {line!r}")
        bits.append(int(text))
    if not bits:
        raise MeasureError(f"{path}: no bits")
    return np.array(bits, dtype=int)


def levels(bits, points=POINTS):
    """Map the last points bits to -1 and +1."""
    ones_density(bits)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < points:
        raise MeasureError(f"{bits.size} bits are fewer than the {points} the spectrum needs")
    return 2.0 * bits[-points:].astype(float) - 1.0


def bin_width(points=POINTS, fs_hz=FS_HZ):
    return fs_hz / points


def coherent_frequency(target_hz, points=POINTS, fs_hz=FS_HZ):
    """Nearest frequency with an odd number of cycles in the record."""
    if not 0 < target_hz < fs_hz / 2:
        raise MeasureError(f"{target_hz} Hz is outside 0 to fs/2")
    cycles = 2 * round((target_hz / bin_width(points, fs_hz) - 1) / 2) + 1
    return cycles * bin_width(points, fs_hz)


def alias_frequency(frequency_hz, side=1, fs_hz=FS_HZ):
    """Tone at fs + f (side 1) or fs - f (side -1), whose image falls on f."""
    if side not in (1, -1):
        raise MeasureError("side must be 1 or -1")
    return fs_hz + side * frequency_hz


def folded_bin(frequency_hz, points=POINTS, fs_hz=FS_HZ):
    """Bin on which a tone lands after sampling at fs, folded into 0 to fs/2."""
    cycles = frequency_hz / bin_width(points, fs_hz)
    index = int(round(cycles))
    if abs(cycles - index) > 1e-6:
        raise MeasureError(f"{frequency_hz} Hz is not coherent with {points} points")
    index %= points
    return min(index, points - index)


def power_spectrum(samples):
    """One-sided power of a Hann-windowed record, scaled so that bins add to the mean square."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(samples.size + 1)[:-1]
    spectrum = np.fft.rfft(samples * window)
    power = np.abs(spectrum) ** 2 / (samples.size * np.sum(window**2))
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def band_bins(points=POINTS, fs_hz=FS_HZ, band_hz=BAND_HZ):
    return int(math.floor(band_hz / bin_width(points, fs_hz)))


def sample_sndr(samples, frequency_hz, points=POINTS, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR of a record in full scale with an in-band tone, with harmonics counted as distortion.

    Returns a dict with sndr_db, snr_db, thd_db, the tone amplitude in full scale
    and the signal, noise and distortion powers.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < points or not np.all(np.isfinite(samples)):
        raise MeasureError(f"need {points} finite samples")
    power = power_spectrum(samples[-points:])
    tone = folded_bin(frequency_hz, points, fs_hz)
    top = band_bins(points, fs_hz, band_hz)
    if not DC_BINS + TONE_BINS <= tone <= top - TONE_BINS:
        raise MeasureError(f"tone at {frequency_hz} Hz is not inside the band")

    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS : top + 1] = True
    signal_bins = np.zeros(power.size, dtype=bool)
    signal_bins[tone - TONE_BINS : tone + TONE_BINS + 1] = True

    # mark the harmonics that fold into the band
    harmonic_bins = np.zeros(power.size, dtype=bool)
    for order in range(2, HARMONICS + 1):
        centre = folded_bin(order * frequency_hz, points, fs_hz)
        if DC_BINS <= centre <= top:
            harmonic_bins[max(centre - TONE_BINS, 0) : centre + TONE_BINS + 1] = True
    harmonic_bins &= in_band & ~signal_bins

    signal = float(np.sum(power[signal_bins]))
    distortion = float(np.sum(power[harmonic_bins]))
    noise = float(np.sum(power[in_band & ~signal_bins & ~harmonic_bins]))
    if signal <= 0 or noise <= 0:
        raise MeasureError("signal or noise power is zero; SNDR is undefined")
    return {
        "sndr_db": 10 * math.log10(signal / (noise + distortion)),
        "snr_db": 10 * math.log10(signal / noise),
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "amplitude": math.sqrt(2 * signal),
        "signal": signal,
        "noise": noise,
        "distortion": distortion,
    }


def sndr(bits, frequency_hz, points=POINTS, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR figures of a 0/1 bitstream, as sample_sndr gives them."""
    return sample_sndr(levels(bits, points), frequency_hz, points, fs_hz, band_hz)


def sndr_db(bits, frequency_hz, points=POINTS, fs_hz=FS_HZ, band_hz=BAND_HZ):
    return sndr(bits, frequency_hz, points, fs_hz, band_hz)["sndr_db"]


def pooled_sndr_db(runs):
    """SNDR from the signal and the noise plus distortion powers summed over runs of sndr()."""
    if not runs:
        raise MeasureError("no runs to pool")
    signal = sum(run["signal"] for run in runs)
    error = sum(run["noise"] + run["distortion"] for run in runs)
    if signal <= 0 or error <= 0:
        raise MeasureError("signal or error power is zero; SNDR is undefined")
    return 10 * math.log10(signal / error)


def tone_amplitude(bits, frequency_hz, points=POINTS, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """Amplitude, in full scale, of the in-band image of a tone at any frequency."""
    power = power_spectrum(levels(bits, points))
    tone = folded_bin(frequency_hz, points, fs_hz)
    top = band_bins(points, fs_hz, band_hz)
    if not DC_BINS + TONE_BINS <= tone <= top - TONE_BINS:
        raise MeasureError(f"image of {frequency_hz} Hz falls outside the band")
    return math.sqrt(2 * float(np.sum(power[tone - TONE_BINS : tone + TONE_BINS + 1])))


def alias_rejection_db(in_band_bits, frequency_hz, alias_bits, alias_hz, points=POINTS, fs_hz=FS_HZ):
    """In-band response to a tone at f against the in-band image of an equal tone near fs."""
    if folded_bin(frequency_hz, points, fs_hz) != folded_bin(alias_hz, points, fs_hz):
        raise MeasureError(f"{alias_hz} Hz does not fold onto {frequency_hz} Hz")
    wanted = tone_amplitude(in_band_bits, frequency_hz, points, fs_hz)
    image = tone_amplitude(alias_bits, alias_hz, points, fs_hz)
    if image <= 0:
        raise MeasureError("the image has no power")
    return 20 * math.log10(wanted / image)
