#!/usr/bin/env python3
# Crossing figures as tables

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def figures(log):
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                number = float(match.group(2))
            except ValueError:
                continue
            printed.setdefault(match.group(1), []).append(number)

    # Show a figure that a search printed many times as its range.
    values = {}
    for name, numbers in printed.items():
        if min(numbers) == max(numbers):
            values[name] = f"{numbers[0]:.5g}"
        else:
            values[name] = f"{min(numbers):.5g} to {max(numbers):.5g}"
    return values


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings/spec")
    if not root.is_dir():
        print(f"crossings: no runs in {root}")
        return 1

    # take benches and corners in the configuration's order
    config = tomllib.loads(CONFIG.read_text())
    benches = [bench["name"] for bench in config["bench"]]
    corners = [corner["name"] for corner in config["corner"]]

    status = 0
    for bench in benches:
        runs = [path for path in (root / bench).glob("*") if (path / "run.log").is_file()]
        runs.sort(key=lambda path: (next((index for index, corner in enumerate(corners)
                                          if path.name.startswith(corner)), len(corners)), path.name))
        if not runs:
            print(f"crossings: {bench} has no run")
            status = 1
            continue

        # collect each run's printed figures
        columns = [(run.name.replace("_temp_", " at "), figures(run / "run.log")) for run in runs]
        names = []
        for _, values in columns:
            names += [name for name in values if name not in names]

        # print one table a bench
        print(f"\n{bench}\n")
        print("| figure | " + " | ".join(title for title, _ in columns) + " |")
        print("|---|" + "---|" * len(columns))
        for name in names:
            cells = [values.get(name, "not printed") for _, values in columns]
            print(f"| {name} | " + " | ".join(cells) + " |")
    return status


if __name__ == "__main__":
    sys.exit(main())
