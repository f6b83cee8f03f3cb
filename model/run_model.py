"""Build and run the modulator's real-number model"""

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
import uuid

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import spectrum  # noqa: E402

MODEL_SOURCES = [
    os.path.join(ROOT, "model", "model_random.sv"),
    os.path.join(ROOT, "model", "modulator_model.sv"),
    os.path.join(ROOT, "model", "model_tb.sv"),
]
SELF_TEST_SOURCE = os.path.join(ROOT, "rtl", "self_test.sv")
MODES = ("sine", "dc", "alias", "test")
SIMULATORS = ("verilator", "icarus")
FULL_SCALE_V = 0.6
STEPS = 64
VERILATOR_FLAGS = ["--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
                   "--top-module", "model_tb"]


class ModelError(Exception):
    pass


def sources():
    self_test = os.environ.get("MODEL_SELF_TEST", SELF_TEST_SOURCE)
    return MODEL_SOURCES + [self_test]


def tool(name):
    """Path of a simulator's program, which must be installed."""
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def build(workdir, simulator="verilator"):
    """Compile the model and its testbench once for each set of sources and simulator."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    digest = hashlib.sha256(simulator.encode())
    for path in sources():
        try:
            with open(path, "rb") as handle:
                digest.update(path.encode() + b"\0" + handle.read())
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from error
    name = f"model_{simulator}_{digest.hexdigest()[:16]}"
    image = os.path.join(workdir, name + (".vvp" if simulator == "icarus" else ""))
    if os.path.exists(image):
        return image

    # Compile to a private name and rename, so that parallel runs never see half a file.
    partial = f"{image}.{uuid.uuid4().hex}"
    if simulator == "icarus":
        command = [tool("iverilog"), "-g2012", "-o", partial] + sources()
    else:
        folder = os.path.join(workdir, f"{name}.{uuid.uuid4().hex}.obj")
        command = [tool("verilator")] + VERILATOR_FLAGS + ["--Mdir", folder, "-o", partial] + sources()
    result = subprocess.run(command, capture_output=True, text=True)
    if simulator == "verilator" and result.returncode == 0:
        shutil.rmtree(folder, ignore_errors=True)
    if result.returncode != 0 or not os.path.exists(partial):
        raise ModelError(f"{simulator} build failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    os.replace(partial, image)
    return image


def simulate(params_file, workdir, mode, clocks, **options):
    """Run the model and return its bits, one for each clock after settle."""
    return run(params_file, workdir, mode, clocks, **options)[0]


def run(
    params_file,
    workdir,
    mode,
    clocks,
    amplitude=0.0,
    frequency=0.0,
    trim=3,
    seed=1,
    jitter_ps=0.0,
    jitter_seed=1,
    settle=0,
    steps=STEPS,
    simulator="verilator",
    timeout=1800,
):
    """Run the model and return its bits and the simulator's log."""
    if mode not in MODES:
        raise ModelError(f"unknown mode {mode}")
    if not os.path.isfile(params_file):
        raise ModelError(f"no parameter file {params_file}")
    image = build(workdir, simulator)
    bits_path = os.path.join(workdir, f"bits_{mode}_{uuid.uuid4().hex[:12]}.txt")
    arguments = [
        f"+params={os.path.abspath(params_file)}",
        f"+mode={mode}",
        f"+clocks={int(clocks)}",
        f"+settle={int(settle)}",
        f"+amplitude={amplitude!r}",
        f"+frequency={frequency!r}",
        f"+trim={int(trim)}",
        f"+seed={int(seed)}",
        f"+steps={int(steps)}",
        f"+jitter_ps={jitter_ps!r}",
        f"+jitter_seed={int(jitter_seed)}",
        f"+bits={bits_path}",
    ]
    if simulator == "icarus":
        command = [tool("vvp"), "-n", image] + arguments
    else:
        command = [image] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"model run exceeded {timeout} s") from error
    log = result.stdout + result.stderr
    failed = result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper()
    try:
        if failed:
            raise ModelError(f"model run failed ({result.returncode}):\n{log}")
        try:
            bits = spectrum.read_bits(bits_path)
        except spectrum.MeasureError as error:
            raise ModelError(f"model wrote no usable bits: {error}\n{log}") from error
    finally:
        if os.path.exists(bits_path):
            os.remove(bits_path)
    if bits.size != clocks:
        raise ModelError(f"model wrote {bits.size} bits, expected {clocks}")
    return bits, log


def self_test_result(log):
    """Read the self-test logic's PASS, DONE and ONES from the testbench's last line."""
    match = None
    for line in log.splitlines():
        found = re.search(r"pass = (\d+), done = (\d+), ones = (\d+)", line)
        if found:
            match = found
    if match is None:
        raise ModelError("the model run printed no self-test result")
    passed, done, ones = (int(group) for group in match.groups())
    return {"pass": passed, "done": done, "ones": ones}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "model"))
    parser.add_argument("--mode", choices=MODES, default="sine")
    parser.add_argument("--clocks", type=int, default=spectrum.POINTS)
    parser.add_argument("--settle", type=int, default=1024)
    parser.add_argument("--amplitude", type=float, default=0.3, help="differential V, peak for a tone")
    parser.add_argument("--frequency", type=float, default=1e6, help="Hz, made coherent for a tone")
    parser.add_argument("--trim", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jitter-ps", type=float, default=0.0)
    parser.add_argument("--jitter-seed", type=int, default=1)
    parser.add_argument("--steps", type=int, default=STEPS, help="integration steps a clock period")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    arguments = parser.parse_args()

    frequency = arguments.frequency
    if arguments.mode in ("sine", "alias") and arguments.clocks >= spectrum.POINTS:
        if frequency < spectrum.FS_HZ / 2:
            frequency = spectrum.coherent_frequency(frequency)
        else:
            offset = spectrum.coherent_frequency(abs(frequency - spectrum.FS_HZ))
            frequency = spectrum.FS_HZ + np.sign(frequency - spectrum.FS_HZ) * offset

    print(f"run_model: {arguments.mode}, {arguments.clocks} clocks after {arguments.settle}, "
          f"trim {arguments.trim}, {arguments.simulator}, {arguments.params}", flush=True)
    start = time.time()
    bits, log = run(
        arguments.params,
        arguments.workdir,
        arguments.mode,
        arguments.clocks,
        amplitude=arguments.amplitude,
        frequency=frequency,
        trim=arguments.trim,
        seed=arguments.seed,
        jitter_ps=arguments.jitter_ps,
        jitter_seed=arguments.jitter_seed,
        settle=arguments.settle,
        steps=arguments.steps,
        simulator=arguments.simulator,
    )
    print(f"run_model: {bits.size} bits in {time.time() - start:.1f} s", flush=True)
    print(f"density = {bits.mean():.6f}")
    print(f"ones = {int(bits.sum())}")
    if arguments.mode == "test":
        result = self_test_result(log)
        print(f"pass = {result['pass']}")
        print(f"done = {result['done']}")
        print(f"logic_ones = {result['ones']}")

    if arguments.mode in ("sine", "alias") and bits.size >= spectrum.POINTS:
        if arguments.mode == "sine":
            figures = spectrum.sndr(bits, frequency)
            print(f"frequency_hz = {frequency:.6g}")
            print(f"sndr_db = {figures['sndr_db']:.2f}")
            print(f"snr_db = {figures['snr_db']:.2f}")
            if figures["distortion"] > 0:
                print(f"thd_db = {figures['thd_db']:.2f}")
            print(f"amplitude_v = {figures['amplitude'] * FULL_SCALE_V:.5f}")
        else:
            image = spectrum.tone_amplitude(bits, frequency)
            print(f"frequency_hz = {frequency:.6g}")
            print(f"image_v = {image * FULL_SCALE_V:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, spectrum.MeasureError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
