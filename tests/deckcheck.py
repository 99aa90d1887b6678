"""Measurement check helpers"""

import pathlib
import re
import subprocess

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_deck(name):
    """Run tests/cases/NAME.sp in ngspice; return (output, problem)."""
    deck = CASES / f"{name}.sp"
    if not deck.exists():
        return "", f"{deck.name} is missing"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.SubprocessError) as error:
        return "", f"ngspice did not run: {error}"
    return done.stdout + done.stderr, None


def figures(text, name):
    """Every value printed as 'name = number', in order."""
    found = []
    for value in re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text):
        try:
            found.append(float(value))
        except ValueError:
            pass
    return found


def compare(text, expected):
    """Misses of each (figure, value, tolerance): printed exactly once, within tolerance."""
    misses = []
    for figure, value, tolerance in expected:
        found = figures(text, figure)
        if len(found) != 1:
            misses.append(f"{figure} printed {len(found)} times")
        elif abs(found[0] - value) > tolerance:
            misses.append(f"{figure} = {found[0]}, expected {value} +/- {tolerance}")
    return misses


def has_error(text):
    return bool(re.search(r"(?m)^\s*Error", text))


def report(title, cases):
    """Run each (label, check) pair, where check returns a list of misses; print and count them."""
    failed = 0
    for label, check in cases:
        print(f"{label} ...", flush=True)
        misses = check()
        for miss in misses:
            print(f"  MISS {miss}")
        print(f"  {'FAIL' if misses else 'ok'}", flush=True)
        failed += bool(misses)
    print(f"{len(cases) - failed} of {len(cases)} {title} cases pass")
    return 1 if failed else 0
