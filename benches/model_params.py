#!/usr/bin/env python3
"""Model parameters from block simulations at one corner"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bitstream import MeasureError  # noqa: E402
from measure.fits import (  # noqa: E402
    FS_HZ,
    check_phase_order,
    code_bits,
    decision_delays,
    event_delays,
    first_crossing,
    fit_output_impedance,
    interleaved,
    next_bracket,
    output_limit,
    pick_code,
)

DECKS = os.path.join(ROOT, "benches", "model")
PERIOD = 1 / FS_HZ
BANDWIDTH_HZ = 2e6
CODES = range(8)
GROUPS = ("rsc_lpf", "gmc_integrator", "offsets", "noise", "clocks")

EPS_POINTS = 41
EPS_SPAN = 50e-3
OUT_POINTS = 49
OUT_SPAN = 0.6

NAMES = (
    ["r_in", "r_tap", "r_short", "r_phi2"]
    + [f"c_p_{code}" for code in CODES]
    + [f"c1_{code}" for code in CODES]
    + [f"c_t_{code}" for code in CODES]
    + ["r_e"]
    + [f"c_i_{code}" for code in CODES]
    + ["c_out", "eps_span"]
    + [f"i_eps_{k}" for k in range(EPS_POINTS)]
    + ["out_span"]
    + [f"i_out_{k}" for k in range(OUT_POINTS)]
    + ["v_os_int", "v_os_q", "noise_density"]
    + ["t_clkq", "t_decision", "t_phi1_rise", "t_phi1_fall", "t_phi2_rise", "t_phi2_fall"]
)

# Plausible ranges, wide enough for every corner and mismatch sample. They are kept
# loose on the integrator's load, because a shorted R_E must reach the model rather
# than stop the run: the fit then reads R_E as the trim switches alone and moves the
# fixed C_I units into c_out.
RANGES = {
    "r_in": (10e3, 40e3),
    "r_tap": (2e3, 10e3),
    "r_short": (10, 2e3),
    "c_p": (8e-12, 30e-12),
    "c1": (100e-15, 400e-15),
    "c_t": (1e-15, 150e-15),
    "r_phi2": (50, 3e3),
    "r_e": (0, 20e3),
    "c_i": (10e-15, 20e-12),
    "c_out": (10e-15, 10e-12),
    "eps_span": (EPS_SPAN, EPS_SPAN),
    "i_eps": (-5e-3, 5e-3),
    "out_span": (OUT_SPAN, OUT_SPAN),
    "i_out": (-5e-3, 5e-3),
    "v_os_int": (-20e-3, 20e-3),
    "v_os_q": (-40e-3, 40e-3),
    "noise_density": (5e-9, 200e-9),
    "t_clkq": (0, PERIOD),
    "t_decision": (10e-12, PERIOD / 2),
    "t_phi1_rise": (0, PERIOD),
    "t_phi1_fall": (0, PERIOD),
    "t_phi2_rise": (0, PERIOD),
    "t_phi2_fall": (PERIOD, 2 * PERIOD),
}

TABLE = re.compile(r"^i_(eps|out)_\d+$")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


class Corner:
    """The corner's files and settings from the command bench's environment."""

    def __init__(self, workdir):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise MeasureError("not set: " + ", ".join(missing))
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.trim = int(os.environ.get("SIGNOFF_TRIM") or 3)
        self.sample = os.environ.get("SIGNOFF_SEED") or None
        self.workdir = os.path.abspath(workdir)
        os.makedirs(self.workdir, exist_ok=True)
        spiceinit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(spiceinit):
            raise MeasureError(f"no kit .spiceinit at {spiceinit}")
        shutil.copy(spiceinit, os.path.join(self.workdir, ".spiceinit"))

    def path(self, name):
        return os.path.join(self.workdir, name)


def render(template, values):
    """Deck text with every @NAME@ replaced."""
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def run_deck(corner, name, text):
    """Run one deck in batch and return the figures it printed."""
    deck = corner.path(name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck],
        cwd=corner.workdir,
        env=environment,
        capture_output=True,
        text=True,
    )
    with open(corner.path(name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
    failure = re.search(
        r"(simulation\(s\) aborted|doAnalyses: .*|Error: .*|no such vector.*|Timestep too small.*)",
        result.stdout + result.stderr,
        re.IGNORECASE,
    )
    if failure:
        raise MeasureError(f"{name}: {failure.group(0).strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def deck_values(corner, code, **extra):
    bits = code_bits(code, corner.vdd)
    values = {
        "HEADER": corner.header,
        "NETLIST": corner.netlist,
        "VDD": corner.vdd,
        "PERIOD": PERIOD,
        "TRIM0": bits[0],
        "TRIM1": bits[1],
        "TRIM2": bits[2],
    }
    values.update(extra)
    return values


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{deck}: {name} was not printed")
    return figures[name]


def read_vectors(path, count, complex_values=False):
    """Scale and vectors of a wrdata file, each vector as one array."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {os.path.basename(path)}")
    data = np.loadtxt(path, ndmin=2)
    width = 3 if complex_values else 2
    if data.shape[0] < 2 or data.shape[1] != width * count:
        raise MeasureError(f"{os.path.basename(path)} holds {data.shape} values, not {count} vectors")
    scale = data[:, 0]
    vectors = []
    for k in range(count):
        if complex_values:
            vectors.append(data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2])
        else:
            vectors.append(data[:, 2 * k + 1])
    return (scale, *vectors)


def agree(name, first, second, tolerance):
    """Mean of two sides, which must agree within a relative tolerance."""
    if abs(first - second) > tolerance * max(abs(first), abs(second)):
        raise MeasureError(f"{name}: the two sides read {first:.4e} and {second:.4e}")
    return 0.5 * (first + second)


# front end
def measure_rsc_lpf(corner, code):
    result = {}
    figures = run_deck(corner, "rsc_dc", render("rsc_dc.sp", deck_values(corner, code)))
    result["r_in"] = agree("r_in", figure(figures, "r_in_p", "rsc_dc"), figure(figures, "r_in_n", "rsc_dc"), 0.01)
    result["r_tap"] = agree("r_tap", figure(figures, "r_tap_p", "rsc_dc"), figure(figures, "r_tap_n", "rsc_dc"), 0.02)
    result["r_short"] = agree(
        "r_short", figure(figures, "r_short_p", "rsc_dc"), figure(figures, "r_short_n", "rsc_dc"), 0.1
    )

    # C1, C_T and the phi2 path at every code
    figures = run_deck(corner, "rsc_codes", render("rsc_codes.sp", deck_values(corner, code)))
    r_phi2 = {}
    for k in CODES:
        c_off = {side: figure(figures, f"c_off_{side}_{k}", "rsc_codes") for side in "pn"}
        c1 = {side: figure(figures, f"c1_{side}_{k}", "rsc_codes") for side in "pn"}
        c_on = {side: figure(figures, f"c_on_{side}_{k}", "rsc_codes") for side in "pn"}
        result[f"c1_{k}"] = agree(f"c1_{k}", c1["p"], c1["n"], 0.02)
        result[f"c_t_{k}"] = agree(
            f"c_t_{k}", c_on["p"] - c_off["p"] - c1["p"], c_on["n"] - c_off["n"] - c1["n"], 0.2
        )
        r_phi2[k] = max(figure(figures, f"r_vrefn_{k}", "rsc_codes"), figure(figures, f"r_vrefp_{k}", "rsc_codes"))
    steps = np.diff([result[f"c1_{k}"] for k in CODES])
    if np.any(steps <= 0):
        raise MeasureError("C1 does not grow with every code")

    # eps with the integrator attached
    figures = run_deck(
        corner, "rsc_eps", render("rsc_eps.sp", deck_values(corner, code, EPS_FREQUENCY="10e6"))
    )
    for k in CODES:
        result[f"c_p_{k}"] = agree(
            f"c_p_{k}", figure(figures, f"c_p_p_{k}", "rsc_eps"), figure(figures, f"c_p_n_{k}", "rsc_eps"), 0.02
        )
    return result, {"r_phi2": r_phi2}


# integrator
def current_tables(corner, code):
    """The integrator's output current against eps and against its own differential output."""
    eps_step = 2 * EPS_SPAN / (EPS_POINTS - 1)
    out_step = 2 * OUT_SPAN / (OUT_POINTS - 1)
    values = deck_values(corner, code, PREFIX="gmc_dc", EPS_SPAN=EPS_SPAN + eps_step, EPS_STEP=eps_step,
                         OUT_SPAN=OUT_SPAN + out_step, OUT_STEP=out_step)
    figures = run_deck(corner, "gmc_dc", render("gmc_dc.sp", values))
    balance = figure(figures, "balance_v", "gmc_dc")

    # currents relative to the balance, where the table is zero
    _, v_eps, i_eps = read_vectors(corner.path("gmc_dc_eps.dat"), 2)
    grid = np.linspace(-EPS_SPAN, EPS_SPAN, EPS_POINTS)
    eps_table = np.interp(balance + grid, v_eps, i_eps) - np.interp(balance, v_eps, i_eps)
    _, v_out, i_out = read_vectors(corner.path("gmc_dc_out.dat"), 2)
    grid = np.linspace(-OUT_SPAN, OUT_SPAN, OUT_POINTS)
    out_table = np.interp(grid, v_out, i_out) - np.interp(0.0, v_out, i_out)
    if np.any(np.diff(eps_table) <= 0) or np.any(np.diff(out_table) >= 0):
        raise MeasureError("gmc_dc: the current tables are not monotonic")

    # small-signal figures at the balance, for the checks and the log
    middle = EPS_POINTS // 2
    gm = (eps_table[middle + 1] - eps_table[middle - 1]) / (2 * eps_step)
    middle = OUT_POINTS // 2
    r_o = -2 * out_step / (out_table[middle + 1] - out_table[middle - 1])
    result = {"eps_span": EPS_SPAN, "out_span": OUT_SPAN}
    result.update({f"i_eps_{k}": value for k, value in enumerate(eps_table)})
    result.update({f"i_out_{k}": value for k, value in enumerate(out_table)})
    return result, gm, r_o


def measure_gmc_integrator(corner, code):
    result, gm, r_o = current_tables(corner, code)
    print(f"model_params: gm {gm * 1e3:.4f} mS, r_o {r_o / 1e3:.2f} kohm at the balance")

    values = deck_values(
        corner,
        code,
        PREFIX="gmc",
        SPAN=3e-3,
        STEP=10e-6,
        POINTS=10,
        F_START=1e4,
        F_STOP=3e9,
    )
    figures = run_deck(corner, "gmc_transfer", render("gmc_transfer.sp", values))
    balance = figure(figures, "balance_v", "gmc_transfer")

    # large-signal transfer
    vin, vod, vcm_out = read_vectors(corner.path("gmc_transfer.dat"), 2)
    if abs(np.interp(first_crossing(vin, vod), vin, vcm_out) - 0.35) > 0.1:
        raise MeasureError("gmc_transfer: the output common mode is lost at the balance")
    gain, _ = output_limit(vin, vod)
    print(f"model_params: balance {balance * 1e3:.4f} mV, DC gain {20 * math.log10(gain):.2f} dB")
    # Each deck draws its own mismatch, so a sample's gain differs between the decks by up to 20%.
    tolerance = 0.4 if corner.sample else 0.15
    if abs(gm * r_o / gain - 1) > tolerance:
        raise MeasureError(f"gm*r_o = {gm * r_o:.1f} from the tables disagrees with the swept gain {gain:.1f}")

    # output impedance at every code
    fits = {}
    for k in CODES:
        frequency, z_diff = read_vectors(corner.path(f"gmc_impedance_{k}"), 1, complex_values=True)
        fit = fit_output_impedance(frequency, z_diff / 2)
        print(
            f"model_params: code {k} fit r_o {fit['r_o']:.4g} r_e {fit['r_e']:.4g} "
            f"c_i {fit['c_i']:.4g} c_out {fit['c_out']:.4g}, worst error {fit['error'] * 100:.1f}%"
        )
        if fit["error"] > 0.15:
            raise MeasureError(f"output impedance fit at code {k} misses by {fit['error'] * 100:.0f}%")
        result[f"c_i_{k}"] = fit["c_i"]
        fits[k] = fit
    steps = np.diff([result[f"c_i_{k}"] for k in CODES])
    if np.any(steps <= 0):
        raise MeasureError("C_I does not grow with every code")
    return result, {"fits": fits}


# offsets
QUANTIZER_LEVELS = 16
QUANTIZER_WARMUP = 2
QUANTIZER_RANGE = 40e-3
QUANTIZER_RESOLUTION = 30e-6
QUANTIZER_TSTEP = "20p"


def quantizer_decisions(corner, code, levels, run):
    """BIT after each clocked decision, for one input level a clock."""
    order = [levels[k] for k in interleaved(len(levels))]
    inputs = [order[0]] * QUANTIZER_WARMUP + order
    points = [f"0 {inputs[0]:.9g}"]
    for k in range(1, len(inputs)):
        change = 0.5e-9 + (k - 0.25) * PERIOD
        points.append(f"{change:.6e} {inputs[k - 1]:.9g} {change + 100e-12:.6e} {inputs[k]:.9g}")
    stop = 0.5e-9 + len(inputs) * PERIOD
    prefix = f"offset_quantizer_{run}"
    values = deck_values(corner, code, PREFIX=prefix, LEVELS=" ".join(points), STOP=f"{stop:.6e}", TSTEP=QUANTIZER_TSTEP)
    run_deck(corner, prefix, render("offset_quantizer.sp", values))
    time_axis, bit = read_vectors(corner.path(prefix + ".dat"), 1)
    reads = 0.5e-9 + (np.arange(QUANTIZER_WARMUP, len(inputs)) + 0.9) * PERIOD
    sampled = np.interp(reads, time_axis, bit)
    if np.any((sampled > 0.1 * corner.vdd) & (sampled < 0.9 * corner.vdd)):
        raise MeasureError(f"{prefix}: BIT is not settled when read")
    return np.array(order), (sampled > 0.5 * corner.vdd).astype(float)


def measure_offsets(corner, code):
    result = {}
    run_deck(corner, "offset_integrator", render("offset_integrator.sp", deck_values(corner, code, PREFIX="offset")))
    vin, vod, vcm_out = read_vectors(corner.path("offset_fine.dat"), 2)
    if vod[0] >= 0 or vod[-1] <= 0:
        raise MeasureError("offset_integrator: no crossing within the fine sweep")
    result["v_os_int"] = first_crossing(vin, vod)
    if abs(np.interp(result["v_os_int"], vin, vcm_out) - 0.35) > 0.1:
        raise MeasureError("offset_integrator: the CMFB lost the outputs")

    # narrow the quantizer's threshold with staircases of clocked decisions
    low, high = -QUANTIZER_RANGE, QUANTIZER_RANGE
    run = 0
    while high - low > QUANTIZER_RESOLUTION:
        if run == 5:
            raise MeasureError("quantizer threshold does not narrow")
        levels = np.linspace(low, high, QUANTIZER_LEVELS)
        order, decisions = quantizer_decisions(corner, code, levels, run)
        low, high = next_bracket(order, decisions)
        print(f"model_params: quantizer run {run} brackets {low * 1e3:.4f} to {high * 1e3:.4f} mV")
        run += 1
    result["v_os_q"] = 0.5 * (low + high)
    return result, {}


# noise
def measure_noise(corner, code):
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        text = handle.read()
    trim = corner.path("trim_code.inc")
    bits = code_bits(code, corner.vdd)
    with open(trim, "w") as handle:
        handle.write("* trim code %d\n" % code)
        for bit, value in enumerate(bits):
            handle.write(f"Vtrim{bit} TRIM{bit} 0 {value}\n")
    include = "$ROOT/benches/trim.inc"
    if include not in text or ".control" not in text:
        raise MeasureError("benches/noise.sp no longer has the trim include or a .control block")
    text = text.replace(include, trim).replace("$ROOT", ROOT)
    title, rest = text.split("\n", 1)
    text = f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{rest}"
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    figures = run_deck(corner, "noise", text)
    total_uv = figure(figures, "input_uvrms", "noise")
    print(f"model_params: in-band input noise {total_uv:.2f} uVrms at code {code}")
    return {"noise_density": total_uv * 1e-6 / math.sqrt(BANDWIDTH_HZ)}, {}


# clock phases and decision
def measure_clocks(corner, code):
    periods, first = 6, 3
    stop = 1e-9 + (first + periods + 1.5) * PERIOD
    # The quantizer's offset reaches about 15 mV in mismatch samples, and this deck draws its own
    # sample, so the alternating input must clear it by a wide margin for BIT to toggle.
    values = deck_values(corner, code, PREFIX="phases", DECISION_INPUT=40e-3, STOP=f"{stop:.6e}")
    run_deck(corner, "phases", render("phases.sp", values))
    time_axis, clk, phi1, phi2, clkq, bit = read_vectors(corner.path("phases.dat"), 5)
    vdd = corner.vdd
    result = {
        "t_clkq": event_delays(time_axis, clk, clkq, vdd, True, first, periods),
        "t_phi1_rise": event_delays(time_axis, clk, phi1, vdd, True, first, periods),
        "t_phi1_fall": event_delays(time_axis, clk, phi1, vdd, False, first, periods),
        "t_phi2_rise": event_delays(time_axis, clk, phi2, vdd, True, first, periods),
        "t_phi2_fall": event_delays(time_axis, clk, phi2, vdd, False, first, periods),
    }
    rise, fall = decision_delays(time_axis, clkq, bit, vdd, first, periods)
    print(f"model_params: decision for 40 mV {rise * 1e12:.1f} ps rising, {fall * 1e12:.1f} ps falling")
    result["t_decision"] = 0.5 * (rise + fall)
    check_phase_order(result, PERIOD)

    # Give phi2's fall from the edge that opened its period, as the model reads it.
    result["t_phi2_fall"] += PERIOD
    return result, {}


MEASURES = {
    "rsc_lpf": measure_rsc_lpf,
    "gmc_integrator": measure_gmc_integrator,
    "offsets": measure_offsets,
    "noise": measure_noise,
    "clocks": measure_clocks,
}


def check_range(name, value):
    key = re.sub(r"_\d+$", "", name)
    low, high = RANGES[key]
    if not math.isfinite(value) or not low <= value <= high:
        raise MeasureError(f"{name} = {value:.4e} lies outside {low:.3g} to {high:.3g}")


def extract(workdir, groups=None, code=None):
    """Simulate the chosen groups at the corner of the environment.

    Returns the parameters, plus "code" and, with the front end, "rc_product".
    The code is picked from the front end's C1 when that group runs, else it is
    the given code or SIGNOFF_TRIM.
    """
    groups = list(GROUPS if groups is None else groups)
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise MeasureError("unknown group " + ", ".join(unknown))
    corner = Corner(workdir)
    code = corner.trim if code is None else code
    parameters, details = {}, {}
    for group in GROUPS:
        if group not in groups:
            continue
        start = time.time()
        values, extra = MEASURES[group](corner, code)
        details.update(extra)
        if group == "rsc_lpf":
            c1 = {k: values[f"c1_{k}"] for k in CODES}
            code, product = pick_code(values["r_in"], c1)
            values["r_phi2"] = extra["r_phi2"][code]
            parameters["rc_product"] = product
        if group == "gmc_integrator":
            values["r_e"] = extra["fits"][code]["r_e"]
            values["c_out"] = extra["fits"][code]["c_out"]
        for name in sorted(values, key=NAMES.index):
            check_range(name, values[name])
            if not TABLE.match(name):
                print(f"{name} = {values[name]:.6g}", flush=True)
        parameters.update(values)
        print(f"model_params: group {group} took {time.time() - start:.1f} s", flush=True)
    parameters["code"] = code
    return parameters


def write_params(parameters, path):
    """Write the parameter file, which must hold every name."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise MeasureError("parameters missing: " + ", ".join(missing))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    with open(path, "w") as handle:
        handle.write(f"# model parameters at corner {corner}, TRIM code {parameters['code']}\n")
        for name in NAMES:
            handle.write(f"{name} {parameters[name]:.6e}\n")


def main():
    parser = argparse.ArgumentParser(description="Simulate the blocks and write the model's parameter file.")
    parser.add_argument("--out", help="parameter file to write (needs every group)")
    parser.add_argument("--groups", help="comma-separated groups: " + ", ".join(GROUPS))
    parser.add_argument("--workdir", help="folder for the decks (default: $SIGNOFF_DIR/model_params)")
    parser.add_argument("--code", type=int, help="TRIM code where the front end is not simulated")
    arguments = parser.parse_args()

    workdir = arguments.workdir or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "model_params")
    groups = arguments.groups.split(",") if arguments.groups else None
    start = time.time()
    try:
        parameters = extract(workdir, groups, arguments.code)
        if arguments.out:
            write_params(parameters, arguments.out)
    except MeasureError as error:
        print(f"model_params: FAILED: {error}", flush=True)
        return 1
    print(f"code = {parameters['code']}")
    if "rc_product" in parameters:
        print(f"rc_product = {parameters['rc_product']:.6g}")
    print(f"model_params: done in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
