#!/usr/bin/env python3
"""Ringing ratio measurement check"""

import sys

from deckcheck import compare, figures, has_error, report, run_deck

FIGURES = ("ringing_load", "ringing_unload")

# tolerance as a fraction of each expected ratio
TOLERANCE = 0.01

# Expected (load, unload) ratios, or None where the measurement must refuse the input. A window
# that settles ends where the output re-enters the 10 mV band, so its last point is the band edge.
EXPECTED = {
    # monotonic dip and return on both edges
    "ringing_exponential": (1, 1),
    # 0.20 + 0.25 + 0.05 over 0.20 + 0.20, and 0.20 + 0.24 + 0.04 over 0.20 + 0.20
    "ringing_overshoot": (1.25, 1.20),
    # 0.04 + 5 x 0.06 + 0.02 over 0.04 + 0.04
    "ringing_chatter": (4.5, 1),
    # 2 mV peak to peak stays under the 5 mV hysteresis, so each slow recovery still reads 1
    "ringing_ripple": (1, 1),
    # 0.04 + 3 x 0.06 + 0.02 over 0.04 + 0.04
    "ringing_load_rings": (3.0, 1),
    # 0.04 + 4 x 0.06 + 0.02 over 0.04 + 0.02
    "ringing_unload_rings": (1, 5.0),
    # neither edge leaves the band
    "ringing_quiet": (1, 1),
    # window cut at 5 us on the 1.36 V floor, 0.04 + 4 x 0.06 over 0.04 + 0
    "ringing_unsettled": (7.0, 1),
    "ringing_truncated": None,
    "ringing_unset": None,
    "ringing_misnamed": None,
    "ringing_no_run": None,
    "ringing_garbled": None,
}


def check(name, expected):
    text, problem = run_deck(name)
    if problem:
        return [problem]
    if expected is None:
        misses = [f"{figure} = {values} printed for an input that must be refused" for figure in FIGURES if (values := figures(text, figure))]
        if not has_error(text):
            misses.append("no error printed for an input that must be refused")
        return misses
    return compare(text, [(figure, value, TOLERANCE * value) for figure, value in zip(FIGURES, expected)])


if __name__ == "__main__":
    cases = [(name, lambda name=name, expected=expected: check(name, expected)) for name, expected in EXPECTED.items()]
    sys.exit(report("ringing measurement", cases))
