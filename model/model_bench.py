#!/usr/bin/env python3
"""bombo-rail model bench"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import step_measure

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "model" / "runs"
BOLTZMANN_OVER_Q = 8.617333e-5
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def prepare(run_dir):
    """Copy the corner's header and netlist beside the decks, with the top level."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    shutil.copyfile(header, run_dir / "model_header.spice")
    shutil.copyfile(netlist, run_dir / "model_cells.spice")

    # the top level without its includes: the cells come from the netlist
    top = (ROOT / "cells" / "bombo_rail.spice").read_text().splitlines()
    kept = [line for line in top if not line.lower().startswith(".include")]
    (run_dir / "model_top.spice").write_text("\n".join(kept) + "\n")
    (run_dir / ".spiceinit").write_text(SPICE_INIT)
    for deck in RUNS.glob("*.sp"):
        shutil.copyfile(deck, run_dir / deck.name)


def ngspice(run_dir, deck):
    """Run one deck in batch and return its log; any error fails the bench."""
    say(f"running {deck}")
    done = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (run_dir / (deck + ".log")).write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"{deck}: {detail}")
    return log


def numbers_after(log, key):
    """Every line that starts with key, as lists of its numbers."""
    found = []
    for line in log.splitlines():
        if line.startswith(key + " "):
            found.append([float(field) for field in re.findall(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                                                               line[len(key):])])
    if not found:
        raise BenchError(f"no '{key}' line in the log")
    return found


def read_table(path, columns):
    """Read the given columns of a wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields:
            rows.append([float(fields[column]) for column in columns])
    if not rows:
        raise BenchError(f"{path} is empty")
    return rows


def write_bias(run_dir, values):
    """Hand named values to the next decks, as .param and as control vectors."""
    lines = []
    for name, value in values.items():
        lines.append(f".param {name}={value:.9g}")
        lines.append(f".csparam {name}={value:.9g}")
    (run_dir / "model_bias.spice").write_text("\n".join(lines) + "\n")


def softplus(x):
    return x if x > 30 else math.log1p(math.exp(x))


def pass_shape(fit, vsg, vsd, thermal):
    """Pass current over its scale: forward less reverse, velocity saturation, CLM."""
    vt, n, alpha, lam = fit
    forward = softplus((vsg - vt) / (2 * n * thermal)) ** alpha
    reverse = softplus((vsg - vt - n * vsd) / (2 * n * thermal)) ** alpha
    return (forward - reverse) * (1 + lam * vsd)


def fit_pass(points, thermal):
    """Least squares in log current over vt, n, alpha and lambda, the scale in closed form."""
    def cost(fit):
        vt, n, alpha, lam = fit
        if not (1 <= n <= 4 and 1 <= alpha <= 2.5 and 0 <= lam <= 5):
            return math.inf, 0.0
        logs = []
        for vsg, vsd, current in points:
            shape = pass_shape(fit, vsg, vsd, thermal)
            if shape <= 0:
                return math.inf, 0.0
            logs.append(math.log(current) - math.log(shape))
        mean = sum(logs) / len(logs)
        return sum((x - mean) ** 2 for x in logs), math.exp(mean)

    best = nelder_mead(lambda fit: cost(fit)[0], [0.6, 1.5, 1.5, 0.5], [0.1, 0.2, 0.2, 0.3])
    residual, scale = cost(best)
    if not math.isfinite(residual):
        raise BenchError("the pass fit found no valid point")
    worst = max(abs(scale * pass_shape(best, vsg, vsd, thermal) / current - 1)
                for vsg, vsd, current in points)
    return scale, best, worst


def nelder_mead(function, start, steps, iterations=800):
    """Plain Nelder-Mead minimisation, fixed iteration count."""
    simplex = [list(start)]
    for index, step in enumerate(steps):
        point = list(start)
        point[index] += step
        simplex.append(point)
    values = [function(point) for point in simplex]
    size = len(start)
    for _ in range(iterations):
        order = sorted(range(len(simplex)), key=lambda k: values[k])
        simplex = [simplex[k] for k in order]
        values = [values[k] for k in order]
        centre = [sum(point[k] for point in simplex[:-1]) / size for k in range(size)]
        worst = simplex[-1]
        reflected = [centre[k] + (centre[k] - worst[k]) for k in range(size)]
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = [centre[k] + 2 * (centre[k] - worst[k]) for k in range(size)]
            expanded_value = function(expanded)
            if expanded_value < reflected_value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
        else:
            contracted = [centre[k] + 0.5 * (worst[k] - centre[k]) for k in range(size)]
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0]] + [[simplex[0][k] + 0.5 * (point[k] - simplex[0][k])
                                           for k in range(size)] for point in simplex[1:]]
                values = [values[0]] + [function(point) for point in simplex[1:]]
    return simplex[values.index(min(values))]


def crossing(rows, level):
    """Interpolated x where the second column crosses level, and the slope there."""
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        if (y0 - level) * (y1 - level) <= 0 and y1 != y0:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0), (y1 - y0) / (x1 - x0)
    raise BenchError(f"no crossing of {level:g}")


def mean_between(rows, start, end):
    window = [y for x, y in rows if start <= x <= end]
    if not window:
        raise BenchError(f"no point between {start:g} and {end:g} s")
    return sum(window) / len(window)


def first_time(rows, start, level):
    """First time after start at which the second column reaches level."""
    for time, value in rows:
        if time >= start and value >= level:
            return time
    raise BenchError(f"never reaches {level:g} after {start:g} s")


def detector_fit(rows, ramps):
    """Gain, threshold and turn-on charge of a detector from two ramps.

    Each ramp is (start, length, slope). The current settled over the ramp's last tenth gives a
    line in the slope, and the time to half of it, times the current, the charge that the
    detector's node takes before it conducts, averaged over both ramps.
    """
    settled = []
    charges = []
    for start, length, slope in ramps:
        rest = mean_between(rows, start - 0.2e-6, start - 0.05e-6)
        current = mean_between(rows, start + 0.9 * length, start + length) - rest
        half = first_time(rows, start, rest + current / 2)
        settled.append((slope, current))
        charges.append(current * (half - start))
    intercept, gain = line_through(settled[0][0], settled[0][1], settled[1][0], settled[1][1])
    if gain <= 0:
        raise BenchError(f"detector response does not grow with the slope: {settled}")

    # clamp a line that crosses zero below zero slope, as the ground-referred load-edge detector's
    # does, to no threshold
    return gain, max(0.0, -intercept), sum(charges) / len(charges)


def line_through(x0, y0, x1, y1):
    """Intercept and slope of the line through two points."""
    slope = (y1 - y0) / (x1 - x0)
    return y0 - slope * x0, slope


def block_runs(run_dir, temperature):
    """Run the block decks and return the model's parameters."""
    # the runs' own stimulus: VREF, the output's load and the amplifier runs' supply in model/runs
    params = {"temperature_c": temperature, "vref": 0.7, "load_capacitance": 100e-12,
              "block_supply": 1.7}

    # divider
    log = ngspice(run_dir, "divider.sp")
    params["divider_ratio"] = numbers_after(log, "divider_ratio")[0][0]
    params["divider_resistance"] = 1.4 / numbers_after(log, "divider_current")[0][0]

    # regulator: load, line, gate floor and quiescent current
    log = ngspice(run_dir, "regulator.sp")
    points = {(row[0], row[1]): row for row in numbers_after(log, "regulator")}
    for key in ((1.3, 0.01), (1.7, 0.0), (1.7, 0.01), (1.8, 0.0), (1.8, 0.01), (1.95, 0.0)):
        if key not in points:
            raise BenchError(f"regulator run has no point at {key[0]} V and {key[1]} A")
    output, gate, current_in, current_pass = 2, 3, 4, 5
    params["load_slope"] = (points[(1.7, 0.01)][output] - points[(1.7, 0.0)][output]) / 0.01
    params["line_slope"] = (points[(1.95, 0.0)][output] - points[(1.7, 0.0)][output]) / 0.25
    params["gate_floor"] = points[(1.3, 0.01)][gate]
    quiescent = [points[(1.8, load)][current_in] - points[(1.8, load)][current_pass]
                 for load in (0.0, 0.01)]
    passed = [points[(1.8, load)][current_pass] for load in (0.0, 0.01)]
    params["iq_floor"], params["iq_ratio"] = line_through(passed[0], quiescent[0],
                                                          passed[1], quiescent[1])
    divided = [points[(1.8, load)][output] / params["divider_resistance"] for load in (0.0, 0.01)]
    drawn = [passed[k] - load - divided[k] for k, load in enumerate((0.0, 0.01))]
    params["draw_floor"], params["draw_ratio"] = line_through(passed[0], drawn[0], passed[1], drawn[1])
    disabled = numbers_after(log, "disabled")[0]
    params["iq_disabled"] = disabled[1] - disabled[2]

    # pass device: I-V fit, on-resistance, gate capacitances, disabled pull-up
    write_bias(run_dir, {"gate_floor": params["gate_floor"]})
    log = ngspice(run_dir, "pass.sp")
    sweeps = []
    for supply in ("1.5", "1.7", "1.95"):
        for gate_v, current in read_table(run_dir / f"pass_iv_{supply}", (0, 3)):
            if 10e-6 <= current <= 20e-3:
                sweeps.append((float(supply) - gate_v, float(supply) - 1.4, current))
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    scale, fit, worst = fit_pass(sweeps, thermal)
    say(f"pass fit over {len(sweeps)} points, worst error {100 * worst:.1f}%")
    params["pass_is"] = scale
    params["pass_vt"], params["pass_n"], params["pass_alpha"], params["pass_lambda"] = fit
    params["on_resistance"] = numbers_after(log, "on_resistance")[0][0]
    capacitances = numbers_after(log, "gate_bias")
    params["gate_to_input"] = sum(row[1] for row in capacitances) / len(capacitances)
    params["gate_to_output"] = sum(row[2] for row in capacitances) / len(capacitances)
    params["gate_pullup"] = 0.5 / numbers_after(log, "off_current")[0][0]

    # amplifier: limits, slope and balance at 0.1 and 10 mA
    log = ngspice(run_dir, "amp.sp")
    gates = {"low": numbers_after(log, "gate_low")[0][0], "high": numbers_after(log, "gate_high")[0][0]}
    currents = {"low": 0.1e-3, "high": 10e-3}
    measured = {}
    for point in ("low", "high"):
        rows = read_table(run_dir / f"amp_sweep_{point}", (0, 3))
        balance, gm = crossing(rows, 0.0)
        sink = -mean_between(rows, balance - 0.3 - 0.005, balance - 0.3 + 0.005)
        source = mean_between(rows, balance + 0.3 - 0.005, balance + 0.3 + 0.005)
        measured[point] = (balance, gm, sink, source)
    params["offset"] = measured["low"][0] - params["vref"]
    for name, column in (("gm", 1), ("sink", 2), ("source", 3)):
        floor, ratio = line_through(currents["low"], measured["low"][column],
                                    currents["high"], measured["high"][column])
        params[f"{name}_floor"], params[f"{name}_ratio"] = floor, ratio

    # adaptive bias: the sink limit after a gate step from 0.1 to 10 mA, as a logistic
    write_bias(run_dir, {"gate_low": gates["low"], "gate_high": gates["high"],
                         "feedback_low": measured["low"][0] - 0.3})
    ngspice(run_dir, "bias.sp")
    rows = [(time, -current) for time, current in read_table(run_dir / "bias_response", (0, 1))]
    before = mean_between(rows, 4.8e-6, 4.95e-6)
    after = mean_between(rows, 19.5e-6, 20e-6)
    if not 0 < 2 * before < after:
        raise BenchError(f"the sink limit went from {before:g} to {after:g} A, not past twice its start")
    half = first_time(rows, 5e-6, after / 2)
    params["bias_charge"] = after * (half - 5e-6) / math.log(after / before - 1)

    # fast path: two ramps each, read where settled and where half on, with the amplifier steered
    write_bias(run_dir, {"gate_bias": gates["low"], "feedback_bias": measured["low"][0] - 0.3})
    ngspice(run_dir, "detector_down.sp")
    rows = [(time, -current) for time, current in read_table(run_dir / "detector_down", (0, 3))]
    gain, threshold, charge = detector_fit(rows, ((5e-6, 0.5e-6, 0.8e6), (25e-6, 0.35e-6, 1.6e6)))
    params["down_gain"] = gain
    params["down_threshold"] = threshold / measured["low"][2]
    params["down_charge"] = charge

    write_bias(run_dir, {"gate_bias": gates["high"], "feedback_bias": measured["high"][0] + 0.3})
    ngspice(run_dir, "detector_up.sp")
    rows = read_table(run_dir / "detector_up", (0, 3))
    gain, threshold, charge = detector_fit(rows, ((5e-6, 0.5e-6, 0.8e6), (25e-6, 0.3e-6, 1.6e6)))
    params["up_gain"] = gain
    params["up_threshold"] = threshold / measured["high"][3]
    params["up_charge"] = charge
    return params


def write_params(path, params, corner):
    lines = [f"# bombo-rail model parameters from the block runs at {corner}, written by model/model_bench.py"]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(run_dir):
    """Compile the model and its step in Icarus Verilog and run it."""
    sources = [str(ROOT / "model" / "bombo_rail.sv"), str(ROOT / "model" / "tb_step.sv")]
    say("compiling the model in Icarus Verilog")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "model_step.vvp"] + sources,
                          cwd=run_dir, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"iverilog: {(done.stderr or done.stdout).strip()}")
    say("running the model step")
    done = subprocess.run(["vvp", "-n", "model_step.vvp", "+model_params=model_params.txt",
                           "+wave=step_model"], cwd=run_dir, capture_output=True, text=True,
                          timeout=600)
    (run_dir / "model_step.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise BenchError(f"vvp: {(done.stderr or done.stdout).strip()}")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("model: SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    try:
        prepare(run_dir)
        params = block_runs(run_dir, temperature)
        write_params(run_dir / "model_params.txt", params, corner)
        for name, value in params.items():
            say(f"{name} {value:.6g}")

        # transistors, then the model, on the same step
        ngspice(run_dir, "step.sp")
        run_model(run_dir)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return step_measure.main([str(run_dir / "step_model"), str(run_dir / "step_transistors")])


if __name__ == "__main__":
    sys.exit(main())
