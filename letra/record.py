# ==============================================================================
# record.py  bench summaries from signoff sim logs into doc tables
# ==============================================================================

import csv
import re
import sys
import tomllib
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
RUN = re.compile(r"^(\w[\w-]*) (\w+)( [^:]*\bcdiff=[^:]*): (.*)$")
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
    """Print the named figures of every run; a name that ends in ? may be absent."""
    for (bench, corner, extra), figures in summaries(log).items():
        for name in names:
            optional = name.endswith("?")
            name = name.rstrip("?")
            if name not in figures:
                if optional:
                    continue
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


# ------------------------------------------------------------------------------
# Whole converter at the corners
# ------------------------------------------------------------------------------

def sensor_runs(log, bench="function"):
    """{(corner, C+ - C- in fF): (figures, failure)} of the runs of one bench swept over cdiff in a sim log.

    A run that gave a level has an empty failure. One that stopped or whose
    measurement failed has the cause that signoff printed, without the name of
    its log."""
    runs = {}
    for line in Path(log).read_text().splitlines():
        match = RUN.match(line)
        if not match or match[1] != bench:
            continue
        cdiff = float(SENSOR.search(match[3])[1])
        figures = {name: float(low) for name, low, high in FIGURE.findall(match[4]) if not high}
        key = (match[2], cdiff)
        if key in runs:
            raise MeasureError(f"{log}: {bench} at {match[2]} cdiff={cdiff:g}f twice")
        runs[key] = (figures, "" if "level_ff" in figures else re.sub(r";\s*see \S+$", "", match[4].strip()))
    return runs


def sensor_rows(values_csv, row, unit=None):
    """{(corner, C+ - C- in fF): value} of one row swept over cdiff in a signoff values.csv, in unit if given."""
    found, units = {}, set()
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            match = SENSOR.search(record["where"])
            if not match:
                raise MeasureError(f"{values_csv}: {row} at '{record['where']}' names no cdiff in fF")
            key = (record["where"].split()[0], float(match[1]))
            if key in found:
                raise MeasureError(f"{values_csv}: {row} holds {key[0]} cdiff={match[1]}f twice")
            found[key] = float(record["value"])
            units.add(record["unit"])
    if unit is not None and units - {unit}:
        raise MeasureError(f"{values_csv}: {row} needs values in {unit}, found units {sorted(units)}")
    return found


def extracted_cells(config):
    """The cells that a configuration simulates from their layout."""
    with open(config, "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


def corner_points(values_csv, log, corners, points):
    """Per corner, the (C+ - C-, level in fF, level in mV, start-up cycles) of every run that gave a level,
    and the (corner, C+ - C-, cause) of every run that did not."""
    levels = sensor_rows(values_csv, "function", "fF")
    startup = sensor_rows(values_csv, "startup")
    runs = sensor_runs(log)
    found, failed = {corner: [] for corner in corners}, []
    for corner in corners:
        for cdiff in points:
            figures, failure = runs.get((corner, cdiff), ({}, "no run in the log"))
            if (corner, cdiff) not in levels:
                failed.append((corner, cdiff, failure or "no level in values.csv"))
                continue
            level = levels[(corner, cdiff)]
            if "level_mv" not in figures or "level_ff" not in figures:
                raise MeasureError(f"{log}: no level_mv and level_ff at {corner} cdiff={cdiff:g}f")
            if abs(figures["level_ff"] - level) > 1e-4 * max(1.0, abs(level)):
                raise MeasureError(f"{corner} cdiff={cdiff:g}f: level {level:g} fF in values.csv, "
                                   f"{figures['level_ff']:g} fF in the log")
            found[corner].append((cdiff, level, figures["level_mv"], startup.get((corner, cdiff), np.nan)))
    return found, failed


def line_fit(points):
    """Gain, offset in fF and largest residual from the line in fF, or None below three points."""
    if len(points) < 3:
        return None
    cdiff = np.array([point[0] for point in points])
    level = np.array([point[1] for point in points])
    gain, offset = np.polyfit(cdiff, level, 1)
    return float(gain), float(offset), float(np.max(np.abs(level - (gain * cdiff + offset))))


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append("   * - " + "\n     - ".join(cells))
    return lines


def write_corners(values_csv, log, out, commit, command, corners, points, config="signoff/letra.toml"):
    """Write the corner record, and return the runs that failed, which it lists too."""
    found, failed = corner_points(values_csv, log, corners, points)
    extracted = extracted_cells(config)
    source = (f"The {', '.join(extracted)} block{'s are' if len(extracted) > 1 else ' is'} simulated from "
              f"{'their' if len(extracted) > 1 else 'its'} extracted layout (capacitance only) and every other "
              f"block from its schematic.") if extracted else "Every block is simulated from its schematic."
    title = "letra-sense whole converter at the corners"
    lines = [".. Written by python3 -m letra.record corners from a signoff values.csv and sim log (make corners).", "",
             "=" * len(title), title, "=" * len(title), "",
             f"The whole converter was simulated from its supply ramp by ``{command}`` at commit {commit}. "
             f"{source} The level is the average of AOUTP − AOUTN over the last 64 cycles, also given as capacitance "
             f"through Vs/Cf with Cf as simulated at the corner, and a line is fitted to the level in fF against "
             f"C+ − C− at each corner.", ""]
    for number, corner in enumerate(corners, 1):
        heading = f"{number}. {corner}"
        lines += [heading, "=" * len(heading), ""]
        fit = line_fit(found[corner])
        if fit:
            gain, offset, residual = fit
            lines.append(f"At {corner} the best-fit gain is {gain:.5g}, the offset {offset:.4g} fF and the largest "
                         f"residual from the line {residual:.3g} fF, over the runs below.")
        else:
            lines.append(f"At {corner} {len(found[corner])} of {len(points)} runs gave a level, too few for a line.")
        rows = []
        for cdiff, level, level_mv, startup in found[corner]:
            residual = f"{level - (fit[0] * cdiff + fit[1]):.3g}" if fit else "none"
            cycles = f"{startup:g}" if np.isfinite(startup) else "none"
            rows.append([f"{cdiff:g}", f"{level:.5g}", f"{level_mv:.5g}", residual, cycles])
        for corner_failed, cdiff, _ in failed:
            if corner_failed == corner:
                rows.append([f"{cdiff:g}", "failed", "failed", "none", "none"])
        rows.sort(key=lambda cells: float(cells[0]))
        lines += [""] + table(["C+ − C− (fF)", "Level (fF)", "Level (mV)", "Residual from the line (fF)",
                               "Start-up (cycles)"], rows) + [""]
    heading = f"{len(corners) + 1}. Failed runs"
    lines += [heading, "=" * len(heading), ""]
    if failed:
        lines += [f"{len(failed)} of {len(corners) * len(points)} runs stopped or gave no level. Each is listed below "
                  f"with the cause from its log.", ""]
        lines += table(["Corner", "C+ − C− (fF)", "Cause"], [[corner, f"{cdiff:g}", cause] for corner, cdiff, cause in failed])
    else:
        count = len(corners) * len(points)
        lines.append(f"Every one of the {count} runs reached its end and gave a level." if count > 1 else
                     "The run reached its end and gave a level.")
    Path(out).write_text("\n".join(lines) + "\n")
    return failed


def write_mc(values_csv, out, rows=("offset", "dac_sweep_mismatch")):
    lines = [".. Written by python3 -m letra.record mc from a signoff values.csv (make mc)."]
    for row in rows:
        mean, sigma, count, unit, netlist = statistic(values_csv, row)
        lines += ["", f"{count} fixed-seed mismatch samples of the {row} row at tt, {netlist}: mean {mean:.3g} {unit}, "
                  f"sigma {sigma:.3g} {unit}, mean - 3 sigma {mean - 3 * sigma:.3g} {unit}, "
                  f"mean + 3 sigma {mean + 3 * sigma:.3g} {unit}."]
    Path(out).write_text("\n".join(lines) + "\n")


def levels(values_csv, row="function"):
    """{C+ - C- in fF: level in fF} of a row swept over cdiff at one corner in a signoff values.csv."""
    found = sensor_rows(values_csv, row, "fF")
    if not found:
        raise MeasureError(f"{values_csv}: no level of row {row}")
    corners = {corner for corner, _ in found}
    if len(corners) != 1:
        raise MeasureError(f"{values_csv}: {row} holds levels at {len(corners)} corners, one expected")
    return {cdiff: value for (_, cdiff), value in found.items()}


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
        elif len(argv) >= 9 and argv[1] == "corners":
            failed = write_corners(argv[2], argv[3], argv[4], argv[5], argv[6], argv[7].split(","),
                                   [float(point) for point in argv[8:]])
            if failed:
                print(f"record: {len(failed)} runs stopped or gave no level, listed in {argv[4]}", file=sys.stderr)
                return 1
        elif len(argv) == 4 and argv[1] == "crossings":
            write_crossings(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "mc":
            write_mc(argv[2], argv[3])
        elif len(argv) >= 6 and argv[1] == "linearity":
            write_linearity(argv[2], argv[3], [float(point) for point in argv[4:]])
        else:
            print("usage: python3 -m letra.record sim LOG NAME... | corners VALUES_CSV LOG OUT COMMIT COMMAND CORNER,...  FF..."
                  " | crossings LOG OUT | mc VALUES_CSV OUT | linearity VALUES_CSV OUT FF FF FF...", file=sys.stderr)
            return 2
    except (MeasureError, OSError, ValueError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
