# ==============================================================================
# test_kit_devices.py  kit device ranges in every circuit netlist
# ==============================================================================

import re
from pathlib import Path

import pytest

from letra.measure import MeasureError
from letra.model import spice_number

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
CASE = ROOT / "tests" / "cases" / "kit_devices" / "out_of_range.spice"


# ------------------------------------------------------------------------------
# Kit ranges, in um and um2
# ------------------------------------------------------------------------------

# SG13G2 KLayout DRC deck, maximal rule set (sg13g2_maximal.drc), MIM.f and MIM.g
MIM_AREA_MIN = 1.3
MIM_AREA_MAX = 5625.0

# SG13G2 KLayout PCell technology parameters (sg13g2_tech.json)
MIM_SIDE_MIN = 1.14                                            # cmim_minLW
MOS = {
    #                 L min  L max  finger min  finger max  ng max
    "sg13_hv_nmos": (0.45,  10.0,  0.30,       10.0,       100),   # nmosHV_
    "sg13_hv_pmos": (0.40,  10.0,  0.30,       10.0,       100),   # pmosHV_
    "sg13_lv_nmos": (0.13,  10.0,  0.15,       10.0,       100),   # nmos_
    "sg13_lv_pmos": (0.13,  10.0,  0.15,       10.0,       100),   # pmos_
}
RPPD_W = (0.5, 1000.0)                                         # rppd_minW, rppd_maxW
RPPD_L = (0.5, 1000.0)                                         # rppd_minL, rppd_maxL

NODES = {"cap_cmim": 2, "rppd": 3} | {model: 4 for model in MOS}
KIT_CELL = re.compile(r"sg13g2_\w+")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def statements(path):
    """(line number, words) of every statement, continuations joined, comments dropped."""
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1][1].extend(line[1:].split())
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((number, line.split()))
    return joined


def subcircuit_names(paths):
    names = set()
    for path in paths:
        for _, words in statements(path):
            if words[0].lower() == ".subckt" and len(words) > 1:
                names.add(words[1].lower())
    return names


def known_subcircuits():
    """Every .subckt of the project, circuits and bench includes alike."""
    return subcircuit_names(CIRCUITS + sorted((ROOT / "benches").glob("*.inc")))


def size(parameters, key, name):
    if key not in parameters:
        raise MeasureError(f"{name}: no {key}")
    return spice_number(parameters[key]) * 1e6


def count(parameters, key, name):
    value = parameters.get(key, "1")
    if not re.fullmatch(r"\d+", value):
        raise MeasureError(f"{name}: {key}={value} is no whole number")
    return int(value)


def outside(value, low, high):
    return value < low * (1 - 1e-9) or value > high * (1 + 1e-9)


def device_problems(model, name, parameters):
    """Rules broken by one kit device, as short phrases."""
    found = []
    if model in MOS:
        l_min, l_max, finger_min, finger_max, ng_max = MOS[model]
        length = size(parameters, "l", name)
        width = size(parameters, "w", name)
        fingers = count(parameters, "ng", name)
        count(parameters, "m", name)
        if not all(key in parameters for key in ("as", "ad", "ps", "pd")):
            found.append("junction areas missing")
        if outside(length, l_min, l_max):
            found.append("gate length")
        if fingers < 1 or fingers > ng_max:
            found.append("finger count")
        elif outside(width / fingers, finger_min, finger_max):
            found.append("finger width")
    elif model == "cap_cmim":
        width = size(parameters, "w", name)
        length = size(parameters, "l", name)
        if min(width, length) < MIM_SIDE_MIN * (1 - 1e-9):
            found.append("MIM side")
        if outside(width * length, MIM_AREA_MIN, MIM_AREA_MAX):
            found.append("MIM area")
    elif model == "rppd":
        if outside(size(parameters, "w", name), *RPPD_W):
            found.append("rppd width")
        if outside(size(parameters, "l", name), *RPPD_L):
            found.append("rppd length")
    return found


def problems(path, subcircuits):
    """(instance, problem) for every kit device out of range or line that cannot be read."""
    found = []
    for number, words in statements(path):
        lower = [word.lower() for word in words]
        where = f"{path.name}:{number} {words[0]}"
        named = [word for word in lower if word in NODES]
        if not lower[0].startswith("x"):
            if named:
                found.append((words[0], "kit device outside an x instance"))
            continue
        positional = [word for word in lower if "=" not in word]
        model = positional[-1]
        if model in NODES:
            nodes = positional[1:-1]
            if len(nodes) != NODES[model]:
                found.append((words[0], f"{len(nodes)} nodes"))
                continue
            parameters = dict(word.split("=", 1) for word in lower if "=" in word)
            try:
                found += [(words[0], problem) for problem in device_problems(model, where, parameters)]
            except MeasureError as error:
                found.append((words[0], f"unreadable ({error})"))
        elif named:
            found.append((words[0], "kit device name out of place"))
        elif not KIT_CELL.fullmatch(model) and model not in subcircuits:
            found.append((words[0], f"unknown subcircuit {model}"))
    return found


# ------------------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------------------

def test_the_circuits_are_there():
    names = {path.stem for path in CIRCUITS}
    assert {"integrator", "dac", "comparator", "bias", "phases", "ota_fc"} <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.name for path in CIRCUITS])
def test_every_kit_device_is_in_range(path):
    found = problems(path, known_subcircuits())
    assert not found, "\n".join(f"{name}: {problem}" for name, problem in found)



# ------------------------------------------------------------------------------
# Planted cases
# ------------------------------------------------------------------------------

EXPECTED = {
    ("xnl", "gate length"), ("xns", "gate length"), ("xnw", "finger width"), ("xnf", "finger width"),
    ("xng", "finger count"),
    ("xpl", "gate length"), ("xps", "gate length"), ("xpw", "finger width"),
    ("xln", "gate length"), ("xlp", "finger width"),
    ("xcb", "MIM area"), ("xca", "MIM area"), ("xcs", "MIM side"),
    ("xrw", "rppd width"), ("xrl", "rppd length"),
    ("xun", "3 nodes"), ("xuj", "junction areas missing"), ("xum", "unknown subcircuit unknown_device"),
}


def test_every_planted_case_is_reported():
    found = problems(CASE, subcircuit_names([CASE]))
    unreadable = {name for name, problem in found if problem.startswith("unreadable")}
    assert unreadable == {"xul", "xuv"}
    assert {item for item in found if item[0] not in unreadable} == EXPECTED
