#!/usr/bin/env python3
# ==============================================================================
# spice_view.py  SPICE view of the routed phase logic
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOP = "phase_logic"
MOS = re.compile(r"^X\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", re.I | re.M)

# Design port names against the names of the phases subcircuit, in its order.
PORTS = [("VDD", "VDDD"), ("VSS", "VSS"), ("D1", "D1"), ("D2", "D2"), ("D3", "D3"), ("D4", "D4"),
         ("RST_N", "RST_N"), ("DEC", "DECL"), ("BITS", "BITS"), ("RST", "RSTL"), ("CLP", "CLPL"),
         ("STM", "STML"), ("SMP", "SMPL"), ("HLD", "HLDL"), ("RFS", "RFSL"), ("INIT", "INITL")]


def kit_cells(library):
    """{cell: [ports]} of every .subckt in the kit's cell netlist."""
    cells = {}
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise SystemExit(f"no subcircuit in {library}")
    return cells


def mos_counts(library):
    """{cell: number of MOS instances} from the kit's cell netlist."""
    counts, cell = {}, None
    for line in library.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
            counts[cell] = 0
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and MOS.match(line):
            counts[cell] += 1
    return counts


def write_stubs(cells, path):
    lines = []
    for name, ports in cells.items():
        lines.append(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});")
        lines.extend(f"    inout {port};" for port in ports)
        lines.append("endmodule\n")
    path.write_text("\n".join(lines))


def run(command, log, env=None):
    with open(log, "w") as out:
        if subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode:
            raise SystemExit(f"{command[0]} failed, see {log}")


def design_ports(verilog):
    """The port names of the top module in the netlist with supplies."""
    header = re.search(rf"^module\s+{TOP}\s*\(([^)]*)\);", verilog, re.M)
    if not header:
        raise SystemExit(f"no module {TOP} in the netlist with supplies")
    return header.group(1).replace(",", " ").split()


def instances(text):
    """The instance lines of a SPICE netlist, each as (name, nets, cell)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found.append((words[0], words[1:-1], words[-1]))
    return found


def wire_loads(spef):
    """{net: total capacitance in fF} of every net in the flow's SPEF."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", spef, re.M)
    if not units:
        raise SystemExit("no capacitance unit in the SPEF")
    scale = float(units.group(1)) * (1000.0 if units.group(2) == "PF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", spef.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef, re.M):
        loads[names.get(key, key).replace("\\", "")] = float(value) * scale
    if not loads:
        raise SystemExit("no net in the SPEF")
    return loads


def view(raw, ports, counts, loads):
    """The phases subcircuit from Yosys' top-level SPICE, with the hand netlist's ports."""
    if sorted(ports) != sorted(name for name, _ in PORTS):
        raise SystemExit(f"ports {ports} differ from the view's {[name for name, _ in PORTS]}")
    stray = [line for line in raw.splitlines() if line.strip() and line.strip()[0] not in "*Xx"]
    if stray:
        raise SystemExit(f"Yosys wrote more than instances: {stray[0]}")

    rename = dict(PORTS)
    body = []
    cells = {}
    for name, nets, cell in instances(raw):
        if cell not in counts:
            raise SystemExit(f"{name} is no kit cell: {cell}")
        cells[cell] = cells.get(cell, 0) + 1
        body.append(" ".join([name.lower()] + [rename.get(net, net) for net in nets] + [cell]))
    if not body:
        raise SystemExit("Yosys wrote no instance")
    missing = [name for _, name in PORTS if not any(name in line.split()[1:-1] for line in body)]
    if missing:
        raise SystemExit(f"ports without a connection: {missing}")

    nets = {net for line in body for net in line.split()[1:-1]}
    strange = sorted(set(loads) - {name for name, _ in PORTS} - nets)
    if strange:
        raise SystemExit(f"SPEF nets not in the netlist: {strange}")
    wires = [f"cw{index} {rename.get(net, net)} VSS {loads[net]:.3g}f"
             for index, net in enumerate(sorted(loads)) if loads[net] > 0]

    mos = sum(counts[cell] * number for cell, number in cells.items())
    table = [f"* {number:4d}  {cell}" for cell, number in sorted(cells.items())]
    return "\n".join([
        "* " + "=" * 78,
        "* phases.spice  routed phase logic, generated",
        "* " + "=" * 78,
        "* Written by flow/spice_view.py (make logic) from the netlist that the stock",
        "* flow routed. Edit rtl/phase_logic.sv or flow/ instead of this file.",
        "",
        f"* {sum(cells.values())} cells, {mos} MOS",
        *table,
        "",
        ".subckt phases " + " ".join(view_name for _, view_name in PORTS),
        "",
        *body,
        "",
        "* wire loads, each net's capacitance from the flow's SPEF lumped to VSS",
        *wires,
        "",
        ".ends phases",
        "",
    ])


def main(argv):
    if len(argv) != 3:
        print("usage: spice_view.py RESULTS_DIR OUT.spice", file=sys.stderr)
        return 2
    results, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    work = out.parent / "view"
    work.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    # cell stubs
    cells = kit_cells(library)
    write_stubs(cells, work / "cell_stubs.v")

    # netlist with supplies
    env = dict(os.environ, LOGIC_RESULTS=str(results), LOGIC_VIEW=str(work))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(HERE / "export_pwr.tcl")],
        work / "export_pwr.log", env)

    # SPICE
    script = (f"read_verilog -lib {work / 'cell_stubs.v'}; read_verilog {work / 'phase_logic_pwr.v'}; "
              f"hierarchy -check -top {TOP}; write_spice -neg VSS -pos VDD {work / 'phase_logic.raw.spice'}")
    run(["yosys", "-q", "-p", script], work / "yosys.log")

    ports = design_ports((work / "phase_logic_pwr.v").read_text())
    loads = wire_loads((results / "6_final.spef").read_text())
    out.write_text(view((work / "phase_logic.raw.spice").read_text(), ports, mos_counts(library), loads))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
