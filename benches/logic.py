#!/usr/bin/env python3
"""Self-test logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = "rtl/self_test.sv"
MODEL = "model/modulator_model.sv"
RANDOM = "model/model_random.sv"
BENCH = "benches/self_test_tb.sv"
PARAMS = "tests/cases/model_params_typical.txt"
OFFSETS = ("v_os_int", "v_os_q")
TIME_LIMIT_S = 600
FAILED_RUN = 9999


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def give_up(reason):
    progress(reason)
    print(f"failures = {FAILED_RUN}")
    print("checks = 0")
    sys.exit(1)


def run(command, work, log_name):
    progress(" ".join(command))
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        give_up(f"{command[0]} ran past {TIME_LIMIT_S} s")
    except OSError as error:
        give_up(f"{command[0]} could not start: {error}")
    text = result.stdout + result.stderr
    (work / log_name).write_text(text)
    if result.returncode != 0:
        for line in text.splitlines()[-20:]:
            progress(line)
        give_up(f"{command[0]} exited with {result.returncode}, log in {work / log_name}")
    return text


def zero_offsets(work):
    """Copy the typical parameters with both offsets at zero."""
    lines = (ROOT / PARAMS).read_text().splitlines()
    found = set()
    for number, line in enumerate(lines):
        words = line.split("#")[0].split()
        if words and words[0] in OFFSETS:
            lines[number] = f"{words[0]} 0"
            found.add(words[0])
    missing = set(OFFSETS) - found
    if missing:
        give_up(f"{PARAMS} has no {', '.join(sorted(missing))}")
    path = work / "model_params_zero_offset.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_part(work, name, model_part, sources, arguments):
    """Compile and run one part of the bench and return its failures and checks."""
    image = f"self_test_tb_{name}.vvp"
    run(["iverilog", "-g2012", "-s", "self_test_tb", f"-Pself_test_tb.MODEL_PART={model_part}", "-o", image]
        + [str(ROOT / source) for source in sources], work, f"compile_{name}.log")
    text = run(["vvp", "-n", image] + arguments, work, f"simulation_{name}.log")
    for line in text.splitlines():
        if line.startswith("check "):
            progress(line)

    failures = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    if len(failures) != 1 or len(checks) != 1:
        give_up(f"the {name} part ended without its summary")
    failed_lines = len(re.findall(r"^check \d+ .*: FAILED", text, re.MULTILINE))
    if failed_lines != int(failures[0]):
        give_up(f"the {name} part reports {failures[0]} failures but {failed_lines} checks failed")
    progress(f"{name} part: {failures[0]} of {checks[0]} checks failed")
    return int(failures[0]), int(checks[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_work")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Check the inputs
    for name in (LOGIC, RANDOM, MODEL, BENCH, PARAMS):
        if not (ROOT / name).is_file():
            give_up(f"{name} is missing")
    params = zero_offsets(work)

    # Run the pattern part, then the model part
    progress("pattern source")
    pattern_failures, pattern_checks = run_part(work, "pattern", 0, [LOGIC, BENCH], [])
    progress("model in test mode")
    model_failures, model_checks = run_part(work, "model", 1, [LOGIC, RANDOM, MODEL, BENCH],
                                            [f"+params={params}", "+seed=1"])

    print(f"failures = {pattern_failures + model_failures}")
    print(f"checks = {pattern_checks + model_checks}")


if __name__ == "__main__":
    main()
