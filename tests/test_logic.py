# ==============================================================================
# test_logic.py  figures of the logic benches and the flow
# ==============================================================================

import importlib.util
import re

import pytest

from letra import flow, logic
from letra.flow import FlowError
from letra.logic import LogicError

ROOT = logic.ROOT

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

STA_LOG = """\
Startpoint: D1 (clock source 'tap1')
   0.1980   slack (MET)
corner fast
setup_slack_ns 19.8574
hold_slack_ns 0.1658
"""


# ------------------------------------------------------------------ router
def test_router_takes_last_count():
    assert flow.router_violations(ROUTE_LOG) == 0
    assert flow.router_violations(ROUTE_LOG.replace("= 0.", "= 7.")) == 7


def test_router_without_count_fails():
    with pytest.raises(FlowError):
        flow.router_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowError):
        flow.router_violations("")


def test_router_garbled_count_fails():
    with pytest.raises(FlowError):
        flow.router_violations("[INFO DRT-0199]   Number of violations = many.\n")


# ------------------------------------------------------------------ slack
def test_slack_reads_its_line():
    assert flow.slack(STA_LOG, "setup_slack_ns") == pytest.approx(19.8574)
    assert flow.slack(STA_LOG, "hold_slack_ns") == pytest.approx(0.1658)


def test_negative_slack_is_kept():
    assert flow.slack(STA_LOG.replace("0.1658", "-0.0420"), "hold_slack_ns") == pytest.approx(-0.042)


def test_slack_missing_garbled_or_unconstrained_fails():
    with pytest.raises(FlowError):
        flow.slack(STA_LOG.replace("hold_slack_ns 0.1658\n", ""), "hold_slack_ns")
    with pytest.raises(FlowError):
        flow.slack(STA_LOG.replace("0.1658", "nan"), "hold_slack_ns")
    with pytest.raises(FlowError):
        flow.slack(STA_LOG.replace("0.1658", "x.2"), "hold_slack_ns")
    with pytest.raises(FlowError):
        flow.slack(STA_LOG.replace("0.1658", "1e+30"), "hold_slack_ns")
    with pytest.raises(FlowError):
        flow.slack(STA_LOG + "hold_slack_ns 0.2\n", "hold_slack_ns")


def test_worst_corner_in_both_orders():
    assert flow.worst({"slow": 0.395, "fast": 0.166}) == (0.166, "fast")
    assert flow.worst({"fast": 0.395, "slow": 0.166}) == (0.166, "slow")
    assert flow.worst({"slow": -1.0, "fast": 2.0}) == (-1.0, "slow")
    with pytest.raises(FlowError):
        flow.worst({})


def test_flow_without_build_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.figures(tmp_path, tmp_path)


# ------------------------------------------------------------------ benches
def test_bench_count_is_read():
    text = "miss at 6750.000 ns, cycle 7: A1 to A2 gap\nlogic bench: 11067 checks, 3 missed\nfailures = 3\n"
    assert logic.figure(text, "failures") == 3
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_bench_count_missing_twice_or_garbled_fails():
    with pytest.raises(LogicError):
        logic.figure("logic bench: 11067 checks, 3 missed\n", "failures")
    with pytest.raises(LogicError):
        logic.figure("failures = 1\nfailures = 0\n", "failures")
    with pytest.raises(LogicError):
        logic.figure("failures = x\n", "failures")
    with pytest.raises(LogicError):
        logic.figure("failures = -1\n", "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.run_bench("failures", ["rtl/no_such_file.sv"], tmp_path)


# ------------------------------------------------------------------ ports
def subckt_ports(path, name):
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", path.read_text(), re.M | re.I)
    assert header, f"no subcircuit {name} in {path}"
    return header.group(1).split()


def test_views_share_the_port_order():
    spec = importlib.util.spec_from_file_location("spice_view", ROOT / "flow" / "spice_view.py")
    spice_view = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(spice_view)
    order = [view_name for _, view_name in spice_view.PORTS]
    assert subckt_ports(ROOT / "benches" / "phase_logic.inc", "phase_logic") == order
    assert subckt_ports(ROOT / "circuits" / "phases.spice", "phases") == order

    header = re.search(r"module\s+phase_logic\s*\((.*?)\);", (ROOT / "rtl" / "phase_logic.sv").read_text(), re.S)
    rtl_ports = re.findall(r"\b(?:input|output)\s+(?:wire|logic)\s+(\w+)", header.group(1))
    assert sorted(rtl_ports + ["VDD", "VSS"]) == sorted(name for name, _ in spice_view.PORTS)


# ------------------------------------------------------------------ output cells
OUTPUTS = ["RSTL", "CLPL", "STML", "SMPL", "HLDL", "RFSL", "INITL", "BITS"]


def drivers_and_loads(path, name):
    """{net: [cells]} for every instance output and {net: fF} for every capacitor to VSS."""
    text = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", path.read_text(), re.M | re.S | re.I).group(0)
    text = re.sub(r"\n\+", " ", text)
    drivers, loads = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX":
            drivers.setdefault(words[1], []).append(words[-1])
        if words[0][0] in "cC" and words[2] == "VSS":
            loads[words[1]] = float(words[3].rstrip("f"))
    return drivers, loads


def test_cosimulated_outputs_are_the_routed_cells():
    routed, routed_loads = drivers_and_loads(ROOT / "circuits" / "phases.spice", "phases")
    cosim, cosim_loads = drivers_and_loads(ROOT / "benches" / "phase_logic.inc", "phase_logic")
    for pin in OUTPUTS:
        assert len(routed.get(pin, [])) == 1, f"{pin} has no single driver in the routed netlist"
        assert cosim.get(pin) == routed[pin], f"{pin} is driven by {cosim.get(pin)}, routed by {routed[pin]}"
        assert cosim_loads.get(pin) == pytest.approx(routed_loads[pin], abs=1e-3), f"{pin} wire load differs"


def test_no_bridge_drives_a_pin():
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / "phase_logic.inc").read_text())
    ports = set(subckt_ports(ROOT / "benches" / "phase_logic.inc", "phase_logic"))
    models = set(re.findall(r"^\.model\s+(\S+)\s+dac_bridge\b", text, re.M))
    driven = [outputs.split() for outputs, model in re.findall(r"^a\S*\s+\[[^]]*\]\s+\[([^]]*)\]\s+(\S+)", text, re.M)
              if model in models]
    assert driven, "no output bridge found"
    for outputs in driven:
        assert not ports & set(outputs), f"a bridge drives {sorted(ports & set(outputs))}"
