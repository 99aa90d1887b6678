#!/usr/bin/env python3
"""Output and load regulation measurement check"""

import sys

from deckcheck import compare, has_error, report, run_deck

FIGURES = ("vout_max_v", "vout_min_v", "load_mv_per_ma", "line_mv")
TOLERANCE = (1e-5, 1e-5, 0.005, 0.05)

# expected figures, or None where the measurement must refuse the input
EXPECTED = {
    "regulation_droop_first": (1.407, 1.388, 1.2, 19.0),
    "regulation_rise_last": (1.417, 1.397, 1.5, 20.0),
    "regulation_line_middle": (1.415, 1.399, 0.1, 15.0),
    "regulation_short_sweep": None,
    "regulation_missing_output": None,
}


def check(name, expected):
    text, problem = run_deck(name)
    if problem:
        return [problem]
    if expected is None:
        return [] if has_error(text) else ["the input was not refused with an error"]
    if has_error(text):
        return ["ngspice reported an error on a good input"]
    return compare(text, zip(FIGURES, expected, TOLERANCE))


if __name__ == "__main__":
    cases = [(name, lambda name=name, expected=expected: check(name, expected)) for name, expected in EXPECTED.items()]
    sys.exit(report("regulation measurement", cases))
