"""Tests of the model parameter fits"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bitstream import MeasureError  # noqa: E402
from measure.fits import (  # noqa: E402
    check_phase_order,
    code_bits,
    decision_delays,
    event_delays,
    first_crossing,
    fit_output_impedance,
    interleaved,
    linear_slope,
    next_bracket,
    output_admittance,
    output_limit,
    pick_code,
)

PERIOD = 1 / 256e6
VDD = 1.2

# integrator output near its typical values
R_O, R_E, C_I, C_OUT = 73e3, 1.8e3, 3.4e-12, 165e-15


def frequencies():
    return np.logspace(4, math.log10(3e9), 56)


def test_impedance_fit_returns_known_elements():
    print("fit a synthetic output impedance with known elements")
    frequency = frequencies()
    z = 1 / output_admittance(frequency, R_O, R_E, C_I, C_OUT)
    fit = fit_output_impedance(frequency, z)
    print({name: f"{value:.4g}" for name, value in fit.items()})
    assert fit["r_o"] == pytest.approx(R_O, rel=1e-3)
    assert fit["r_e"] == pytest.approx(R_E, rel=1e-3)
    assert fit["c_i"] == pytest.approx(C_I, rel=1e-3)
    assert fit["c_out"] == pytest.approx(C_OUT, rel=1e-3)
    assert fit["error"] < 1e-3


def test_impedance_fit_tells_halved_elements_apart():
    print("halve R_E and C_out in turn; the fit must follow each")
    frequency = frequencies()
    for r_e, c_out in ((R_E / 2, C_OUT), (R_E, C_OUT / 2)):
        fit = fit_output_impedance(frequency, 1 / output_admittance(frequency, R_O, r_e, C_I, c_out))
        assert fit["r_e"] == pytest.approx(r_e, rel=1e-2)
        assert fit["c_out"] == pytest.approx(c_out, rel=1e-2)


def test_impedance_fit_sees_a_shorted_r_e():
    print("R_E shorted must read as a small R_E, not fail")
    frequency = frequencies()
    fit = fit_output_impedance(frequency, 1 / output_admittance(frequency, R_O, 1.0, C_I, C_OUT))
    print(f"r_e {fit['r_e']:.3g} ohm")
    assert fit["r_e"] < 50
    assert fit["c_i"] + fit["c_out"] == pytest.approx(C_I + C_OUT, rel=1e-2)


def test_impedance_fit_with_noise():
    print("1% noise on the impedance moves each element by a few percent at most")
    frequency = frequencies()
    generator = np.random.default_rng(3)
    z = 1 / output_admittance(frequency, R_O, R_E, C_I, C_OUT)
    z = z * (1 + 0.01 * (generator.normal(size=z.size) + 1j * generator.normal(size=z.size)))
    fit = fit_output_impedance(frequency, z)
    for name, value in (("r_o", R_O), ("r_e", R_E), ("c_i", C_I), ("c_out", C_OUT)):
        assert fit[name] == pytest.approx(value, rel=0.05)


def test_impedance_fit_rejects_bad_input():
    print("short, garbled or mismatched impedance data must fail")
    frequency = frequencies()
    z = 1 / output_admittance(frequency, R_O, R_E, C_I, C_OUT)
    with pytest.raises(MeasureError):
        fit_output_impedance(frequency[:4], z[:4])
    with pytest.raises(MeasureError):
        fit_output_impedance(frequency, z[:-1])
    garbled = z.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        fit_output_impedance(frequency, garbled)
    with pytest.raises(MeasureError):
        fit_output_impedance(frequency, -z)


def test_slope_and_crossing():
    print("slope and crossing of a line with known values, both signs")
    x = np.linspace(-2e-3, 2e-3, 5)
    assert linear_slope(x, 3.7e-3 * x + 1e-6) == pytest.approx(3.7e-3)
    assert linear_slope(x, -3.7e-3 * x) == pytest.approx(-3.7e-3)
    assert first_crossing(x, 250 * (x - 0.3e-3)) == pytest.approx(0.3e-3)
    assert first_crossing(x, -250 * (x + 0.3e-3)) == pytest.approx(-0.3e-3)
    with pytest.raises(MeasureError):
        first_crossing(x, x + 1)
    with pytest.raises(MeasureError):
        linear_slope([1.0], [2.0])
    with pytest.raises(MeasureError):
        linear_slope([1.0, 2.0, float("nan")], [1.0, 2.0, 3.0])


def test_output_limit_of_a_tanh():
    print("tanh transfer: the gain halves where tanh' = 1/2, at 0.707 of the limit")
    vin = np.linspace(-3e-3, 3e-3, 601)
    limit, gain = 0.3, 270.0
    vout = limit * np.tanh(gain * (vin - 0.2e-3) / limit)
    measured_gain, swing = output_limit(vin, vout)
    expected = limit * math.sqrt(0.5)
    print(f"gain {measured_gain:.1f}, limit {swing:.4f} V against {expected:.4f} V")
    assert measured_gain == pytest.approx(gain, rel=0.01)
    assert swing == pytest.approx(expected, rel=0.02)


def test_output_limit_takes_the_smaller_side():
    print("a transfer that limits at 0.2 V on one side and 0.4 V on the other, both ways round")
    vin = np.linspace(-3e-3, 3e-3, 601)
    for low, high in ((0.2, 0.4), (0.4, 0.2)):
        vout = np.where(vin > 0, high * np.tanh(270 * vin / high), low * np.tanh(270 * vin / low))
        _, swing = output_limit(vin, vout)
        assert swing == pytest.approx(0.2 * math.sqrt(0.5), rel=0.02)


def test_output_limit_fails_without_limiting():
    print("a linear transfer never limits and must fail")
    vin = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(MeasureError):
        output_limit(vin, 270 * vin)
    with pytest.raises(MeasureError):
        output_limit(vin, -270 * vin)
    with pytest.raises(MeasureError):
        output_limit(vin[::-1], 270 * vin[::-1])


def test_pick_code_nearest_to_one():
    print("codes scale C1 by (13 + code)/16; the product nearest 1 wins")
    c1 = {code: 195e-15 * (13 + code) / 16 for code in range(8)}
    assert pick_code(20e3, c1) == (3, pytest.approx(20e3 * 195e-15 * 256e6))
    assert pick_code(20e3 * 1.21, c1)[0] == 0
    assert pick_code(20e3 * 0.81, c1)[0] == 7
    reversed_c1 = {code: c1[7 - code] for code in range(8)}
    assert pick_code(20e3 * 0.81, reversed_c1)[0] == 0
    with pytest.raises(MeasureError):
        pick_code(20e3, {})
    with pytest.raises(MeasureError):
        pick_code(20e3, {0: float("nan")})


def test_code_bits():
    print("code 5 sets TRIM0 and TRIM2")
    assert code_bits(5, VDD) == [VDD, 0, VDD]
    assert code_bits(2, VDD) == [0, VDD, 0]
    with pytest.raises(MeasureError):
        code_bits(8, VDD)


def test_bracket_narrows_on_the_threshold():
    print("decisions at sixteen levels around a threshold of 1.23 mV, visited interleaved")
    levels = np.linspace(-40e-3, 40e-3, 16)[interleaved(16)]
    decisions = (levels > 1.23e-3).astype(float)
    low, high = next_bracket(levels, decisions)
    assert low < 1.23e-3 < high
    assert high - low == pytest.approx(80e-3 / 15)
    low, high = next_bracket(levels, (levels > -1.23e-3).astype(float))
    assert low < -1.23e-3 < high


def test_bracket_spans_an_overlap():
    print("a 1 below a 0 near the threshold widens the bracket over both")
    levels = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    decisions = np.array([0, 1, 0, 1, 1])
    assert next_bracket(levels, decisions) == (-1.0, 0.0)


def test_bracket_rejects_a_threshold_outside():
    print("all decisions alike, or garbled, must fail")
    levels = np.linspace(-1, 1, 5)
    with pytest.raises(MeasureError):
        next_bracket(levels, np.ones(5))
    with pytest.raises(MeasureError):
        next_bracket(levels, np.array([0, 0, 0.5, 1, 1]))
    with pytest.raises(MeasureError):
        next_bracket([], [])


def test_interleaved_visits_every_level_once():
    for count in (5, 12, 16):
        order = interleaved(count)
        assert sorted(order) == list(range(count))
        assert abs(order[1] - order[0]) >= count // 2


def square(time, start, high_from, high_to, period):
    phase = np.mod(time - start - high_from, period)
    return np.where(phase < high_to - high_from, VDD, 0.0)


def clock_waves(time):
    """CLK rising at 1 ns + k*Ts, and the phases at known delays after it."""
    clk = square(time, 1e-9, 0, PERIOD / 2, PERIOD)
    phi1 = square(time, 1e-9, 0.66e-9, 2.27e-9, PERIOD)
    phi2 = square(time, 1e-9, 2.49e-9, PERIOD + 0.31e-9, PERIOD)
    clkq = square(time, 1e-9, 0.54e-9, 2.4e-9, PERIOD)
    bit = square(time, 1e-9 + 0.54e-9 + 0.33e-9, 0, PERIOD, 2 * PERIOD)
    return clk, phi1, phi2, clkq, bit


def test_phase_delays_from_known_waves():
    print("phases at known delays after each rising CLK edge")
    time = np.arange(0, 12 * PERIOD, 1e-12)
    clk, phi1, phi2, clkq, bit = clock_waves(time)
    phases = {
        "t_clkq": event_delays(time, clk, clkq, VDD, True, 3, 6),
        "t_phi1_rise": event_delays(time, clk, phi1, VDD, True, 3, 6),
        "t_phi1_fall": event_delays(time, clk, phi1, VDD, False, 3, 6),
        "t_phi2_rise": event_delays(time, clk, phi2, VDD, True, 3, 6),
        "t_phi2_fall": event_delays(time, clk, phi2, VDD, False, 3, 6),
    }
    expected = {
        "t_clkq": 0.54e-9,
        "t_phi1_rise": 0.66e-9,
        "t_phi1_fall": 2.27e-9,
        "t_phi2_rise": 2.49e-9,
        "t_phi2_fall": 0.31e-9,
    }
    for name, value in expected.items():
        assert phases[name] == pytest.approx(value, abs=2e-12), name
    rise, fall = decision_delays(time, clkq, bit, VDD, 3, 6)
    assert rise == pytest.approx(0.33e-9, abs=2e-12)
    assert fall == pytest.approx(0.33e-9, abs=2e-12)
    phases["t_decision"] = rise
    check_phase_order(phases, PERIOD)


def test_decision_delays_tell_the_polarities_apart():
    print("BIT rising 0.30 ns and falling 0.45 ns after CLKQ, read both ways round")
    time = np.arange(0, 12 * PERIOD, 1e-12)
    clkq = square(time, 1e-9, 0.54e-9, 2.4e-9, PERIOD)
    start = 1e-9 + 0.54e-9
    for up, down in ((0.30e-9, 0.45e-9), (0.45e-9, 0.30e-9)):
        phase = np.mod(time - start, 2 * PERIOD)
        bit = np.where((phase >= up) & (phase < PERIOD + down), VDD, 0.0)
        rise, fall = decision_delays(time, clkq, bit, VDD, 3, 6)
        assert rise == pytest.approx(up, abs=2e-12)
        assert fall == pytest.approx(down, abs=2e-12)


def test_phases_fail_on_a_missing_edge():
    print("a phi2 that stops toggling, or a stuck BIT, must fail")
    time = np.arange(0, 12 * PERIOD, 1e-12)
    clk, phi1, phi2, clkq, bit = clock_waves(time)
    with pytest.raises(MeasureError):
        event_delays(time, clk, np.zeros_like(time), VDD, True, 3, 6)
    with pytest.raises(MeasureError):
        decision_delays(time, clkq, np.full_like(time, VDD), VDD, 3, 6)
    with pytest.raises(MeasureError):
        event_delays(time, clk, phi2, VDD, True, 3, 20)


def test_phase_order_rejects_swapped_phases():
    print("phi1 and phi2 edges swapped must fail")
    good = {
        "t_clkq": 0.54e-9,
        "t_decision": 0.33e-9,
        "t_phi1_rise": 0.66e-9,
        "t_phi1_fall": 2.27e-9,
        "t_phi2_rise": 2.49e-9,
        "t_phi2_fall": 0.31e-9,
    }
    check_phase_order(good, PERIOD)
    swapped = dict(good, t_phi1_fall=2.49e-9, t_phi2_rise=2.27e-9)
    with pytest.raises(MeasureError):
        check_phase_order(swapped, PERIOD)
    late = dict(good, t_decision=2.0e-9)
    with pytest.raises(MeasureError):
        check_phase_order(late, PERIOD)
