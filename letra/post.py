# ==============================================================================
# post.py  figures of the converter benches from their run files
# ==============================================================================
# Run after a deck in its run folder ($SIGNOFF_DIR); prints "name = value"
# lines and exits non-zero on any measurement that cannot be made.

import os
import sys
from pathlib import Path

import numpy as np

from letra import measure
from letra.measure import MeasureError

STEPS_TO_LOCK = 2
LEVEL_CYCLES = 64
DECISION_DELAY = 0.3   # periods from a strobe to the reading of its decision


def read_values(path):
    """Key-value lines of a deck's text file; a repeated 'point' key collects rows."""
    values, points = {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not numbers or not all(np.isfinite(numbers)):
            raise MeasureError(f"{path}:{number}: no finite value in '{line.strip()}'")
        if words[0] == "point":
            points.append(numbers)
        elif len(numbers) == 1:
            values[words[0]] = numbers[0]
        else:
            raise MeasureError(f"{path}:{number}: one value expected in '{line.strip()}'")
    return values, points


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    return [values[name] for name in names]


def ideal_mv_per_ff(values):
    """Vs/Cf with Cf as the simulator has it, in mV per fF."""
    vs, cf = need(values, "vs_v", "cf_f")
    if cf <= 0 or vs <= 0:
        raise MeasureError("Vs and Cf must be positive")
    return vs * 1e3 / (cf * 1e15)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def function(folder):
    values, _ = read_values(folder / "function.txt")
    release, period, stop, cdiff = need(values, "release_s", "period_s", "stop_s", "cdiff_f")
    time, (level,) = measure.read_wrdata(folder / "function.dat", 1)
    cycles = int(round((stop - release) / period))
    samples = measure.cycle_samples(time, level, release + period, period, cycles)
    final = measure.time_average(time, level, stop - LEVEL_CYCLES * period, stop)
    step = float(np.median(np.abs(np.diff(samples[-LEVEL_CYCLES:]))))
    if step <= 0:
        raise MeasureError("the level does not step in the last cycles")
    startup = measure.startup_cycles(samples, final, STEPS_TO_LOCK * step)
    level_v = measure.locked_average(time, level, period, release + (startup + 1) * period, stop, LEVEL_CYCLES)
    ideal = ideal_mv_per_ff(values)
    figures = {"level_mv": level_v * 1e3, "level_ff": level_v * 1e3 / ideal}
    # A sensor at 0 fF has a level but no sensitivity.
    if cdiff != 0:
        figures["sensitivity_mv_ff"] = level_v * 1e3 / (cdiff * 1e15)
    return figures | {"ideal_mv_ff": ideal, "step_mv": step * 1e3, "startup_cycles": startup}


def frontend(folder):
    values, points = read_values(folder / "frontend.txt")
    if len(points) != 5 or any(len(point) != 2 for point in points):
        raise MeasureError("five points of (C+ - C-, x) expected")
    cdiff = np.array([point[0] for point in points]) * 1e15
    x_mv = np.array([point[1] for point in points]) * 1e3
    slope, intercept, nonlinearity = measure.best_fit(cdiff, x_mv)
    ideal = ideal_mv_per_ff(values)
    return {"sensitivity_mv_ff": slope, "ideal_mv_ff": ideal, "offset_mv": intercept,
            "sensitivity_error_pct": measure.relative_error_pct(slope, ideal), "nonlinearity_pct": nonlinearity}


def parasitic(folder):
    """Sensitivity change from 2 to 5 pF, and the input common-mode change from B2 to the x sample."""
    _, points = read_values(folder / "parasitic.txt")
    if len(points) != 4 or any(len(point) != 4 for point in points):
        raise MeasureError("four points of (Cpar, C+ - C-, x, input CM change) expected")
    slopes = {}
    for cpar in sorted({point[0] for point in points}):
        pair = sorted((point[1], point[2]) for point in points if point[0] == cpar)
        if len(pair) != 2 or pair[0][0] == pair[1][0]:
            raise MeasureError(f"two sensor values expected at {cpar:g} F")
        slopes[cpar] = (pair[1][1] - pair[0][1]) / (pair[1][0] - pair[0][0])
    if len(slopes) != 2:
        raise MeasureError("two parasitic values expected")
    low, high = (slopes[key] for key in sorted(slopes))
    change = measure.relative_error_pct(high, low)
    input_cm = measure.worst(point[3] for point in points)
    return {"sensitivity_2p_mv_ff": low * 1e-12, "sensitivity_5p_mv_ff": high * 1e-12,
            "sensitivity_change_pct": abs(change), "input_cm_change_mv": abs(input_cm) * 1e3}


def supply_step(folder):
    """Move of x that a VDDA step between the clamp opening and the x sample leaves, input-referred."""
    values, points = read_values(folder / "supply_step.txt")
    if len(points) != 2 or any(len(point) != 2 for point in points):
        raise MeasureError("two points of (VDDA step, x) expected")
    flat = [point[1] for point in points if point[0] == 0]
    stepped = [point for point in points if point[0] != 0]
    if len(flat) != 1 or len(stepped) != 1:
        raise MeasureError("one point without and one with a VDDA step expected")
    (step, x_step), = stepped
    shift_mv = (x_step - flat[0]) * 1e3
    return {"step_mv": step * 1e3, "x_shift_uv": shift_mv * 1e3,
            "x_shift_ff": abs(shift_mv) / ideal_mv_per_ff(values)}


def offset(folder):
    values, _ = read_values(folder / "offset.txt")
    release, period, stop = need(values, "release_s", "period_s", "stop_s")
    time, (ydiff, decision, clock) = measure.read_wrdata(folder / "offset.dat", 3)
    threshold = 0.5 * float(np.max(clock))
    strobes = measure.crossings(time, clock, threshold, False)
    # a strobe counts when its decision is read inside the run, with 0.1 of a period to spare
    strobes = strobes[(strobes > release + 2 * period) & (strobes < stop - (DECISION_DELAY + 0.1) * period)]
    if strobes.size < 10:
        raise MeasureError("fewer than ten strobes inside the ramp")
    ramp = measure.sample_at(time, ydiff, strobes)
    decisions = measure.sample_at(time, decision, strobes + DECISION_DELAY * period)
    trip = measure.trip_point(ramp, decisions, 0.5)
    return {"trip_mv": trip * 1e3, "offset_ff": trip * 1e3 / ideal_mv_per_ff(values)}


BENCHES = {"function": function, "frontend": frontend, "parasitic": parasitic, "supply_step": supply_step,
           "offset": offset}


def report(bench, folder):
    """Print a bench's figures as 'name = value' lines; 1 when a measurement fails."""
    try:
        figures = BENCHES[bench](folder)
    except MeasureError as error:
        print(f"{bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m letra.post {{{'|'.join(BENCHES)}}} (in the run folder or with SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    return report(argv[1], Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
