"""Model against transistors over the same 200 clocks"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure.bitstream import MeasureError, ones_density, read_columns, sample_bits  # noqa: E402
from model.run_model import simulate  # noqa: E402
import model_params  # noqa: E402

CLOCKS = 200
FULL_SCALE = 0.6
INPUTS = {"zero": 0.0, "positive": 0.25, "negative": -0.25}


def transistor_density(folder, name, fraction, code):
    """Run the whole modulator at a DC input and return its ones density over the first CLOCKS."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    with open(os.path.join(ROOT, "benches/agree/modulator_dc.sp")) as handle:
        deck = handle.read()
    for token, value in (("@HEADER@", os.environ["SIGNOFF_HEADER"]), ("@NETLIST@", os.environ["SIGNOFF_NETLIST"]),
                         ("@ROOT@", ROOT), ("@OFFSET@", repr(fraction * FULL_SCALE / 2)),
                         ("@CODE@", str(code)), ("@CLOCKS@", str(CLOCKS))):
        deck = deck.replace(token, value)
    with open(os.path.join(folder, "dc.sp"), "w") as handle:
        handle.write(deck)

    print(f"agree: transistors at {fraction:+.2f} of full scale", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "dc.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed for the {name} input, see {folder}/dc.log")

    table = read_columns(os.path.join(folder, "agree_dc.dat"), 4)
    _, bits = sample_bits(table[:, 0], table[:, 3], table[:, 1], edge="rising")
    if len(bits) < CLOCKS:
        raise MeasureError(f"the {name} run gave {len(bits)} clocks, not {CLOCKS}")
    return ones_density(bits[:CLOCKS])


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # take the model's parameters from this corner's blocks
    print("agree: block simulations for the model", flush=True)
    # The transistors' transient carries no device noise, so the model runs without its own.
    groups = [group for group in model_params.GROUPS if group != "noise"]
    params = model_params.extract(os.path.join(folder, "params"), groups)
    params["noise_density"] = 0.0
    code = params["code"]
    print(f"code = {code}")
    params_file = os.path.join(folder, "params_noiseless.txt")
    model_params.write_params(params, params_file)

    # run the three transistor decks side by side
    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        jobs = {name: pool.submit(transistor_density, os.path.join(folder, name), name, fraction, code)
                for name, fraction in INPUTS.items()}
        transistors = {name: job.result() for name, job in jobs.items()}

    # run the model from the same state
    for name, fraction in INPUTS.items():
        print(f"agree: model at {fraction:+.2f} of full scale", flush=True)
        bits = simulate(params_file, os.path.join(folder, "model"), mode="dc", clocks=CLOCKS,
                        amplitude=fraction * FULL_SCALE, trim=code, seed=1)
        model = ones_density(bits[:CLOCKS])
        print(f"density_transistors_{name} = {transistors[name]:.4f}")
        print(f"density_model_{name} = {model:.4f}")
        print(f"density_error_{name} = {abs(model - transistors[name]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, RuntimeError) as error:
        print(f"agree: {error}")
        sys.exit(1)
