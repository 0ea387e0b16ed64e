# ==============================================================================
# flow.py  slack and router figures of the routed phase logic
# ==============================================================================
# Reads what `make logic` left in build/logic and prints the flow bench's
# figures. Each corner is timed alone with its own Liberty.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
RESULTS = "work/results/ihp-sg13g2/phase_logic/base"
ROUTE_LOG = "work/logs/ihp-sg13g2/phase_logic/base/5_2_route.log"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def router_violations(text):
    """The last violation count of the detailed router's log."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("no DRT-0199 violation count in the routing log")
    return int(counts[-1])


def slack(text, name):
    """The value of the line 'NAME number' that sta.tcl prints."""
    lines = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.M)
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} lines of {name} in the timing report")
    try:
        value = float(lines[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {lines[0]}") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{name} of {lines[0]} ns means no path was timed")
    return value


def worst(values):
    """The smallest slack of {corner: slack}, with its corner."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


def time_corner(build, corner, folder):
    """(setup, hold) slack in ns of one Liberty corner."""
    results = build / RESULTS
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing; run make logic")
    env = dict(os.environ, LOGIC_RESULTS=str(results), LOGIC_CORNER=corner)
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as out:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                              stdout=out, stderr=subprocess.STDOUT, env=env, timeout=300)
    text = log.read_text()
    if done.returncode or re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    return slack(text, "setup_slack_ns"), slack(text, "hold_slack_ns")


def figures(build, folder):
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = time_corner(build, corner, folder)
    route_log = build / ROUTE_LOG
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing; run make logic")
    return {
        "setup_slack_ns":    worst(setup)[0],
        "hold_slack_ns":     worst(hold)[0],
        "router_violations": router_violations(route_log.read_text()),
    }


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "logic"
    folder = Path(os.environ.get("SIGNOFF_DIR", build))
    try:
        values = figures(build.resolve(), folder)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
