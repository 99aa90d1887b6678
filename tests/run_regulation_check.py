#!/usr/bin/env python3
"""Check the output and load regulation measurement against known regulators."""

import pathlib
import re
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURES = ("vout_max_v", "vout_min_v", "load_mv_per_ma")
TOLERANCE = (1e-5, 1e-5, 0.005)

# expected figures, or None where the measurement must refuse the input
EXPECTED = {
    "regulation_droop_first": (1.407, 1.388, 1.2),
    "regulation_rise_last": (1.417, 1.397, 1.5),
    "regulation_short_sweep": None,
    "regulation_missing_output": None,
}


def measure(deck):
    """Run one deck; return its figures and whether ngspice reported an error."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found, bool(re.search(r"(?m)^\s*Error", text))


def check(name, expected):
    deck = CASES / f"{name}.sp"
    if not deck.exists():
        return [f"{deck} is missing"]
    found, error = measure(deck)
    if expected is None:
        return [] if error else ["the input was not refused with an error"]
    if error:
        return ["ngspice reported an error on a good input"]
    misses = []
    for figure, value, tolerance in zip(FIGURES, expected, TOLERANCE):
        if figure not in found:
            misses.append(f"{figure} not printed")
        elif abs(found[figure] - value) > tolerance:
            misses.append(f"{figure} = {found[figure]}, expected {value} +/- {tolerance}")
    return misses


def main():
    failed = 0
    for name, expected in EXPECTED.items():
        print(f"{name} ...", flush=True)
        try:
            misses = check(name, expected)
        except (OSError, subprocess.SubprocessError) as error:
            misses = [f"ngspice did not run: {error}"]
        for miss in misses:
            print(f"  MISS {miss}")
        print(f"  {'FAIL' if misses else 'ok'}", flush=True)
        failed += bool(misses)
    print(f"{len(EXPECTED) - failed} of {len(EXPECTED)} regulation measurement cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
