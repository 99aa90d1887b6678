#!/usr/bin/env python3
"""Operating-point fallback count check"""

import subprocess
import sys
from pathlib import Path

from deckcheck import compare, report

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "operating_points.py"

# expected (op_stepped, op_fallbacks), or None where the script must refuse the folder
# op_fallbacks: four stepping starts (two dynamic gmin, one true gmin, one source) and two
# transient operating points, counted by hand from the case's log.
EXPECTED = {
    "op_clean": (0, 0),
    "op_fallbacks": (4, 2),
    "op_garbled": None,
    "op_empty": None,
    "op_missing": None,
}


def check(name, expected):
    done = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "tests" / "cases" / name)],
                          capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    if expected is None:
        if done.returncode == 0:
            return [f"exit code 0 for a folder that must be refused: {text.strip()!r}"]
        if "op_" in done.stdout:
            return [f"figures printed for a folder that must be refused: {done.stdout.strip()!r}"]
        return []
    if done.returncode != 0:
        return [f"exit code {done.returncode}: {text.strip()!r}"]
    return compare(text, zip(("op_stepped", "op_fallbacks"), expected, (0, 0)))


if __name__ == "__main__":
    cases = [(name, lambda name=name, expected=expected: check(name, expected)) for name, expected in EXPECTED.items()]
    sys.exit(report("operating-point count", cases))
