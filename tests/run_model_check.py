#!/usr/bin/env python3
"""Model step measurement check"""

import subprocess
import sys
from pathlib import Path

from deckcheck import compare, figures, report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = ("model_undershoot_mv", "transistor_undershoot_mv", "undershoot_error_pct",
           "model_overshoot_mv", "transistor_overshoot_mv")
TOLERANCE = {"mv": 0.5, "pct": 0.05}

# expected figures, or None where the measurement must refuse the input
EXPECTED = {
    "model_step_larger": (200, 150, 33.33, 150, 120),
    "model_step_smaller": (150, 200, 25.0, 120, 150),
    "model_step_truncated": None,
    "model_step_garbled": None,
    "model_step_flat": None,
    "model_step_missing": None,
}


def check(name, expected):
    waves = [str(CASES / f"{name}_{side}.wave") for side in ("model", "transistors")]
    done = subprocess.run([sys.executable, str(ROOT / "model" / "step_measure.py")] + waves,
                          capture_output=True, text=True)
    text = done.stdout
    found = {figure: figures(text, figure) for figure in FIGURES}
    if expected is None:
        misses = [f"{figure} = {values} printed for an input that must be refused"
                  for figure, values in found.items() if values]
        if done.returncode == 0:
            misses.append("exit code 0 for an input that must be refused")
        return misses
    misses = [] if done.returncode == 0 else [f"exit code {done.returncode}: {done.stderr.strip()}"]
    tolerances = [TOLERANCE[figure.rsplit("_", 1)[1]] for figure in FIGURES]
    return misses + compare(text, zip(FIGURES, expected, tolerances))


if __name__ == "__main__":
    cases = [(name, lambda name=name, expected=expected: check(name, expected))
             for name, expected in EXPECTED.items()]
    sys.exit(report("model step measurement", cases))
