# ==============================================================================
# points.py  loop-free front-end points, one ngspice run each
# ==============================================================================
# ngspice hangs on a second reset after a d_cosim run, so every point gets its
# own process and folder under $SIGNOFF_DIR.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from letra import post
from letra.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RIG = ROOT / "benches" / "frontend_rig.inc"
POINT = ROOT / "benches" / "frontend_point.inc"
LOGIC = ROOT / "benches" / "phase_logic.inc"

SENSOR_FF = (-50, -25, 0, 25, 50)
SUPPLY_STEP_V = 10e-3

# (parasitic capacitance, C+ - C-, VDDA step between the clamp opening and the x sample)
SWEEPS = {
    "frontend":    [(2e-12, cdiff * 1e-15, 0.0) for cdiff in SENSOR_FF],
    "parasitic":   [(cpar, cdiff * 1e-15, 0.0) for cpar in (2e-12, 5e-12) for cdiff in (-50, 50)],
    "supply_step": [(2e-12, 0.0, step) for step in (0.0, SUPPLY_STEP_V)],
}
POINT_MINUTES = 20

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?\s*$|"
                     r"no such vector|cannot open|unable to open")


def environment():
    """The files that signoff hands a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "points"))
    files = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name} does not name a file; run this under signoff")
        files[name] = Path(os.environ[name]).resolve()
    return folder, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"]


def logic_text(folder):
    """The co-simulated logic, with each $ROOT file linked into the point's folder.

    ngspice folds the case of a sim_args path, so the link gets a lower-case name.
    """
    def link(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise MeasureError(f"{target} is missing; build it with make rtl")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"./{place.name}"

    return re.sub(r"\$ROOT/([^\"\s]+)", link, LOGIC.read_text())


def write_deck(folder, bench, header, netlist, cpar, cdiff, step=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.txt").unlink(missing_ok=True)
    lines = [f"letra-sense {bench}: C+ - C- = {cdiff * 1e15:g} fF, {cpar * 1e12:g} pF per input, "
             f"VDDA step {step * 1e3:g} mV",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".param cdiff={cdiff!r} cpar={cpar!r} vstep={step!r}",
             f'.include "{RIG}"',
             logic_text(folder),
             f'.include "{POINT}"',
             ".end"]
    deck = folder / "point.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_point(folder, deck):
    """Run one deck; the values it wrote, or a MeasureError that says why there are none."""
    log = folder / "point.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=POINT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck} ran longer than {POINT_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise MeasureError(f"{deck}: {reason}")
    return read_point(folder / "point.txt")


def read_point(path):
    """The 'name = value' lines that a point's print wrote."""
    values = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in filter(str.strip, lines):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else np.nan
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise MeasureError(f"{path}: no finite value in '{line.strip()}'")
        values[match[1]] = value
    post.need(values, "x_v", "cm_change_v", "cf_f", "source_v")
    return values


def common(rows, name):
    """A value that every point must share, such as Cf."""
    found = np.array([row[name] for row in rows])
    if np.ptp(found) > 1e-9 * np.max(np.abs(found)):
        raise MeasureError(f"{name} differs between the points")
    return float(found[0])


def summary_text(bench, rows):
    if bench == "frontend":
        points = [f"point {row['cdiff_f']!r} {row['x_v']!r}" for row in rows]
    elif bench == "supply_step":
        points = [f"point {row['step_v']!r} {row['x_v']!r}" for row in rows]
    else:
        points = [f"point {row['cpar_f']!r} {row['cdiff_f']!r} {row['x_v']!r} {row['cm_change_v']!r}" for row in rows]
    return "\n".join(points + [f"cf_f {common(rows, 'cf_f')!r}", f"vs_v {common(rows, 'source_v')!r}"]) + "\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in SWEEPS:
        print(f"usage: python3 -m letra.points {{{'|'.join(SWEEPS)}}} (as a signoff command bench)", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder, header, netlist = environment()
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    rows, failed = [], []
    for index, (cpar, cdiff, step) in enumerate(SWEEPS[bench]):
        point = folder / f"{bench}_{index}"
        try:
            values = run_point(point, write_deck(point, bench, header, netlist, cpar, cdiff, step))
            rows.append(values | {"cpar_f": cpar, "cdiff_f": cdiff, "step_v": step})
        except MeasureError as error:
            failed.append(str(error))
    if failed:
        for reason in failed:
            print(f"{bench}: point failed: {reason}", file=sys.stderr)
        return 1

    try:
        (folder / f"{bench}.txt").write_text(summary_text(bench, rows))
    except MeasureError as error:
        print(f"{bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    return post.report(bench, folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
