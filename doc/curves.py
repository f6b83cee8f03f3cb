#!/usr/bin/env python3
"""Datasheet curves of the modulator model"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import spectrum  # noqa: E402
from measure.bitstream import MeasureError  # noqa: E402
from model.run_model import ModelError, build, simulate  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DEFAULT_PATTERN = os.path.join("build", "signoff", "modulator", "spec", "model", "{corner}", "params.txt")
HEADER = re.compile(r"#\s*model parameters at corner (\S+), TRIM code (\d+)\s*$")

FULL_SCALE_V = 0.6
SIGNAL_HZ = 1e6
# The spectrum and alias tones are 0.3 V (-6.02 dBFS), as in the sign-off bench.
TONE_LEVEL_DBFS = 20 * math.log10(0.5)
SETTLE = 1024
SEED = 1
SHORT_POINTS = 16384
LONG_POINTS = spectrum.POINTS
MAX_JOBS = 2

LEVELS_DBFS = [-60, -54, -48, -42, -36, -30, -24, -18, -12, -10, -8, -6, -5, -4, -3, -2, -1.5, -1, -0.5, 0]
ALIAS_OFFSETS_HZ = [0.1e6, 0.25e6, 0.5e6, 1e6, 1.5e6, 1.9e6]
COLLAPSE_DB = 6.0
STABLE_RULE = (f"largest stable input: the highest level, going up from the SNDR peak, "
               f"before SNDR first falls more than {COLLAPSE_DB:g} dB below its peak")

SIZE_INCHES = (6.4, 4.2)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SNDR_LIMIT_DB = 66.0
ALIAS_LIMIT_DB = 44.0
ALIAS_STRETCH_DB = 47.0


class CurvesError(Exception):
    pass


def parameter_files(pattern, corners=CORNERS):
    """Map each corner to its parameter file and the TRIM code written in it."""
    if "{corner}" not in pattern:
        raise CurvesError(f"parameter pattern {pattern} has no {{corner}} field")
    files = {}
    for corner in corners:
        path = pattern.format(corner=corner)
        if not os.path.isabs(path):
            path = os.path.join(ROOT, path)
        files[corner] = (path, read_code(path, corner))
    return files


def read_code(path, corner):
    """TRIM code from the first line of a parameter file, which must name the corner."""
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise CurvesError(f"missing parameter file for {corner}: {path} ({error.strerror})") from error
    match = HEADER.match(first.strip())
    if not match:
        raise CurvesError(f"{path}: first line is not '# model parameters at corner C, TRIM code K': {first.strip()!r}")
    if match.group(1) != corner:
        raise CurvesError(f"{path}: written at corner {match.group(1)}, expected {corner}")
    code = int(match.group(2))
    if not 0 <= code <= 7:
        raise CurvesError(f"{path}: TRIM code {code} is outside 0 to 7")
    return code


def source_label(pattern, files):
    """Footnote naming the parameter files and their codes."""
    shown = pattern.replace("{corner}", "<corner>")
    if os.path.isabs(shown) and os.path.commonpath([shown, ROOT]) == ROOT:
        shown = os.path.relpath(shown, ROOT)
    codes = ", ".join(f"{corner} code {code}" for corner, (_, code) in files.items())
    return f"model, parameters from {shown} ({codes})"


def amplitude_v(level_dbfs):
    """Differential peak amplitude of a tone at a level in dBFS."""
    return FULL_SCALE_V * 10 ** (level_dbfs / 20)


def largest_stable_level(levels, sndr_values, collapse_db=COLLAPSE_DB):
    """Largest stable input and whether the sweep saw the collapse.

    A missing SNDR (NaN, a stuck bitstream) counts as collapsed.
    """
    if len(levels) != len(sndr_values) or not levels:
        raise CurvesError("levels and SNDR values must be equal, non-empty lists")
    order = np.argsort(levels)
    level = np.asarray(levels, dtype=float)[order]
    value = np.asarray(sndr_values, dtype=float)[order]
    if np.all(np.isnan(value)):
        raise CurvesError("no SNDR value in the sweep")
    peak = int(np.nanargmax(value))
    top = peak
    while top + 1 < level.size and value[top + 1] >= value[peak] - collapse_db:
        top += 1
    return float(level[top]), top + 1 < level.size


def alias_points(offset_hz, points):
    """In-band tone and the two tones near fs whose images fall on it, all coherent."""
    in_band = spectrum.coherent_frequency(offset_hz, points=points)
    below = spectrum.alias_frequency(in_band, side=-1)
    above = spectrum.alias_frequency(in_band, side=1)
    for frequency in (below, above):
        if spectrum.folded_bin(frequency, points) != spectrum.folded_bin(in_band, points):
            raise CurvesError(f"{frequency} Hz does not fold onto {in_band} Hz")
    return in_band, below, above


def spectrum_dbfs(samples):
    """Hann-windowed amplitude spectrum of +-1 samples, a full-scale tone reading 0 dBFS."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(samples.size + 1)[:-1]
    magnitude = 2 * np.abs(np.fft.rfft(samples * window)) / np.sum(window)
    frequency = np.arange(magnitude.size) * spectrum.FS_HZ / samples.size
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-12))


# model runs

def run_tone(task, workdir):
    """Run one tone and return its bits, timing the run."""
    start = time.time()
    bits = simulate(task["params"], workdir, task["mode"], task["points"], amplitude=task["amplitude"],
                    frequency=task["frequency"], trim=task["code"], seed=SEED, settle=SETTLE)
    return bits, time.time() - start


def run_all(tasks, workdir, jobs, describe):
    """Run the tasks on at most jobs processes, printing each as it ends."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_tone, task, workdir): key for key, task in tasks.items()}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                key = futures[future]
                bits, seconds = future.result()
                results[key] = describe(key, tasks[key], bits)
                print(f"curves: [{done}/{len(tasks)}] {results[key]['text']} ({seconds:.1f} s)", flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


def describe_sndr(key, task, bits):
    corner, level = key
    density = bits.mean()
    # A bitstream stuck at one value has no tone, so its SNDR is left blank.
    if density in (0.0, 1.0):
        return {"sndr_db": math.nan, "text": f"{corner} at {level:g} dBFS: stuck at {int(density)}"}
    figures = spectrum.sndr(bits, task["frequency"], points=task["points"])
    return {"sndr_db": figures["sndr_db"],
            "text": f"{corner} at {level:g} dBFS: SNDR {figures['sndr_db']:.2f} dB"}


def describe_tone(key, task, bits):
    amplitude = spectrum.tone_amplitude(bits, task["frequency"], points=task["points"])
    kind = "in-band tone" if task["mode"] == "sine" else "tone near fs"
    return {"amplitude": amplitude, "bits": bits,
            "text": f"{key[0]} {kind} at {task['frequency'] / 1e6:.4f} MHz, {task['points']} points: "
                    f"in-band amplitude {amplitude:.3e} FS"}


def rejection_db(wanted, image):
    if image <= 0:
        raise CurvesError("an image has no power")
    return 20 * math.log10(wanted / image)


# figures

def new_figure(plt, label):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.3")
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    print(f"curves: wrote {os.path.relpath(path, ROOT)}", flush=True)


def plot_sndr(plt, sweep, stable, path, label):
    figure, axes = new_figure(plt, label)

    # draw the whole sweep and a zoom on the top 12 dB
    zoom = axes.inset_axes((0.56, 0.08, 0.42, 0.5))
    for panel in (axes, zoom):
        for corner, (levels, values) in sweep.items():
            panel.plot(levels, values, marker="o", markersize=3, color=COLOURS[corner],
                       label=corner if panel is axes else None)
            level, _ = stable[corner]
            panel.plot(level, values[levels.index(level)], marker="v", markersize=9, color=COLOURS[corner],
                       markeredgecolor="black", linestyle="none")
        panel.plot(-6, SNDR_LIMIT_DB, marker="x", markersize=9, color="red", linestyle="none",
                   label=f"limit {SNDR_LIMIT_DB:g} dB at -6 dBFS" if panel is axes else None)
    top = [value for levels, values in sweep.values() for level, value in zip(levels, values)
           if level >= -12 and not math.isnan(value)]
    zoom.set_xlim(-12.5, 0.5)
    zoom.set_ylim(min(top) - 3, max(top) + 3)
    zoom.tick_params(labelsize=7)
    zoom.grid(True, alpha=0.4)
    axes.plot([], [], marker="v", color="0.5", markeredgecolor="black", linestyle="none",
              label="largest stable input")
    axes.set_xlabel("input level (dBFS, 0 dBFS = 0.6 V differential peak)")
    axes.set_ylabel("SNDR in 2 MHz (dB)")
    axes.set_title(f"SNDR against input level, {SIGNAL_HZ / 1e6:g} MHz tone, {SHORT_POINTS} points")
    axes.set_xlim(-62, 2)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, path)
    plt.close(figure)


def plot_spectrum(plt, bits, frequency, sndr_db, path, label):
    figure, axes = new_figure(plt, label)
    hertz, level = spectrum_dbfs(spectrum.levels(bits, LONG_POINTS))
    axes.semilogx(hertz[1:] / 1e6, level[1:], linewidth=0.6, color=COLOURS["tt"])
    axes.axvspan(hertz[1] / 1e6, spectrum.BAND_HZ / 1e6, color="tab:green", alpha=0.12,
                 label=f"signal band, {spectrum.BAND_HZ / 1e6:g} MHz")
    axes.axvline(spectrum.BAND_HZ / 1e6, color="tab:green", linewidth=1)
    axes.set_xlim(hertz[1] / 1e6, spectrum.FS_HZ / 2e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBFS, Hann window)")
    axes.set_title(f"Output spectrum at tt, -6 dBFS at {frequency / 1e6:.4f} MHz, {LONG_POINTS} points")
    axes.text(0.03, 0.95, f"SNDR {sndr_db:.1f} dB (noise seed {SEED})", transform=axes.transAxes, ha="left", va="top",
              fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path)
    plt.close(figure)


def plot_alias(plt, curves, path, label):
    figure, axes = new_figure(plt, label)
    for corner, sides in curves.items():
        for side, style in (("above", "-"), ("below", "--")):
            offsets, values = sides[side]
            axes.plot(np.array(offsets) / 1e6, values, marker="o", markersize=3, linestyle=style,
                      color=COLOURS[corner], label=f"{corner}, fs {'+' if side == 'above' else '-'} f")
    axes.axhline(ALIAS_LIMIT_DB, color="red", linestyle=":", label=f"limit {ALIAS_LIMIT_DB:g} dB")
    axes.axhline(ALIAS_STRETCH_DB, color="0.4", linestyle=":", label=f"stretch {ALIAS_STRETCH_DB:g} dB")
    axes.set_xlabel("offset f of the tone from fs = 256 MHz (MHz)")
    axes.set_ylabel("alias rejection (dB)")
    axes.set_title(f"Alias rejection near fs, -6 dBFS tones, {SHORT_POINTS} points")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from the model.")
    parser.add_argument("--params", default=DEFAULT_PATTERN,
                        help="parameter files, with {corner} for the corner (default: the sign-off run's)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "curves_work"))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel model runs, at most {MAX_JOBS}")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise CurvesError(f"--jobs must be 1 to {MAX_JOBS}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = time.time()

    # check every parameter file before the first run
    files = parameter_files(arguments.params)
    label = source_label(arguments.params, files)
    for corner, (path, code) in files.items():
        print(f"curves: {corner}, TRIM code {code}, {path}", flush=True)
    os.makedirs(arguments.out, exist_ok=True)
    build(arguments.workdir)

    # collect the runs
    short_tone = spectrum.coherent_frequency(SIGNAL_HZ, points=SHORT_POINTS)
    long_tone = spectrum.coherent_frequency(SIGNAL_HZ, points=LONG_POINTS)
    sweep_tasks = {}
    for corner, (path, code) in files.items():
        for level in LEVELS_DBFS:
            sweep_tasks[(corner, level)] = {"params": path, "code": code, "mode": "sine", "points": SHORT_POINTS,
                                            "amplitude": amplitude_v(level), "frequency": short_tone}
    tone_tasks = {}
    for corner, (path, code) in files.items():
        common = {"params": path, "code": code, "amplitude": amplitude_v(TONE_LEVEL_DBFS)}
        for offset in ALIAS_OFFSETS_HZ:
            in_band, below, above = alias_points(offset, SHORT_POINTS)
            tone_tasks[(corner, offset, "in_band")] = dict(common, mode="sine", points=SHORT_POINTS, frequency=in_band)
            tone_tasks[(corner, offset, "below")] = dict(common, mode="alias", points=SHORT_POINTS, frequency=below)
            tone_tasks[(corner, offset, "above")] = dict(common, mode="alias", points=SHORT_POINTS, frequency=above)
        # The figure at fs + 1 MHz uses 65536 points, as the sign-off bench does.
        tone_tasks[(corner, "long", "in_band")] = dict(common, mode="sine", points=LONG_POINTS, frequency=long_tone)
        tone_tasks[(corner, "long", "above")] = dict(common, mode="alias", points=LONG_POINTS,
                                                     frequency=spectrum.alias_frequency(long_tone, side=1))

    # run the longest first to keep both processes busy to the end
    print(f"curves: {len(sweep_tasks)} level points and {len(tone_tasks)} alias runs "
          f"on {arguments.jobs} processes", flush=True)
    tasks = {("tone",) + key: task for key, task in tone_tasks.items()}
    tasks.update({("sweep",) + key: task for key, task in sweep_tasks.items()})
    tasks = dict(sorted(tasks.items(), key=lambda item: -item[1]["points"]))

    def describe(key, task, bits):
        return describe_sndr(key[1:], task, bits) if key[0] == "sweep" else describe_tone(key[1:], task, bits)

    results = run_all(tasks, arguments.workdir, arguments.jobs, describe)

    # plot SNDR against level
    sweep = {}
    stable = {}
    for corner in files:
        values = [results[("sweep", corner, level)]["sndr_db"] for level in LEVELS_DBFS]
        sweep[corner] = (list(LEVELS_DBFS), values)
        stable[corner] = largest_stable_level(LEVELS_DBFS, values)
    print(f"curves: {STABLE_RULE}", flush=True)
    plot_sndr(plt, sweep, stable, os.path.join(arguments.out, "sndr_vs_level.png"), label)

    # plot the spectrum at tt
    tt_long = results[("tone", "tt", "long", "in_band")]
    tt_sndr = spectrum.sndr(tt_long["bits"], long_tone)["sndr_db"]
    plot_spectrum(plt, tt_long["bits"], long_tone, tt_sndr, os.path.join(arguments.out, "spectrum.png"), label)

    # plot alias rejection near fs
    curves = {}
    for corner in files:
        curves[corner] = {}
        for side in ("below", "above"):
            values = [rejection_db(results[("tone", corner, offset, "in_band")]["amplitude"],
                                   results[("tone", corner, offset, side)]["amplitude"])
                      for offset in ALIAS_OFFSETS_HZ]
            curves[corner][side] = (ALIAS_OFFSETS_HZ, values)
    plot_alias(plt, curves, os.path.join(arguments.out, "alias_rejection.png"), label)

    # print the figures
    print("curves: figures plotted", flush=True)
    print(f"source = {label}")
    print(f"spectrum_sndr_db_tt = {tt_sndr:.2f}")
    for corner in files:
        levels, values = sweep[corner]
        peak = int(np.nanargmax(values))
        level, collapsed = stable[corner]
        long_rejection = rejection_db(results[("tone", corner, "long", "in_band")]["amplitude"],
                                      results[("tone", corner, "long", "above")]["amplitude"])
        print(f"sndr_peak_db_{corner} = {values[peak]:.2f}")
        print(f"sndr_peak_level_dbfs_{corner} = {levels[peak]:g}")
        print(f"sndr_at_minus6_dbfs_{corner} = {values[levels.index(-6)]:.2f}")
        print(f"largest_stable_dbfs_{corner} = {level:g}")
        if not collapsed:
            print(f"curves: {corner} did not collapse up to {levels[-1]:g} dBFS, the top of the sweep")
        print(f"alias_rejection_fs_plus_1mhz_db_{corner} = {long_rejection:.2f}")
    print(f"total_time_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (CurvesError, ModelError, MeasureError, spectrum.MeasureError, OSError) as error:
        print(f"curves: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
