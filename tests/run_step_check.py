#!/usr/bin/env python3
"""Load step measurement check"""

import sys

from deckcheck import compare, figures, report, run_deck

FIGURES = ("undershoot_mv", "overshoot_mv", "settle_load_us", "settle_unload_us", "rebound_load_mv", "rebound_unload_mv")
TOLERANCE = {"mv": 1.0, "us": 0.03}

# expected figures, or None where the measurement must refuse the input
EXPECTED = {
    "step_dip_first": (200, 160, 3.889, 4.8, 0, 0),
    "step_dip_second": (200, 160, 4.895, 5.8, 0, 0),
    "step_decoys": (60, 50, 1.6, 5.5, 20, 295),
    "step_unsettled": (100, 40, 18.5, 20.5, 0, 0),
    "step_rebound_first": (150, 110, 4.25, 4.0, 60, 40),
    "step_rebound_second": (150, 110, 4.357, 4.25, 60, 40),
    "step_truncated": None,
    "step_misnamed": None,
}


def check(name, expected):
    text, problem = run_deck(name)
    if problem:
        return [problem]
    found = {figure: figures(text, figure) for figure in FIGURES}
    if expected is None:
        return [f"{figure} = {values} printed for an input that must be refused" for figure, values in found.items() if values]
    tolerances = [TOLERANCE[figure.rsplit("_", 1)[1]] for figure in FIGURES]
    return compare(text, zip(FIGURES, expected, tolerances))


if __name__ == "__main__":
    cases = [(name, lambda name=name, expected=expected: check(name, expected)) for name, expected in EXPECTED.items()]
    sys.exit(report("step measurement", cases))
