# ==============================================================================
# logic.py  Icarus benches of the phase logic
# ==============================================================================
# Compiles and runs the self-checking bench and the reset test in the run
# folder ($SIGNOFF_DIR), and prints the figure line of each.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "failures":        ["rtl/phase_logic.sv", "model/letra.sv", "tests/logic/tb_phase_logic.sv"],
    "unknown_outputs": ["rtl/phase_logic.sv", "tests/logic/tb_reset.sv"],
}


class LogicError(Exception):
    pass


def figure(text, name):
    """The count on the bench's single line 'NAME = N'."""
    counts = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(counts) != 1:
        raise LogicError(f"{len(counts)} lines of {name} in the bench output")
    if not counts[0].isdigit():
        raise LogicError(f"{name} is not a count: {counts[0]}")
    return int(counts[0])


def run_bench(name, sources, folder):
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise LogicError(f"missing source: {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise LogicError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise LogicError(f"vvp stopped with code {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return figure(ran.stdout, name)


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for name, sources in BENCHES.items():
        try:
            value = run_bench(name, sources, folder)
        except (LogicError, OSError, subprocess.TimeoutExpired) as error:
            print(f"logic {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
