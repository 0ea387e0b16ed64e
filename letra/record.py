# ==============================================================================
# record.py  bench summaries from signoff sim logs into doc tables
# ==============================================================================

import csv
import re
import sys
from pathlib import Path

import numpy as np

from letra import measure
from letra.measure import MeasureError

SUMMARY = re.compile(r"^(\w[\w-]*) (\w+)((?: [^:]*)?): (.*)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")
ROW = re.compile(r"^row (\w+), (met|missed) on the ([\w ]+?): (.*) at (\S+?)(?:;|$)(.*)$")
SAMPLES = re.compile(r"3sigma of (\d+) samples")
SENSOR = re.compile(r"\bcdiff=(-?\d+(?:\.\d+)?)f\b")
FAILED_RUNS = re.compile(r"^(\w[\w-]*) (\w+)[^:]*: (\d+) of (\d+) runs? failed")


def summaries(log):
    """(bench, corner, extra) -> {figure: (least, greatest)} from the summary lines of a signoff sim log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = SUMMARY.match(line)
        if not match or match[1] == "row":
            continue
        figures = {name: (float(low), float(high or low)) for name, low, high in FIGURE.findall(match[4])}
        if not figures:
            raise MeasureError(f"{log}: no figure in '{line.strip()}'")
        found[(match[1], match[2], match[3].strip())] = figures
    if not found:
        raise MeasureError(f"{log}: no bench summary line")
    return found


def sim(log, names):
    for (bench, corner, extra), figures in summaries(log).items():
        for name in names:
            if name not in figures:
                raise MeasureError(f"{bench} {corner}: no figure {name}")
            low, high = figures[name]
            print(f"{bench} {corner} {extra}".rstrip() + f": {name} = {low:.5g}" + (f"..{high:.5g}" if high != low else ""))


def statistic(values_csv, row):
    """Mean, sigma, sample count and unit of a 3-sigma mismatch row in a signoff values.csv.

    signoff writes such a row as its two bounds, mean - 3 sigma and mean + 3 sigma."""
    bounds, units, counts, netlists = [], set(), set(), set()
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            match = SAMPLES.search(record["where"])
            if not match:
                raise MeasureError(f"{values_csv}: {row} is not a 3-sigma row ('{record['where']}')")
            bounds.append(float(record["value"]))
            units.add(record["unit"])
            netlists.add(record["netlist"])
            counts.add(int(match[1]))
    if len(bounds) != 2 or len(units) != 1 or len(counts) != 1 or len(netlists) != 1:
        raise MeasureError(f"{values_csv}: {row} needs one pair of 3-sigma bounds, found {len(bounds)} values")
    low, high = sorted(bounds)
    return (low + high) / 2, (high - low) / 6, counts.pop(), units.pop(), netlists.pop()


def write_corners(log, out):
    rows = ["Bench and corner", "Figure", "Value"]
    lines = [".. Written by python3 -m letra.record corners from a signoff sim log (make corners).", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + "\n     - ".join(rows)]
    for (bench, corner, extra), figures in sorted(summaries(log).items()):
        for name, (low, high) in figures.items():
            value = f"{low:.5g}" + (f" to {high:.5g}" if high != low else "")
            lines.append(f"   * - {bench} {corner} {extra}".rstrip() + f"\n     - {name}\n     - {value}")
    Path(out).write_text("\n".join(lines) + "\n")


def write_mc(values_csv, out, rows=("offset", "dac_sweep_mismatch")):
    lines = [".. Written by python3 -m letra.record mc from a signoff values.csv (make mc)."]
    for row in rows:
        mean, sigma, count, unit, netlist = statistic(values_csv, row)
        lines += ["", f"{count} fixed-seed mismatch samples of the {row} row at tt, {netlist}: mean {mean:.3g} {unit}, "
                  f"sigma {sigma:.3g} {unit}, mean - 3 sigma {mean - 3 * sigma:.3g} {unit}, "
                  f"mean + 3 sigma {mean + 3 * sigma:.3g} {unit}."]
    Path(out).write_text("\n".join(lines) + "\n")


def levels(values_csv, row="function"):
    """{C+ - C- in fF: level in fF} of a row swept over cdiff in a signoff values.csv."""
    found, units = {}, set()
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            match = SENSOR.search(record["where"])
            if not match:
                raise MeasureError(f"{values_csv}: {row} at '{record['where']}' names no cdiff in fF")
            cdiff = float(match[1])
            if cdiff in found:
                raise MeasureError(f"{values_csv}: {row} holds cdiff={match[1]}f twice")
            found[cdiff] = float(record["value"])
            units.add(record["unit"])
    if not found:
        raise MeasureError(f"{values_csv}: no level of row {row}")
    if units != {"fF"}:
        raise MeasureError(f"{values_csv}: {row} needs levels in fF, found units {sorted(units)}")
    return found


def write_linearity(values_csv, out, points):
    found = levels(values_csv)
    missing = [cdiff for cdiff in points if cdiff not in found]
    if missing:
        raise MeasureError(f"{values_csv}: no level at " + ", ".join(f"{cdiff:g} fF" for cdiff in missing))
    cdiff = np.array(points)
    level = np.array([found[point] for point in points])
    slope, intercept, nonlinearity = measure.best_fit(cdiff, level)
    lines = [".. Written by python3 -m letra.record linearity from a signoff values.csv (make linearity).", "",
             f"The whole loop at tt, level averaged over the last 64 cycles: best-fit slope {slope:.5g}, offset "
             f"{intercept:.4g} fF, nonlinearity {nonlinearity:.4g} % of the {np.ptp(cdiff):.4g} fF span.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - C+ − C− (fF)\n     - Level (fF)\n     - Residual from the fit (fF)"]
    for point, value in zip(cdiff, level):
        lines.append(f"   * - {point:g}\n     - {value:.5g}\n     - {value - (slope * point + intercept):.3g}")
    Path(out).write_text("\n".join(lines) + "\n")


def crossing_rows(log):
    """Row verdicts and failed runs of a signoff sim log, as (corner, row, verdict, text)."""
    rows = []
    for line in Path(log).read_text().splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match[5], match[1], f"{match[2]} on the {match[3]}", f"{match[4]}{match[6]}".strip()))
            continue
        match = FAILED_RUNS.match(line)
        if match:
            rows.append((match[2], match[1], "not run", f"{match[3]} of {match[4]} runs failed"))
    if not rows:
        raise MeasureError(f"{log}: no row verdict")
    return sorted(rows)


def write_crossings(log, out):
    rows = crossing_rows(log)
    lines = [".. Written by python3 -m letra.record crossings from a signoff sim log (make crossings).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing\n     - Row or bench\n     - Verdict\n     - Figure"]
    for corner, row, verdict, text in rows:
        lines.append(f"   * - {corner}\n     - {row}\n     - {verdict}\n     - {text}")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    try:
        if len(argv) >= 3 and argv[1] == "sim":
            sim(argv[2], argv[3:])
        elif len(argv) == 4 and argv[1] == "corners":
            write_corners(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "crossings":
            write_crossings(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "mc":
            write_mc(argv[2], argv[3])
        elif len(argv) >= 6 and argv[1] == "linearity":
            write_linearity(argv[2], argv[3], [float(point) for point in argv[4:]])
        else:
            print("usage: python3 -m letra.record sim LOG NAME... | corners LOG OUT | crossings LOG OUT | mc VALUES_CSV OUT"
                  " | linearity VALUES_CSV OUT FF FF FF...", file=sys.stderr)
            return 2
    except (MeasureError, OSError, ValueError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
