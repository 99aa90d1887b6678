#!/usr/bin/env python3
"""Undershoot of the load step, model against transistors"""
import math
import sys


class WaveError(Exception):
    pass


def read_wave(path):
    """Read time and output from the first two columns of a waveform file."""
    times, values = [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise WaveError(f"{path}:{number}: not a time and a value: {line!r}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveError(f"{path}:{number}: not a finite number: {line!r}")
        if times and time <= times[-1]:
            raise WaveError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise WaveError(f"{path}: fewer than two points")
    return times, values


def value_at(times, values, when):
    """Interpolate linearly at one time inside the waveform."""
    if when < times[0] or when > times[-1]:
        raise WaveError(f"{when:g} s lies outside the waveform, {times[0]:g} to {times[-1]:g} s")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def undershoot_mv(times, values, start, end):
    """Output at the step's start less its lowest point before the end, in mV."""
    level = value_at(times, values, start)

    # refuse a waveform that stops inside the window
    value_at(times, values, end)
    window = [value for time, value in zip(times, values) if start <= time <= end]
    return (level - min(window + [value_at(times, values, end)])) * 1000


def overshoot_mv(times, values, start, end):
    """Highest point after the step's start less the output at its start, in mV."""
    level = value_at(times, values, start)

    # refuse a waveform that stops inside the window
    value_at(times, values, end)
    window = [value for time, value in zip(times, values) if start <= time <= end]
    return (max(window + [value_at(times, values, end)]) - level) * 1000


def error_pct(model, transistors):
    """Magnitude of the model's error relative to the transistors, in percent."""
    if not transistors > 0:
        raise WaveError(f"the transistor figure {transistors:g} is not positive")
    return 100 * abs(model - transistors) / transistors


def main(arguments):
    if len(arguments) != 2:
        print("usage: step_measure.py MODEL_WAVE TRANSISTOR_WAVE", file=sys.stderr)
        return 2
    try:
        model = read_wave(arguments[0])
        transistors = read_wave(arguments[1])

        # measure both on the same windows
        model_under = undershoot_mv(*model, 40e-6, 61e-6)
        transistor_under = undershoot_mv(*transistors, 40e-6, 61e-6)
        model_over = overshoot_mv(*model, 61e-6, 82e-6)
        transistor_over = overshoot_mv(*transistors, 61e-6, 82e-6)
        error = error_pct(model_under, transistor_under)
    except WaveError as error:
        print(f"step_measure: {error}", file=sys.stderr)
        return 1
    print(f"model_undershoot_mv = {model_under:.2f}")
    print(f"transistor_undershoot_mv = {transistor_under:.2f}")
    print(f"undershoot_error_pct = {error:.2f}")
    print(f"model_overshoot_mv = {model_over:.2f}")
    print(f"transistor_overshoot_mv = {transistor_over:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
