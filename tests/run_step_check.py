#!/usr/bin/env python3
"""Check the load step measurement against known waveforms."""

import pathlib
import re
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURES = ("undershoot_mv", "overshoot_mv", "settle_load_us", "settle_unload_us")
TOLERANCE = {"mv": 1.0, "us": 0.03}

# expected figures, or None where the measurement must refuse the input
EXPECTED = {
    "step_dip_first": (200, 160, 3.889, 4.8),
    "step_dip_second": (200, 160, 4.895, 5.8),
    "step_decoys": (60, 50, 1.6, 5.5),
    "step_unsettled": (100, 40, 18.5, 20.5),
    "step_truncated": None,
    "step_misnamed": None,
}


def measure(deck):
    """Run one deck and return the figures that it printed as numbers."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def check(name, expected):
    deck = CASES / f"{name}.sp"
    if not deck.exists():
        return [f"{deck} is missing"]
    found = measure(deck)
    if expected is None:
        return [f"{figure} = {found[figure]} printed for an input that must be refused" for figure in found]
    misses = []
    for figure, value in zip(FIGURES, expected):
        tolerance = TOLERANCE[figure.rsplit("_", 1)[1]]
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
    print(f"{len(EXPECTED) - failed} of {len(EXPECTED)} step measurement cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
