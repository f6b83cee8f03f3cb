"""Loop bench figures from the bitstream and the clock phases; with argument dc, the loop_dc bench's density"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.bitstream import (  # noqa: E402
    MeasureError,
    bitstream_sinad,
    crossings,
    ones_density,
    read_columns,
    sample_bits,
)
from measure.settling import plate_settling  # noqa: E402


def read_params(path, names=("fin_hz", "settle_clocks")):
    params = {}
    try:
        with open(path) as handle:
            for line in handle:
                if line.strip():
                    name, value = line.split()
                    params[name] = float(value)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    for name in names:
        if name not in params:
            raise MeasureError(f"{path}: no {name}")
    return params


def edges(time, wave, vdd, rising):
    return crossings(time, wave, 0.5 * vdd, rising)


def phase_figures(table, vdd):
    """Non-overlap gap, BIT's margin to phi2 and BIT moves under SELP or SELN."""
    time = table[:, 0]
    bit, phi1, phi2, selp, seln = (table[:, k] for k in (1, 5, 7, 9, 11))

    phi1_fall = edges(time, phi1, vdd, rising=False)
    phi1_rise = edges(time, phi1, vdd, rising=True)
    phi2_rise = edges(time, phi2, vdd, rising=True)
    phi2_fall = edges(time, phi2, vdd, rising=False)
    if min(len(phi1_fall), len(phi1_rise), len(phi2_rise), len(phi2_fall)) < 10:
        raise MeasureError("phi1 or phi2 does not switch")

    gaps = []
    for fall in phi1_fall:
        later = phi2_rise[phi2_rise > fall]
        if len(later):
            gaps.append(later[0] - fall)
    for fall in phi2_fall:
        later = phi1_rise[phi1_rise > fall]
        if len(later):
            gaps.append(later[0] - fall)

    moves = np.concatenate([edges(time, bit, vdd, True), edges(time, bit, vdd, False)])
    if len(moves) == 0:
        raise MeasureError("BIT never moves")
    margins = []
    for move in moves:
        later = phi2_rise[phi2_rise > move]
        if len(later):
            margins.append(later[0] - move)
    selected = np.maximum(np.interp(moves, time, selp), np.interp(moves, time, seln))
    return min(gaps), min(margins), int(np.sum(selected > 0.1 * vdd))


def main_sine():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    params = read_params(os.path.join(folder, "loop.params"))
    settle = int(params["settle_clocks"])

    print("loop_post: reading the sine run", flush=True)
    sine = read_columns(os.path.join(folder, "loop_sine.dat"), 12)
    vdd = sine[:, 3].max()
    _, bits = sample_bits(sine[:, 0], sine[:, 3], sine[:, 1], edge="rising")
    _, early = sample_bits(sine[:, 0], sine[:, 3], sine[:, 1])
    count = min(len(bits), len(early))
    late = int(np.sum(bits[settle:count] != early[settle:count]))
    bits = bits[settle:]
    sinad, fit = bitstream_sinad(bits, params["fin_hz"])
    print(f"sine_clocks = {len(bits)}")
    print(f"sine_amplitude_fs = {fit['amplitude']:.4f}")
    print(f"sinad_db = {sinad:.2f}")
    # Decisions that settled after the falling edge, which a reader on that edge would miss.
    print(f"late_decisions = {late}")

    gap, margin, moves = phase_figures(sine, vdd)
    print(f"gap_ps = {gap * 1e12:.1f}")
    print(f"bit_margin_ns = {margin * 1e9:.3f}")
    print(f"bit_moves_under_select = {moves}")

    print("loop_post: reading the C1 plates", flush=True)
    plates = read_columns(os.path.join(folder, "loop_plates.dat"), 14)
    time = plates[:, 0]
    phi2, selp, seln, vrefp, vrefn, bottom_p, bottom_n = (plates[:, k] for k in range(1, 14, 2))
    error_one, error_zero = plate_settling(time, phi2, selp, seln, (bottom_p, bottom_n), (vrefp, vrefn), vdd)
    print(f"phi2_settle_one_mv = {error_one * 1e3:.3f}")
    print(f"phi2_settle_zero_mv = {error_zero * 1e3:.3f}")


def main_dc():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    settle = int(read_params(os.path.join(folder, "loop.params"), ("settle_clocks",))["settle_clocks"])
    print("loop_post: reading the DC run", flush=True)
    dc = read_columns(os.path.join(folder, "loop_dc.dat"), 4)
    _, dc_bits = sample_bits(dc[:, 0], dc[:, 3], dc[:, 1], edge="rising")
    print(f"density_positive = {ones_density(dc_bits[settle:]):.4f}")


def main(arguments):
    if arguments == []:
        main_sine()
    elif arguments == ["dc"]:
        main_dc()
    else:
        raise MeasureError(f"unknown arguments {arguments}: give none for the sine run or 'dc' for the DC run")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
