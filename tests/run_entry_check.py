#!/usr/bin/env python3
"""Window entry measurement check"""

import sys

from deckcheck import compare, figures, report, run_deck

# expected entry after the enable edge in us, or None where the measurement must refuse the input
EXPECTED = {
    "entry_ramp": 39.2,
    "entry_dips_out": 19.884,
    "entry_never": None,
    "entry_before_enable": None,
    "entry_misnamed": None,
}


def check(name, expected):
    text, problem = run_deck(name)
    if problem:
        return [problem]
    if expected is None:
        found = figures(text, "entry_us")
        return [f"entry_us = {found} printed for an input that must be refused"] if found else []
    return compare(text, [("entry_us", expected, 0.02)])


if __name__ == "__main__":
    cases = [(name, lambda name=name, expected=expected: check(name, expected)) for name, expected in EXPECTED.items()]
    sys.exit(report("window entry measurement", cases))
