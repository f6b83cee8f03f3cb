"""Self-test count on the model with the logic, one mismatch sample"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure.bitstream import MeasureError  # noqa: E402
from model.run_model import ModelError, run, self_test_result  # noqa: E402
import model_params  # noqa: E402

# TEST rises 4 clocks in, then 2 synchroniser clocks, 2048 waiting and 4096 counted
CLOCKS = 4 + 2 + 2048 + 4096 + 16
SEED = 1


def main():
    folder = os.environ["SIGNOFF_DIR"]
    sample = os.environ.get("SIGNOFF_SEED") or "none"

    # take this sample's parameters, offsets included, from its block simulations
    print(f"selftest: block simulations, mismatch sample {sample}", flush=True)
    params = model_params.extract(os.path.join(folder, "params"))
    code = params["code"]
    params_file = os.path.join(folder, "params.txt")
    model_params.write_params(params, params_file)
    print(f"code = {code}")

    # hold TRIM at the calibrated code, then raise TEST
    print(f"selftest: model in test mode at code {code}", flush=True)
    _, log = run(params_file, os.path.join(folder, "model"), "test", CLOCKS, trim=code, seed=SEED)
    result = self_test_result(log)
    if not result["done"]:
        raise ModelError("the self-test logic did not finish its count")
    print(f"ones = {result['ones']}")
    print(f"pass = {result['pass']}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, OSError, KeyError) as error:
        print(f"selftest: {error}")
        sys.exit(1)
