"""Fits for the model's block parameters"""

import math

import numpy as np

from measure.bitstream import MeasureError, crossings

FS_HZ = 256e6


def finite_arrays(*columns):
    """Columns as float arrays of one length, all finite, or MeasureError."""
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("columns differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("column holds a value that is not finite")
    return arrays


def linear_slope(x, y):
    """Least-squares slope of y over x."""
    x, y = finite_arrays(x, y)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("a slope needs two distinct points")
    slope, _ = np.polyfit(x, y, 1)
    return float(slope)


def first_crossing(x, y, level=0.0):
    """First x at which y passes through level, by linear interpolation."""
    x, y = finite_arrays(x, y)
    shifted = y - level
    exact = np.nonzero(shifted == 0)[0]
    change = np.nonzero(np.sign(shifted[:-1]) * np.sign(shifted[1:]) < 0)[0]
    candidates = []
    if len(exact):
        candidates.append(float(x[exact[0]]))
    if len(change):
        k = change[0]
        fraction = shifted[k] / (shifted[k] - shifted[k + 1])
        candidates.append(float(x[k] + fraction * (x[k + 1] - x[k])))
    if not candidates:
        raise MeasureError(f"no crossing of {level}")
    return min(candidates) if x[-1] >= x[0] else max(candidates)


def output_limit(vin, vout, fraction=0.5):
    """Largest |vout| on each side of the balance before the incremental gain
    falls to fraction of its value at the balance. Returns (gain, limit), the
    limit being the smaller of the two sides."""
    vin, vout = finite_arrays(vin, vout)
    if len(vin) < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("transfer sweep must rise and hold five points")
    middle = 0.5 * (vin[1:] + vin[:-1])
    gain = np.diff(vout) / np.diff(vin)
    level = 0.5 * (vout[1:] + vout[:-1])
    balance = first_crossing(vin, vout)
    gain_zero = float(np.interp(balance, middle, gain))
    if gain_zero <= 0:
        raise MeasureError("transfer does not rise through the balance")
    limits = []
    for side in (1, -1):
        index = np.nonzero((side * (middle - balance) > 0) & (gain < fraction * gain_zero))[0]
        if len(index) == 0:
            raise MeasureError("transfer does not limit within the sweep")
        k = index[0] if side > 0 else index[-1]
        limits.append(abs(level[k]))
    return gain_zero, min(limits)


def side_admittance(z_diff):
    """Admittance of one side from the differential impedance."""
    return 2.0 / np.asarray(z_diff, dtype=complex)


def output_admittance(frequency, r_o, r_e, c_i, c_out):
    """Y = 1/r_o + 1/(r_e + 1/(jwC_I)) + jw c_out of one integrator output."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1.0 / r_o + s * c_i / (1.0 + s * c_i * r_e) + s * c_out


def fit_output_impedance(frequency, z_side, tau_range=(1e-13, 1e-6)):
    """Fit Z = r_o || (r_e + 1/(jwC_I)) || 1/(jw c_out) to one output's impedance.

    For a trial tau = r_e*C_I the admittance is linear in 1/r_o, C_I and c_out,
    so those come from a weighted least-squares solve and tau from a search on
    its logarithm. Returns r_o, r_e, c_i, c_out and the worst relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_side = np.asarray(z_side, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z_side.shape or len(frequency) < 8:
        raise MeasureError("impedance fit needs eight points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_side))):
        raise MeasureError("impedance holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.abs(z_side) == 0):
        raise MeasureError("impedance fit needs positive frequencies and nonzero impedance")
    y = 1.0 / z_side
    s = 2j * math.pi * frequency
    weight = 1.0 / np.abs(y)

    def solve(tau):
        basis = np.stack([np.ones_like(s), s / (1.0 + s * tau), s], axis=1) * weight[:, None]
        target = y * weight
        matrix = np.concatenate([basis.real, basis.imag])
        vector = np.concatenate([target.real, target.imag])
        values, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        model = np.stack([np.ones_like(s), s / (1.0 + s * tau), s], axis=1) @ values
        return values, float(np.sum(np.abs((model - y) * weight) ** 2))

    # scan tau on a coarse grid, then narrow by golden section
    low, high = (math.log(value) for value in tau_range)
    grid = np.linspace(low, high, 121)
    costs = [solve(math.exp(value))[1] for value in grid]
    k = int(np.argmin(costs))
    a, b = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if solve(math.exp(c))[1] < solve(math.exp(d))[1]:
            b = d
        else:
            a = c
    tau = math.exp(0.5 * (a + b))
    (conductance, c_i, c_out), _ = solve(tau)
    if conductance <= 0 or c_i <= 0 or c_out <= 0:
        raise MeasureError(
            f"impedance fit is not physical: G {conductance:.3e} S, C_I {c_i:.3e} F, c_out {c_out:.3e} F"
        )
    r_o, r_e = 1.0 / conductance, tau / c_i
    model = output_admittance(frequency, r_o, r_e, c_i, c_out)
    error = float(np.max(np.abs(model - y) / np.abs(y)))
    return {"r_o": r_o, "r_e": r_e, "c_i": c_i, "c_out": c_out, "error": error}


def pick_code(r_in, c1_by_code, fs=FS_HZ):
    """The TRIM code whose r_in*C1*fs is nearest to 1, and that product.
    On a tie the lower code wins."""
    if not c1_by_code:
        raise MeasureError("no C1 values to pick a code from")
    best = None
    for code in sorted(c1_by_code):
        product = r_in * c1_by_code[code] * fs
        if not math.isfinite(product) or product <= 0:
            raise MeasureError(f"RC product at code {code} is {product}")
        if best is None or abs(product - 1) < abs(best[1] - 1):
            best = (code, product)
    return best


def code_bits(code, vdd):
    """Gate voltages of TRIM0, TRIM1 and TRIM2 for a code."""
    if code not in range(8):
        raise MeasureError(f"trim code {code} is not 0 to 7")
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


def next_bracket(levels, decisions):
    """Narrow a threshold bracket from decisions at known input levels.

    Decisions are 1 above the threshold. Returns (low, high): the highest level
    that decided 0 below the lowest that decided 1. Where the decisions overlap
    (noise or memory near the threshold), the bracket spans the whole overlap.
    """
    levels, decisions = finite_arrays(levels, decisions)
    if len(levels) == 0:
        raise MeasureError("no decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    zeros = levels[decisions == 0]
    ones = levels[decisions == 1]
    if len(zeros) == 0 or len(ones) == 0:
        raise MeasureError("the threshold lies outside the levels")
    low, high = zeros.max(), ones.min()
    if low > high:
        low, high = ones.min(), zeros.max()
    return float(low), float(high)


def interleaved(count):
    """Visiting order of count levels, far apart from one step to the next."""
    bits = max(1, (count - 1).bit_length())
    order = []
    for k in range(1 << bits):
        value = int(format(k, f"0{bits}b")[::-1], 2)
        if value < count:
            order.append(value)
    return order


def event_delays(time, clock, signal, vdd, rising, first, periods):
    """Mean delay of a signal's edges from the CLK rising edge that opens each period.

    Periods first .. first+periods-1 (counting rising CLK edges from 0) are read,
    and each must hold exactly one edge of the signal in the given direction.
    """
    time, clock, signal = finite_arrays(time, clock, signal)
    edges = crossings(time, clock, 0.5 * vdd, rising=True)
    if len(edges) < first + periods + 1:
        raise MeasureError("clock has too few rising edges")
    events = crossings(time, signal, 0.5 * vdd, rising=rising)
    delays = []
    for k in range(first, first + periods):
        inside = events[(events >= edges[k]) & (events < edges[k + 1])]
        if len(inside) != 1:
            raise MeasureError(f"period {k} holds {len(inside)} edges")
        delays.append(inside[0] - edges[k])
    return float(np.mean(delays))


def decision_delays(time, clkq, bit, vdd, first, periods):
    """Mean delay from CLKQ rising to BIT crossing half the supply, for rising
    and for falling BIT. BIT must change at every decision read."""
    time, clkq, bit = finite_arrays(time, clkq, bit)
    starts = crossings(time, clkq, 0.5 * vdd, rising=True)
    if len(starts) < first + periods + 1:
        raise MeasureError("CLKQ has too few rising edges")
    rises = crossings(time, bit, 0.5 * vdd, rising=True)
    falls = crossings(time, bit, 0.5 * vdd, rising=False)
    delays = {"rise": [], "fall": []}
    for k in range(first, first + periods):
        window = (starts[k], starts[k + 1])
        up = rises[(rises >= window[0]) & (rises < window[1])]
        down = falls[(falls >= window[0]) & (falls < window[1])]
        if len(up) + len(down) != 1:
            raise MeasureError(f"BIT changes {len(up) + len(down)} times after CLKQ edge {k}")
        if len(up):
            delays["rise"].append(up[0] - starts[k])
        else:
            delays["fall"].append(down[0] - starts[k])
    if not delays["rise"] or not delays["fall"]:
        raise MeasureError("decisions must go both ways")
    return float(np.mean(delays["rise"])), float(np.mean(delays["fall"]))


def check_phase_order(phases, period):
    """Raise unless the phases follow each other within one period as the
    clock generator intends."""
    order = ["t_phi2_fall", "t_phi1_rise", "t_phi1_fall", "t_phi2_rise"]
    values = [phases[name] for name in order]
    if values[0] <= 0 or values[-1] >= period:
        raise MeasureError("a phase lies outside its period")
    for earlier, later, a, b in zip(order, order[1:], values, values[1:]):
        if b <= a:
            raise MeasureError(f"{later} ({b:.3e} s) does not follow {earlier} ({a:.3e} s)")
    if not phases["t_phi2_fall"] < phases["t_clkq"] < phases["t_phi2_rise"]:
        raise MeasureError("CLKQ does not rise between phi2 falling and phi2 rising")
    if phases["t_clkq"] + phases["t_decision"] >= phases["t_phi2_rise"]:
        raise MeasureError("BIT settles after phi2 rises")
