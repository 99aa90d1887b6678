#!/usr/bin/env python3
"""Operating-point fallbacks in a deck's log"""
import os
import sys
from pathlib import Path

STEPPING = ("Starting dynamic gmin stepping", "Starting true gmin stepping",
            "Starting spice3 gmin stepping", "Starting source stepping")
FALLBACK = "Transient op started"


def count(text):
    """Points that needed stepping, and points that fell back to a transient operating point."""
    lines = text.splitlines()
    stepped = sum(1 for line in lines if any(marker in line for marker in STEPPING))
    fallbacks = sum(1 for line in lines if FALLBACK in line)
    return stepped, fallbacks


def main():
    # read the run's log, which a check that can't run must not pass
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not folder.name or not log.is_file():
        print(f"Error: no run log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    if not any(line.startswith("Circuit:") for line in text.splitlines()):
        print(f"Error: {log} is not an ngspice log", file=sys.stderr)
        return 1

    stepped, fallbacks = count(text)
    print(f"op_stepped = {stepped}")
    print(f"op_fallbacks = {fallbacks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
