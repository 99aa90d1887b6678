#!/usr/bin/env python3
"""Loop gain measurement check"""

import pathlib
import re
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# expected phase margin (deg) and crossover (kHz), from the analytic loop gain
KNOWN = {
    "loop_two_pole": (51.676, 160.126),
    "loop_worst_first": (20.573, 38.924),
    "loop_worst_last": (56.359, 3258.273),
}
MUST_FAIL = ["loop_no_crossing", "loop_positive", "loop_reversed", "loop_no_current"]

PM_TOLERANCE_DEG = 0.5
UGF_TOLERANCE = 0.01


def run(name):
    deck = CASES / f"{name}.sp"
    if not deck.exists():
        return None, f"{deck.name} is missing"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr, None


def figures(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)", text)]


def check_known(name, pm_expected, ugf_expected):
    text, problem = run(name)
    if problem:
        return problem
    if re.search(r"(?m)^Error", text):
        return "ngspice reported an error"
    pm, ugf = figures(text, "pm_deg"), figures(text, "ugf_khz")
    if len(pm) != 1 or len(ugf) != 1:
        return f"expected one pm_deg and one ugf_khz, got {pm} and {ugf}"
    if abs(pm[0] - pm_expected) > PM_TOLERANCE_DEG:
        return f"pm_deg {pm[0]:.3f}, expected {pm_expected:.3f}"
    if abs(ugf[0] / ugf_expected - 1) > UGF_TOLERANCE:
        return f"ugf_khz {ugf[0]:.3f}, expected {ugf_expected:.3f}"
    return None


def check_fails(name):
    text, problem = run(name)
    if problem:
        return problem
    errors = re.search(r"(?m)^Error", text)
    pm = figures(text, "pm_deg")
    if any(value > 0 for value in pm):
        return f"printed a margin of {pm} for a loop that has none"
    if not errors and pm != [0.0]:
        return "neither an ngspice error nor a margin of 0 was printed"
    return None


def main():
    misses = 0
    for name, (pm, ugf) in KNOWN.items():
        print(f"{name}: expecting {pm} deg at {ugf} kHz ... ", end="", flush=True)
        miss = check_known(name, pm, ugf)
        print(f"MISS ({miss})" if miss else "ok")
        misses += bool(miss)
    for name in MUST_FAIL:
        print(f"{name}: expecting a failure ... ", end="", flush=True)
        miss = check_fails(name)
        print(f"MISS ({miss})" if miss else "ok")
        misses += bool(miss)
    total = len(KNOWN) + len(MUST_FAIL)
    print(f"{total - misses} of {total} cases passed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
