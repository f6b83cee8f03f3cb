"""Bitstream measurements"""

import math

import numpy as np

FS_HZ = 256e6
BAND_HZ = 2e6
CUTOFF_HZ = 3e6
TAPS = 129


class MeasureError(Exception):
    pass


def read_lines(path):
    """Read a text file's lines, failing as a measurement when it can't be read."""
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_columns(path, columns):
    """Read a whitespace table of numbers, as ngspice's wrdata writes it."""
    lines = read_lines(path)

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from error

    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return table


def crossings(time, wave, level, rising):
    """Times at which a waveform crosses a level, by linear interpolation."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, clock):
    """Times at which the clock falls through the middle of its swing."""
    return clock_edges(time, clock, rising=False)


def clock_edges(time, clock, rising):
    if clock.max() - clock.min() < 0.1:
        raise MeasureError("clock does not toggle")
    return crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=rising)


def sample_bits(time, clock, bit, edge="falling"):
    """Sample BIT once a clock.

    edge="falling" reads BIT at each falling clock edge, as the self-test logic does.
    edge="rising" reads it at the rising edge that closes each cycle, where BIT still holds
    the decision that the loop fed back, also when the quantizer resolved after the falling edge.
    """
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    swing = bit.max() - bit.min()
    falling = falling_edges(time, clock)
    if len(falling) == 0:
        raise MeasureError("no falling clock edge")
    if edge == "falling":
        edges = falling
    elif edge == "rising":
        # Each cycle's rising edge closes the cycle before it, so skip any before the first fall.
        edges = clock_edges(time, clock, rising=True)
        edges = edges[edges > falling[0]]
        if len(edges) == 0:
            raise MeasureError("no rising clock edge after a falling one")
    else:
        raise MeasureError(f"unknown clock edge {edge!r}")
    levels = np.interp(edges, time, bit)
    if swing < 0.1:
        # A stuck output is still a bitstream: judge it against the clock's swing.
        threshold = 0.5 * (clock.max() + clock.min())
    else:
        threshold = 0.5 * (bit.max() + bit.min())
    return edges, (levels > threshold).astype(int)


def ones_density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream holds values other than 0 and 1")
    return float(bits.mean())


def lowpass_taps(taps=TAPS, cutoff_hz=CUTOFF_HZ, fs_hz=FS_HZ):
    """Windowed-sinc low-pass filter with unity gain at DC."""
    n = np.arange(taps) - (taps - 1) / 2
    ideal = np.sinc(2 * cutoff_hz / fs_hz * n)
    filtered = ideal * np.hamming(taps)
    return filtered / filtered.sum()


def band_limit(samples, taps=TAPS):
    """Filter to the signal band and drop the filter's start-up samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 * taps:
        raise MeasureError(f"{samples.size} samples are too few for a {taps}-tap filter")
    return np.convolve(samples, lowpass_taps(taps), mode="valid")


def sine_fit(samples, frequency_hz, fs_hz=FS_HZ):
    """Three-parameter least-squares sine fit at a known frequency.

    Returns amplitude, phase in radians (of a cosine), offset and the residual's rms.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16:
        raise MeasureError("too few samples for a sine fit")
    phase = 2 * math.pi * frequency_hz / fs_hz * np.arange(samples.size)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples.size)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ solution
    amplitude = math.hypot(solution[0], solution[1])
    return {
        "amplitude": amplitude,
        "phase": math.atan2(-solution[1], solution[0]),
        "offset": float(solution[2]),
        "residual_rms": float(np.sqrt(np.mean(residual**2))),
    }


def sinad_db(fit):
    if fit["residual_rms"] <= 0:
        raise MeasureError("residual is zero; SINAD is undefined")
    return 20 * math.log10(fit["amplitude"] / math.sqrt(2) / fit["residual_rms"])


def bitstream_sinad(bits, frequency_hz, fs_hz=FS_HZ):
    """SINAD of a 0/1 bitstream: map to +-1, band-limit, fit the known sine."""
    ones_density(bits)
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    fit = sine_fit(band_limit(levels), frequency_hz, fs_hz)
    return sinad_db(fit), fit
