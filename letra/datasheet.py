# ==============================================================================
# datasheet.py  datasheet tables and plots from a sign-off run
# ==============================================================================

import argparse
import csv
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

from letra import measure, post, record
from letra.measure import MeasureError

# Figures of these benches come from no transistor netlist.
NON_CIRCUIT = {"model": "model", "logic": "RTL", "flow": "routed netlist"}
RUN_ONCE = {"logic", "flow"}

# Columns of the model's replay file, one row a clock cycle
REPLAY_CYCLE = "cycle"
REPLAY_INPUT = "cdiff_ff"
REPLAY_LEVEL = "level_ff"
REPLAY_BIT = "dec"
CYCLE_S = 1e-6
REPLAY_SHOWN_S = 10e-3      # the last two periods of the 200 Hz sine

SIGNAL_BAND_HZ = 1e3
PLOT_SIZE = (8, 5)      # inches at 100 dpi, 800 x 500 pixels
PLOT_DPI = 100

UNITS = {"deg": "°", "GOhm": "GΩ", "Ohm": "Ω"}
PARAMETER_UNITS = {"cpar": "F"}

LABELS = {
    "function_tt":             "Level at the bench sensor, tt",
    "function":                "Level at the bench sensor",
    "startup":                 "Start-up after RST_N",
    "sensitivity":             "Sensitivity error at x",
    "nonlinearity":            "Nonlinearity at x, ±50 fF",
    "offset":                  "Input-referred offset, mean ± 3σ",
    "parasitic":               "Sensitivity change, 2 to 5 pF",
    "phase_margin":            "Charge-amplifier phase margin, sense",
    "resolution":              "Resolution in 1 kHz",
    "supply_current":          "Supply current",
    "nonlinearity_stretch":    "Nonlinearity at x, ±50 fF",
    "resolution_stretch":      "Resolution in 1 kHz",
    "ca_reset_stability":      "Charge-amplifier phase margin, reset",
    "ca_cm_stability":         "Charge-amplifier CM loop margin",
    "cds_stability":           "CDS loop margin, amplifying",
    "cds_clamp_stability":     "CDS loop margin, clamped",
    "cds_cm_stability":        "CDS CM loop margin",
    "integrator_cm_stability": "Integrator CM loop margin",
    "model_agreement":         "Model against transistor sensitivity",
    "logic_bench":             "Logic bench failures",
    "logic_reset":             "Unknown outputs after reset",
    "logic_setup":             "Logic setup slack",
    "logic_hold":              "Logic hold slack",
    "logic_routing":           "Logic routing violations",
    "dac_step_match":          "DAC up/down step match",
    "dac_sweep_ratio":         "DAC sweep ratio, nominal",
    "dac_sweep_mismatch":      "DAC sweep ratio, mean ± 3σ",
    "comparator_decision":     "Comparator decision at 1 mV",
    "dac_leakage":             "Leak across the integrator",
    "ota_dc_gain":             "OTA DC gain",
    "ota_unity_gain":          "OTA unity-gain frequency, 2 pF",
    "phase_gaps":              "Phase gaps at the switch gates",
    "phase_overlap":           "CMFB refresh phase separation",
    "bits":                    "BITS against the decision, every cycle",
    "bias_vcm":                "VCM",
    "ca_settling":             "Charge-amplifier loop crossover",
    "input_cm_change":         "Input CM change, clamp opening to x",
    "loop_nonlinearity":       "Loop nonlinearity, ±50 fF in 1 kHz",
    "supply_step":             "x move after a 10 mV VDDA step",
}

STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|not measured)")


# ------------------------------------------------------------------------------
# Configuration and netlists
# ------------------------------------------------------------------------------

def read_config(path):
    """Corners, rows, benches and cells of a signoff configuration and the files that it includes."""
    try:
        main = tomllib.loads(Path(path).read_text())
        includes = main.get("include", [])
        included = [tomllib.loads(Path(name).read_text()) for name in
                    ([includes] if isinstance(includes, str) else includes)]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the configuration {path}: {error}") from None

    corners, rows = [], []
    for part, origin in [(text, "limits") for text in included] + [(main, "project")]:
        corners += part.get("corner", [])
        rows += [dict(spec, origin=origin) for spec in part.get("spec", [])]
    if not corners or not rows:
        raise MeasureError(f"{path}: no corner or no row")
    library = main.get("library", {})
    return {"corners": corners, "rows": rows,
            "benches": {bench["name"]: bench for bench in main.get("bench", [])},
            "cells": set(library.get("cells", [])),
            "schematic": library.get("schematic", "circuits/{cell}.spice")}


def spice_lines(path):
    """Lines of a SPICE file with continuations joined, outside .control sections."""
    lines, control = [], False
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def scan(path, instances, seen):
    """Add the subcircuits that each subcircuit of a file instantiates (None for the top level), following includes."""
    path = Path(path).resolve()
    # An include outside the project (the PDK's cells, which signoff supplies) is skipped.
    if path in seen or not path.is_file():
        return
    seen.add(path)
    parent = None
    for line in spice_lines(path):
        words = line.split()
        key = words[0].lower()
        if key in (".include", ".inc") and len(words) > 1:
            scan(path.parent / words[1].strip("'\""), instances, seen)
        elif key == ".subckt" and len(words) > 1:
            parent = words[1]
        elif key == ".ends":
            parent = None
        elif key.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                instances.setdefault(parent, set()).add(names[-1])


def bench_cells(config, bench):
    """Library cells that a bench simulates: its deck's instances, or its command's cell list, and their children."""
    instances, seen = {}, set()
    if "deck" in bench:
        if not Path(bench["deck"]).is_file():
            raise MeasureError(f"no deck {bench['deck']} of the bench {bench['name']}")
        scan(bench["deck"], instances, seen)
        roots = set(instances.get(None, ()))
    else:
        cells = bench.get("cell", [])
        roots = {cells} if isinstance(cells, str) else set(cells)
    reached, stack = set(), list(roots)
    while stack:
        name = stack.pop()
        if name in reached:
            continue
        reached.add(name)
        if name in config["cells"] and name not in instances:
            schematic = config["schematic"].format(cell=name)
            if not Path(schematic).is_file():
                raise MeasureError(f"no schematic {schematic} of the cell {name}")
            scan(schematic, instances, seen)
        stack += instances.get(name, ())
    return reached & config["cells"]


def extracted_cells(run):
    """Cells whose extracted netlist the run simulated: netlists/CELL.spice beside the schematic ones."""
    return {path.name[:-len(".spice")] for path in (Path(run) / "netlists").glob("*.spice")
            if not path.name.endswith(".schematic.spice")}


def bench_source(config, bench_name, extracted):
    """Where a bench's figures come from.

    A bench that simulates any cell of which the run has an extracted netlist
    gives figures of the extracted core; values.csv says schematic for every
    row, so its netlist column is not used. model, logic and flow figures come
    from no transistor netlist."""
    if bench_name in NON_CIRCUIT:
        return NON_CIRCUIT[bench_name]
    bench = config["benches"].get(bench_name)
    if bench is None:
        return "no bench"
    return "extracted core" if bench_cells(config, bench) & extracted else "schematic"


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

def read_values(path):
    """Figures of a signoff values.csv: row -> [(where, corner, value, unit)]."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: not a signoff values.csv")
            for number, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}:{number}: not a number '{entry['value']}'") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: {entry['row']} is not finite")
                where = entry["where"].strip()
                corner = re.split(r"[ ,]", where)[0]
                table.setdefault(entry["row"], []).append((where, corner, value, entry["unit"]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return table


def read_report(path):
    """Row verdicts of a signoff report.json: gated rows by name, and stretch rows from the notes."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        verdict = report["verdict"]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{path}: not a signoff report with a spec check") from None
    stretch = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match[1]] = match[2]
    return {"verdict": verdict, "items": items, "stretch": stretch}


def margin(row, value):
    """Distance of a value inside its limits; negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else 0.0


def nearest_limit(row, values):
    """The value closest to the row's limits, or beyond them."""
    if not values:
        raise MeasureError(f"{row['name']}: no value to choose from")
    return min(values, key=lambda value: margin(row, value))


def summarise(row, figures):
    """Least, typical, greatest and worst of a row's figures, each but the typical with its place.

    The typical value is the tt figure nearest the limits, or the mean of a
    3-sigma row's two bounds."""
    values = [value for _, _, value, _ in figures]
    if row.get("statistic") == "3sigma":
        if len(values) != 2:
            raise MeasureError(f"{row['name']}: a 3-sigma row needs two bounds, found {len(values)}")
        typical = sum(values) / 2
    else:
        at_tt = [value for _, corner, value, _ in figures if corner == "tt"]
        typical = nearest_limit(row, at_tt) if at_tt else None

    def place(value):
        return next(where for where, _, found, _ in figures if found == value).replace("3sigma", "3σ")

    least, greatest, worst = min(values), max(values), nearest_limit(row, values)
    return {"least": least, "typical": typical, "greatest": greatest, "worst": worst,
            "least_where": place(least), "greatest_where": place(greatest), "where": place(worst)}


def status(row, report):
    name = row["name"]
    if row.get("stretch"):
        verdict = report["stretch"].get(name)
        if verdict is None:
            raise MeasureError(f"report.json has no verdict of the stretch row {name}")
        return f"stretch, {verdict}"
    item = report["items"].get(name)
    if item is None:
        raise MeasureError(f"report.json has no verdict of the row {name}")
    if item.get("pending"):
        return "unmet, pending"
    return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    if text == "-0":
        return "0"
    return "−" + text[1:] if text.startswith("-") else text


def volts(value):
    return "" if value is None else f"{value:.2f}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def quantity(value, unit):
    return number(value) + ("" if unit in ("°", "") else " ") + unit


def limit_text(row, unit=True):
    suffix = unit_text(row.get("unit", "")) if unit else ""
    suffix = suffix if suffix in ("°", "") else " " + suffix
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{suffix}"
    if "min" in row:
        return f"≥ {number(row['min'])}{suffix}"
    if "max" in row:
        return f"≤ {number(row['max'])}{suffix}"
    return ""


def parameter_text(key, values):
    """An 'at' entry in words: cpar ["2p", "5p"] reads cpar 2 and 5 pF."""
    values = [str(value) for value in (values if isinstance(values, list) else [values])]
    unit = PARAMETER_UNITS.get(key)
    scaled = [re.fullmatch(r"([-\d.]+)([fpnumk]?)", value) for value in values]
    if unit and all(scaled) and len({match[2] for match in scaled}) == 1:
        return f"{key} {' and '.join(match[1] for match in scaled)} {scaled[0][2]}{unit}"
    return f"{key} {' and '.join(values)}"


def conditions(row, corners, measured=()):
    """Where a row holds: the corners of its figures, or those that it names."""
    every = [corner["name"] for corner in corners]
    names = sorted(set(measured), key=every.index) if set(measured) <= set(every) and measured else \
        row.get("corners") or every
    parts = ["every corner" if names == every else ", ".join(names)]
    parts += [parameter_text(key, values) for key, values in row.get("at", {}).items()]
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    return ", ".join(parts)


def label(row):
    return LABELS.get(row["name"], row.get("about", row["name"]))


def paragraph(text):
    return textwrap.wrap(text, 115, break_on_hyphens=False) + [""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        lines.append("   * - " + (cells[0] or ".."))
        lines += ["     - " + (cell if cell else "") for cell in cells[1:]]
    return lines


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

class Datasheet:
    """One build of the datasheet; every input that is missing or unreadable is named in problems."""

    def __init__(self, config, run, run_name, mc, mc_name, replay, pm, layout, plots, pending_list,
                 replay_name="make model at tt"):
        self.problems = []
        self.pending_list = Path(pending_list)
        self.config = read_config(config)
        self.run = Path(run)
        self.run_name = run_name
        self.replay_name = replay_name
        self.mc = Path(mc)
        self.mc_name = mc_name
        self.replay = Path(replay)
        self.pm = Path(pm)
        self.layout = Path(layout)
        self.plots = Path(plots)
        self.values = self.attempt(read_values, self.run / "spec" / "values.csv") or {}
        self.report = self.attempt(read_report, self.run / "report.json")
        self.extracted = extracted_cells(self.run)
        self.row_entries = None
        self.images = {}

    def attempt(self, function, *arguments):
        try:
            return function(*arguments)
        except (MeasureError, OSError) as error:
            self.problems.append(str(error))
            return None

    # ------------------------------------------------------------------ rows

    def row_entry(self, row):
        bench = row["figure"].split(".")[0]
        figures = self.values.get(row["name"])
        measured = [corner for _, corner, _, _ in figures or ()]
        entry = {"row": row, "label": label(row), "conditions": conditions(row, self.config["corners"], measured),
                 "limit": limit_text(row), "unit": unit_text(row.get("unit", "")),
                 "source": self.attempt(bench_source, self.config, bench, self.extracted) or "unknown",
                 "least": None, "typical": None, "greatest": None, "worst": None, "where": "",
                 "status": "not measured"}
        if bench in RUN_ONCE:
            entry["conditions"] = "one run"
        if not figures:
            self.problems.append(f"{self.run}/spec/values.csv: no figure of the row {row['name']} ({row['figure']})")
        else:
            entry.update(self.attempt(summarise, row, figures) or {})
        if self.report:
            verdict = self.attempt(status, row, self.report)
            if verdict and figures:
                entry["status"] = verdict
            elif verdict:
                entry["status"] = {"unmet, pending": "not measured, pending", "met": "not measured",
                                   "missed": "not measured"}.get(verdict, verdict)
        return entry

    def entries(self, origin):
        if self.row_entries is None:
            self.row_entries = [self.row_entry(row) for row in self.config["rows"]]
        return [entry for entry in self.row_entries if entry["row"]["origin"] == origin]

    def characteristics(self):
        header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Status"]
        lines = paragraph(f"The figures come from ``signoff run signoff/letra.toml`` in the {self.run_name}. Min "
                          "and max are taken over every corner and condition of a row, and typ is the tt figure "
                          "nearest the limit (the mean for a mismatch row).")
        sections = (("limits", "4.1 Specification rows", "The rows of the specification, with the main-function "
                     "and stability rows, are held to the limits below."),
                    ("project", "4.2 Project rows", "The project's own rows below hold the block budgets that the "
                     "design rests on."))
        for origin, title, intro in sections:
            rows = [[entry["label"], entry["conditions"], number(entry["least"]), number(entry["typical"]),
                     number(entry["greatest"]), limit_text(entry["row"], unit=False), entry["unit"],
                     entry["source"], entry["status"]] for entry in self.entries(origin)]
            lines += [title, "-" * len(title), ""] + paragraph(intro)
            lines += list_table(header, rows, (22, 16, 7, 7, 7, 9, 6, 10, 10)) + [""]
        return lines

    def results_markdown(self):
        header = ["Row", "Limit", "Worst figure", "Source", "Status"]
        rows = []
        for origin in ("limits", "project"):
            for entry in self.entries(origin):
                row = entry["row"]
                name = entry["label"] + (" (own row)" if origin == "project" else "")
                name += " (stretch)" if row.get("stretch") else ""
                if entry["worst"] is None:
                    figure = "none"
                elif "min" in row and "max" in row and entry["least"] != entry["greatest"] \
                        and entry["least_where"] == entry["greatest_where"]:
                    figure = f"{number(entry['least'])} to {quantity(entry['greatest'], entry['unit'])} " \
                             f"({entry['where']})"
                elif "min" in row and "max" in row and entry["least"] != entry["greatest"]:
                    figure = f"{quantity(entry['least'], entry['unit'])} ({entry['least_where']}) to " \
                             f"{quantity(entry['greatest'], entry['unit'])} ({entry['greatest_where']})"
                else:
                    figure = f"{quantity(entry['worst'], entry['unit'])} ({entry['where']})"
                rows.append([name, entry["limit"], figure, entry["source"], entry["status"]])
        verdict = f"SIGNOFF {self.report['verdict'].upper()}" if self.report else "unknown"
        intro = paragraph(f"The table below gives the worst figure of each row over the corners, from `signoff run "
                          f"signoff/letra.toml` in the {self.run_name} (verdict {verdict}).")
        return intro + markdown_table(header, rows)

    def corners(self):
        header = ["Corner", "MOS", "VDDA (V)", "VDDD (V)", "Temperature (°C)", "Resistors", "Capacitors"]
        rows = [[corner["name"], corner.get("process", ""), volts(corner.get("vdd")),
                 volts(corner.get("params", {}).get("vddd")), number(corner.get("temp")),
                 corner.get("res", "typical"), corner.get("cap", "typical")] for corner in self.config["corners"]]
        return paragraph("Every row is simulated at the sign-off corners below, unless its conditions name "
                         "fewer.") + list_table(header, rows)

    def mismatch(self):
        extracted = extracted_cells(self.mc.parent.parent)
        header = ["Row", "Samples", "Mean", "σ", "Mean − 3σ", "Mean + 3σ", "Limit", "Unit", "Source"]
        rows = []
        for row in self.config["rows"]:
            if row.get("statistic") != "3sigma":
                continue
            found = self.attempt(record.statistic, self.mc, row["name"])
            if not found:
                continue
            mean, sigma, count, unit, _ = found
            source = bench_source(self.config, row["figure"].split(".")[0], extracted)
            rows.append([label(row).replace(", mean ± 3σ", ""), str(count), number(mean), number(sigma),
                         number(mean - 3 * sigma),
                         number(mean + 3 * sigma), limit_text(row, unit=False), unit_text(unit), source])
        return paragraph(f"The longer mismatch set ({self.mc_name}) gives the figures below, with fixed seeds "
                         "at tt.") + list_table(header, rows)

    def layout_text(self):
        if not self.layout.is_file():
            self.problems.append(f"{self.layout}: no layout plot (make layout)")
        report = self.run.parent / "charge_amp" / "report.json"
        core = self.attempt(read_report, report)
        verdict = f"SIGNOFF {core['verdict'].upper()}" if core else "no verdict"
        return paragraph(f"In the same run, ``signoff run signoff/charge_amp.toml`` judged DRC, LVS and the "
                         f"sense-phase margin of the drawn core alone, with the verdict {verdict}.") + \
            [f".. figure:: {self.layout.name}", "   :width: 100%", "",
                "   The charge-amplifier core as drawn from the PDK's PCells."]

    # ------------------------------------------------------------------ plots

    def curves(self):
        lines = []
        for function, name in ((self.plot_frontend, "front-end transfer"), (self.plot_function, "function level"),
                               (self.plot_phase_margin, "phase-margin sweep"), (self.plot_offset, "offset histogram"),
                               (self.plot_replay, "model replay")):
            found = self.attempt(function)
            lines += found or paragraph(f"The {name} plot is missing from this build ({self.problems[-1]}).")
        return lines

    def figure(self, name, caption):
        return [f".. figure:: {name}", "   :width: 100%", ""] + \
            ["   " + line for line in textwrap.wrap(caption, 112, break_on_hyphens=False)] + [""]

    def plot_frontend(self):
        figure, (transfer, residual) = plt.subplots(1, 2, figsize=PLOT_SIZE)
        for corner in self.config["corners"]:
            path = self.run / "spec" / "frontend" / corner["name"] / "frontend.txt"
            values, points = post.read_values(path)
            if len(points) < 3 or any(len(point) != 2 for point in points):
                raise MeasureError(f"{path}: points of (C+ - C-, x) expected")
            cdiff = np.array([point[0] for point in points]) * 1e15
            x_mv = np.array([point[1] for point in points]) * 1e3
            slope, intercept, _ = measure.best_fit(cdiff, x_mv)
            transfer.plot(cdiff, x_mv, "o-", label=corner["name"])
            residual.plot(cdiff, (x_mv - slope * cdiff - intercept) / slope, "o-", label=corner["name"])
        transfer.set(xlabel="C+ − C− (fF)", ylabel="x (mV)", title="Sampled CDS output")
        residual.set(xlabel="C+ − C− (fF)", ylabel="deviation (fF)", title="Deviation from the best-fit line")
        for axes in (transfer, residual):
            axes.grid(True, alpha=0.3)
            axes.legend()
        source = bench_source(self.config, "frontend", self.extracted)
        self.save(figure, "frontend_transfer.png")
        return self.figure("frontend_transfer.png", f"Transfer of the front end at x, the sampled CDS output, "
                           f"at the three corners ({source}, frontend bench, {self.run_name}).")

    def plot_function(self):
        folder = self.run / "spec" / "function" / "tt"
        values, _ = post.read_values(folder / "function.txt")
        release, period, stop, cdiff = post.need(values, "release_s", "period_s", "stop_s", "cdiff_f")
        time, (level,) = measure.read_wrdata(folder / "function.dat", 1)
        level_ff = level * 1e3 / post.ideal_mv_per_ff(values)
        figure, axes = plt.subplots(figsize=PLOT_SIZE)
        axes.plot(time * 1e6, level_ff, linewidth=0.6, label="AOUTP − AOUTN")
        axes.axhline(cdiff * 1e15, color="black", linestyle="--", linewidth=0.8, label="C+ − C−")
        axes.axvline(release * 1e6, color="grey", linestyle=":", label="RST_N released")
        axes.axvspan((stop - post.LEVEL_CYCLES * period) * 1e6, stop * 1e6, color="grey", alpha=0.15,
                     label=f"last {post.LEVEL_CYCLES} cycles")
        axes.set(xlabel="time (µs)", ylabel="level (fF, through Vs/Cf)", title="Whole converter at tt")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="lower right")
        source = bench_source(self.config, "function", self.extracted)
        self.save(figure, "function_level.png")
        return self.figure("function_level.png", f"Analog level of the whole converter at tt with the bench "
                           f"sensor, read as capacitance ({source}, function bench, {self.run_name}).")

    def plot_phase_margin(self):
        values = read_values(self.pm / "spec" / "values.csv")
        rows = (("phase_margin", "sense", "-"), ("ca_reset_stability", "reset", "--"),
                ("ca_cm_stability", "common mode", ":"))
        figure, axes = plt.subplots(figsize=PLOT_SIZE)
        colours = dict(zip((corner["name"] for corner in self.config["corners"]), ("C0", "C1", "C2", "C3")))
        for row, name, style in rows:
            figures = values.get(row)
            if not figures:
                raise MeasureError(f"{self.pm}/spec/values.csv: no figure of the row {row}")
            for corner in colours:
                points = sorted((parse_farad(where), value) for where, at, value, _ in figures if at == corner)
                if len(points) < 2:
                    raise MeasureError(f"{self.pm}/spec/values.csv: {row} has {len(points)} cpar points at {corner}")
                cpar, margin_deg = zip(*points)
                axes.plot(np.array(cpar) * 1e12, margin_deg, style, marker="o", color=colours[corner],
                          label=f"{name}, {corner}")
        for row in self.config["rows"]:
            if row["name"] in ("phase_margin", "ca_reset_stability") and "min" in row:
                axes.axhline(row["min"], color="grey", linewidth=0.8)
        axes.set(xlabel="parasitic capacitance per input (pF)", ylabel="phase margin (°)",
                 title="Charge-amplifier loops")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize="small", ncol=3, loc="lower right")
        source = bench_source(self.config, "ca_loop", extracted_cells(self.pm))
        self.save(figure, "phase_margin.png")
        return self.figure("phase_margin.png", f"Phase margins of the charge amplifier against the parasitic "
                           f"capacitance at each input ({source}, ca_loop bench swept by make datasheet at the time "
                           f"of this build). The "
                           f"grey lines are the limits of the sense and reset rows.")

    def plot_offset(self):
        mean, sigma, count, unit, _ = record.statistic(self.mc, "offset")
        folders = sorted((self.mc.parent / "offset").glob("*_sample_*"))
        if len(folders) != count:
            raise MeasureError(f"{self.mc.parent}/offset: {len(folders)} sample folders for {count} samples")
        offsets = np.array([post.offset(folder)["offset_ff"] for folder in folders])
        # The figures in values.csv went through six printed digits.
        if abs(offsets.mean() - mean) > 1e-3 * sigma + 1e-6 or abs(offsets.std(ddof=1) - sigma) > 1e-3 * sigma:
            raise MeasureError(f"{self.mc.parent}/offset: the samples give mean {offsets.mean():.4g} and sigma "
                               f"{offsets.std(ddof=1):.4g}, values.csv {mean:.4g} and {sigma:.4g}")
        figure, axes = plt.subplots(figsize=PLOT_SIZE)
        axes.hist(offsets, bins=12, color="C0", edgecolor="white")
        for bound in (mean - 3 * sigma, mean + 3 * sigma):
            axes.axvline(bound, color="C1", linestyle="--")
        for row in self.config["rows"]:
            if row["name"] == "offset":
                for bound in (row.get("min"), row.get("max")):
                    if bound is not None:
                        axes.axvline(bound, color="grey")
        axes.set(xlabel=f"input-referred offset ({unit})", ylabel="samples",
                 title=f"{count} mismatch samples at tt: mean {mean:.3g} {unit}, σ {sigma:.3g} {unit}")
        axes.grid(True, alpha=0.3)
        source = bench_source(self.config, "offset", extracted_cells(self.mc.parent.parent))
        self.save(figure, "offset_histogram.png")
        return self.figure("offset_histogram.png", f"Offset of the {count} mismatch samples ({self.mc_name}, "
                           f"{source}). Dashed lines are mean ± 3σ, grey lines the limits. The trip point is read "
                           "halfway between two strobes of the bench's ramp, so the samples fall on its step.")

    def plot_replay(self):
        time, sensor, level, bits = read_replay(self.replay)
        rate = 1 / CYCLE_S
        shown = time >= time[-1] - REPLAY_SHOWN_S
        density = np.convolve(bits, np.ones(post.LEVEL_CYCLES) / post.LEVEL_CYCLES)[:len(bits)]
        figure, (trace, bitstream) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True,
                                                  gridspec_kw={"height_ratios": (3, 1)})
        trace.plot(time[shown] * 1e3, level[shown], linewidth=0.4, label="level")
        trace.plot(time[shown] * 1e3, sensor[shown], color="black", linewidth=0.8, label="C+ − C−")
        trace.set(ylabel="fF", title="Model replay of a 200 Hz sine of ±25 fF")
        trace.legend(loc="upper right")
        bitstream.plot(time[shown] * 1e3, density[shown], linewidth=0.6)
        bitstream.set(xlabel="time (ms)", ylabel="ones density")
        for axes in (trace, bitstream):
            axes.grid(True, alpha=0.3)
        self.save(figure, "replay.png")

        frequency, power_db = spectrum(level, rate)
        figure, axes = plt.subplots(figsize=PLOT_SIZE)
        axes.semilogx(frequency[1:], power_db[1:], linewidth=0.6)
        axes.axvline(SIGNAL_BAND_HZ, color="grey", linestyle="--", label="1 kHz signal band")
        axes.set(xlabel="frequency (Hz)", ylabel="power (dB relative to the tone)",
                 title="Spectrum of the replayed level, Hann window")
        axes.grid(True, alpha=0.3)
        axes.legend()
        self.save(figure, "replay_spectrum.png")
        return self.figure("replay.png", "The behavioural model replaying a 200 Hz sine of ±25 fF at tt: the "
                           "level over the last two periods of the sine, and the ones density of the bitstream over "
                           f"64 cycles (model, {self.replay_name}).") + \
            self.figure("replay_spectrum.png", f"Spectrum of the replayed level (model, {self.replay_name}).")

    def save(self, figure, name):
        """Keep a plot in memory, since nothing is written when an input is missing."""
        figure.tight_layout()
        image = io.BytesIO()
        figure.savefig(image, format="png", dpi=PLOT_DPI)
        plt.close(figure)
        self.images[name] = image.getvalue()

    def write_images(self):
        self.plots.mkdir(parents=True, exist_ok=True)
        for name, image in self.images.items():
            (self.plots / name).write_bytes(image)

    # ------------------------------------------------------------------ output

    def pending(self):
        rows = []
        for line in self.attempt(lambda: self.pending_list.read_text().splitlines()) or []:
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                rows.append([words[0], words[1] if len(words) > 1 else ""])
        return list_table(["Item", "Reason"], rows, (25, 75))

    def blocks(self):
        return {"corners": self.corners(), "characteristics": self.characteristics(),
                "mismatch": self.mismatch(), "curves": self.curves(), "layout": self.layout_text(),
                "pending": self.pending()}


def parse_farad(where):
    match = re.search(r"cpar=([\d.]+)([fpn]?)", where)
    if not match:
        raise MeasureError(f"no cpar in '{where}'")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match[2]]


def read_replay(path):
    """Time, input, level and decision of each cycle of the model's replay file."""
    columns = (REPLAY_CYCLE, REPLAY_INPUT, REPLAY_LEVEL, REPLAY_BIT)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            entries = list(reader)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(entry[name]) for name in columns] for entry in entries])
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: a value is not a number") from None
    if len(data) < 64 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than 64 finite rows")
    if np.any(np.diff(data[:, 0]) != 1):
        raise MeasureError(f"{path}: the cycles do not follow one another")
    return data[:, 0] * CYCLE_S, data[:, 1], data[:, 2], data[:, 3]


def spectrum(samples, rate):
    """One-sided power spectrum with a Hann window, in dB relative to its peak."""
    window = np.hanning(len(samples))
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    peak = power[1:].max()
    if peak <= 0:
        raise MeasureError("the record does not move")
    return np.fft.rfftfreq(len(samples), 1 / rate), 10 * np.log10(np.maximum(power, peak * 1e-20) / peak)


def replace_blocks(text, blocks, begin, end):
    """Text with each generated block between its begin and end markers replaced."""
    lines = text.splitlines()
    for name, body in blocks.items():
        start_marker, end_marker = begin.format(name=name), end.format(name=name)
        try:
            start = lines.index(start_marker)
            stop = lines.index(end_marker, start)
        except ValueError:
            raise MeasureError(f"no markers '{start_marker}' and '{end_marker}'") from None
        lines[start + 1:stop] = [""] + body + [""]
    return "\n".join(lines) + "\n"


RST_MARKERS = (".. begin generated: {name}", ".. end generated: {name}")
MARKDOWN_MARKERS = ("<!-- begin generated: {name} -->", "<!-- end generated: {name} -->")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m letra.datasheet")
    parser.add_argument("--config", default="signoff/letra.toml")
    parser.add_argument("--run", required=True, help="folder of a signoff run, build/signoff/letra")
    parser.add_argument("--run-name", required=True, help="words naming the run, e.g. 'CI run of 1a2b3c4'")
    parser.add_argument("--mc", required=True, help="values.csv of make mc")
    parser.add_argument("--mc-name", required=True)
    parser.add_argument("--replay", required=True, help="replay CSV of the model")
    parser.add_argument("--replay-name", default="make model at tt")
    parser.add_argument("--pm", required=True, help="folder of the ca_loop parasitic sweep")
    parser.add_argument("--layout", default="doc/charge_amp_layout.png")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--doc", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--partial", action="store_true",
                        help="write what can be written, marking missing figures, and still fail")
    options = parser.parse_args(argv[1:])

    try:
        sheet = Datasheet(options.config, options.run, options.run_name, options.mc, options.mc_name,
                          options.replay, options.pm, options.layout, Path(options.doc).parent,
                          options.pending, options.replay_name)
        blocks = sheet.blocks()
        results = sheet.results_markdown()
        doc = replace_blocks(Path(options.doc).read_text(), blocks, *RST_MARKERS)
        readme = replace_blocks(Path(options.readme).read_text(), {"results": results}, *MARKDOWN_MARKERS)
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for problem in sheet.problems:
        print(f"datasheet: missing: {problem}", file=sys.stderr)
    if sheet.problems and not options.partial:
        print(f"datasheet: {len(sheet.problems)} figures or files missing, nothing written", file=sys.stderr)
        return 1
    sheet.write_images()
    Path(options.doc).write_text(doc)
    Path(options.readme).write_text(readme)
    if sheet.problems:
        print(f"datasheet: written with {len(sheet.problems)} figures or files missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
