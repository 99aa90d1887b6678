#!/usr/bin/env python3
"""Loop gain measurement check"""

import sys

from deckcheck import figures, has_error, report, run_deck

# expected phase margin (deg) and crossover (kHz), from the analytic loop gain
KNOWN = {
    "loop_two_pole": (51.676, 160.126),
    "loop_worst_first": (20.573, 38.924),
    "loop_worst_last": (56.359, 3258.273),
}
MUST_FAIL = ["loop_no_crossing", "loop_positive", "loop_reversed", "loop_no_current"]

PM_TOLERANCE_DEG = 0.5
UGF_TOLERANCE = 0.01


def check_known(name, pm_expected, ugf_expected):
    text, problem = run_deck(name)
    if problem:
        return [problem]
    if has_error(text):
        return ["ngspice reported an error"]
    pm, ugf = figures(text, "pm_deg"), figures(text, "ugf_khz")
    if len(pm) != 1 or len(ugf) != 1:
        return [f"expected one pm_deg and one ugf_khz, got {pm} and {ugf}"]
    misses = []
    if abs(pm[0] - pm_expected) > PM_TOLERANCE_DEG:
        misses.append(f"pm_deg {pm[0]:.3f}, expected {pm_expected:.3f}")
    if abs(ugf[0] / ugf_expected - 1) > UGF_TOLERANCE:
        misses.append(f"ugf_khz {ugf[0]:.3f}, expected {ugf_expected:.3f}")
    return misses


def check_fails(name):
    text, problem = run_deck(name)
    if problem:
        return [problem]
    pm = figures(text, "pm_deg")
    if any(value > 0 for value in pm):
        return [f"printed a margin of {pm} for a loop that has none"]
    if not has_error(text) and pm != [0.0]:
        return ["neither an ngspice error nor a margin of 0 was printed"]
    return []


if __name__ == "__main__":
    cases = [(f"{name}: expecting {pm} deg at {ugf} kHz", lambda name=name, pm=pm, ugf=ugf: check_known(name, pm, ugf))
             for name, (pm, ugf) in KNOWN.items()]
    cases += [(f"{name}: expecting a failure", lambda name=name: check_fails(name)) for name in MUST_FAIL]
    sys.exit(report("loop measurement", cases))
