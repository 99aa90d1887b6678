#!/usr/bin/env python3
"""Measurement tests"""
import subprocess
import sys
from pathlib import Path

here = Path(__file__).resolve().parent

# find the runners
runners = sorted(path for path in here.glob("run_*_check.*") if path.suffix in (".py", ".sh"))
if not runners:
    print("no measurement test found in tests/")
    sys.exit(1)

# run each, counting misses
passed = failed = 0
for runner in runners:
    command = [sys.executable, str(runner)] if runner.suffix == ".py" else ["bash", str(runner)]
    print(f"-- {runner.name}", flush=True)
    done = subprocess.run(command, cwd=here.parent)
    if done.returncode == 0:
        passed += 1
    else:
        failed += 1
        print(f"-- {runner.name} failed with exit code {done.returncode}", flush=True)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
