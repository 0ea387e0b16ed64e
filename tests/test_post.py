# ==============================================================================
# test_post.py  bench figures from synthetic run files
# ==============================================================================

import os

import numpy as np
import pytest

from letra import post
from letra.measure import MeasureError

PERIOD = 1e-6
RELEASE = 10e-6


def write_function(folder, level_mv, lock_cycles, cycles=100, cf=0.5e-12, cdiff="50e-15"):
    """A tracking triangle: slews to level in lock_cycles, then toggles +-12.5 mV around it."""
    stop = RELEASE + cycles * PERIOD
    (folder / "function.txt").write_text(
        f"cf_f {cf}\nvs_v 1.5\nrelease_s {RELEASE}\nperiod_s {PERIOD}\nstop_s {stop}\ncdiff_f {cdiff}\n")
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    cycle = np.floor((time - RELEASE) / PERIOD)
    phase = (time - RELEASE) / PERIOD - cycle
    slewing = np.clip(cycle, 0, None) * level_mv / lock_cycles
    toggling = level_mv + 12.5 * np.where(cycle % 2 == 0, 2 * phase - 1, 1 - 2 * phase)
    level = np.where(time < RELEASE, 0.0, np.where(cycle < lock_cycles, slewing, toggling)) * 1e-3
    np.savetxt(folder / "function.dat", np.column_stack([time, level]))


def test_function_level_and_startup(tmp_path):
    write_function(tmp_path, 150.0, 6)
    figures = post.function(tmp_path)
    assert figures["level_mv"] == pytest.approx(150.0, abs=0.2)
    assert figures["level_ff"] == pytest.approx(50.0, abs=0.1)
    assert figures["sensitivity_mv_ff"] == pytest.approx(3.0, abs=0.01)
    # within two steps (50 mV) of 150 mV from the third or fourth sample on
    assert figures["startup_cycles"] in (3, 4)


def test_function_reads_cf_as_simulated(tmp_path):
    write_function(tmp_path, 150.0, 6, cf=0.55e-12)
    assert post.function(tmp_path)["level_ff"] == pytest.approx(55.0, abs=0.1)


def test_function_refuses_window_before_lock(tmp_path):
    write_function(tmp_path, 150.0, 60)
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_function_negative_level(tmp_path):
    write_function(tmp_path, -100.0, 4)
    assert post.function(tmp_path)["level_ff"] == pytest.approx(-100.0 / 3, abs=0.1)


@pytest.mark.parametrize("cdiff", ["0", "0.000000e+00"])
def test_function_at_zero_sensor_has_no_sensitivity(tmp_path, cdiff):
    write_function(tmp_path, 0.0, 1, cdiff=cdiff)
    figures = post.function(tmp_path)
    assert figures["level_mv"] == pytest.approx(0.0, abs=0.2)
    assert figures["level_ff"] == pytest.approx(0.0, abs=0.07)
    assert figures["ideal_mv_ff"] == pytest.approx(3.0)
    assert figures["startup_cycles"] == 0
    assert "sensitivity_mv_ff" not in figures


def test_function_at_zero_sensor_prints_the_level(tmp_path, monkeypatch, capsys):
    write_function(tmp_path, 0.0, 1, cdiff="0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "function"]) == 0
    printed = capsys.readouterr().out
    assert "level_ff = " in printed and "sensitivity" not in printed


def test_function_at_a_small_sensor_keeps_its_sensitivity(tmp_path):
    write_function(tmp_path, 3.0, 1, cdiff="1e-15")
    assert post.function(tmp_path)["sensitivity_mv_ff"] == pytest.approx(3.0, abs=0.2)


def test_function_missing_key(tmp_path):
    write_function(tmp_path, 150.0, 6)
    (tmp_path / "function.txt").write_text("cf_f 0.5e-12\nvs_v 1.5\n")
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def frontend_text(slope_v_per_f, bump=0.0, cf=0.5e-12):
    rows = [f"point {c:g} {slope_v_per_f * c + (bump if c == 0 else 0.0):.9g}" for c in (-50e-15, -25e-15, 0, 25e-15, 50e-15)]
    return "\n".join(rows + [f"cf_f {cf}", "vs_v 1.5"]) + "\n"


def test_frontend_sensitivity_error_and_nonlinearity(tmp_path):
    (tmp_path / "frontend.txt").write_text(frontend_text(3.15e12, bump=1.5e-3))
    figures = post.frontend(tmp_path)
    assert figures["sensitivity_error_pct"] == pytest.approx(5.0, abs=1e-6)
    # a 1.5 mV bump at the centre of a 315 mV span leaves 1.2 mV after the fit
    assert figures["nonlinearity_pct"] == pytest.approx(100 * 1.2 / 315, rel=1e-6)


def test_frontend_inverted_sign_is_an_error_of_minus_200(tmp_path):
    (tmp_path / "frontend.txt").write_text(frontend_text(-3e12))
    assert post.frontend(tmp_path)["sensitivity_error_pct"] == pytest.approx(-200.0)


def test_frontend_refuses_garbled(tmp_path):
    (tmp_path / "frontend.txt").write_text(frontend_text(3e12).replace("point 0 ", "point 0 x"))
    with pytest.raises(MeasureError):
        post.frontend(tmp_path)
    (tmp_path / "frontend.txt").write_text("\n".join(frontend_text(3e12).splitlines()[1:]))
    with pytest.raises(MeasureError):
        post.frontend(tmp_path)


PARASITIC_ROWS = ["point 2e-12 -50e-15 -0.150 0.4e-3", "point 2e-12 50e-15 0.150 -2.1e-3",
                  "point 5e-12 -50e-15 -0.1485 1.0e-3", "point 5e-12 50e-15 0.1485 0.2e-3"]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_parasitic_change_in_both_orders(tmp_path, order):
    (tmp_path / "parasitic.txt").write_text("\n".join(PARASITIC_ROWS[index] for index in order) + "\n")
    figures = post.parasitic(tmp_path)
    assert figures["sensitivity_2p_mv_ff"] == pytest.approx(3.0)
    assert figures["sensitivity_change_pct"] == pytest.approx(1.0)
    # the worst input common-mode change is the -2.1 mV one, as a magnitude
    assert figures["input_cm_change_mv"] == pytest.approx(2.1)


def test_parasitic_rise_reads_as_magnitude(tmp_path):
    rows = ["point 2e-12 -50e-15 -0.150 0", "point 2e-12 50e-15 0.150 0",
            "point 5e-12 -50e-15 -0.153 0", "point 5e-12 50e-15 0.153 0"]
    (tmp_path / "parasitic.txt").write_text("\n".join(rows) + "\n")
    figures = post.parasitic(tmp_path)
    assert figures["sensitivity_change_pct"] == pytest.approx(2.0)
    assert figures["input_cm_change_mv"] == 0


@pytest.mark.parametrize("rows", [PARASITIC_ROWS[:3], [row.rsplit(" ", 1)[0] for row in PARASITIC_ROWS],
                                  PARASITIC_ROWS[:3] + ["point 5e-12 50e-15 0.1485 nan"]])
def test_parasitic_refuses_missing_or_garbled_point(tmp_path, rows):
    (tmp_path / "parasitic.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        post.parasitic(tmp_path)


SUPPLY_ROWS = ["point 0 -1.25e-4", "point 0.01 -1.10e-4", "cf_f 0.5e-12", "vs_v 1.5"]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (1, 0, 3, 2)])
def test_supply_step_shift_in_both_orders(tmp_path, order):
    (tmp_path / "supply_step.txt").write_text("\n".join(SUPPLY_ROWS[index] for index in order) + "\n")
    figures = post.supply_step(tmp_path)
    # 15 uV of x at 3 mV/fF is 0.005 fF
    assert figures["x_shift_uv"] == pytest.approx(15.0)
    assert figures["x_shift_ff"] == pytest.approx(0.005)
    assert figures["step_mv"] == pytest.approx(10.0)


def test_supply_step_fall_reads_as_magnitude(tmp_path):
    rows = ["point 0 2.0e-4", "point 0.01 1.4e-4", "cf_f 0.25e-12", "vs_v 1.5"]
    (tmp_path / "supply_step.txt").write_text("\n".join(rows) + "\n")
    figures = post.supply_step(tmp_path)
    assert figures["x_shift_uv"] == pytest.approx(-60.0)
    # 6 mV/fF with Cf at 0.25 pF
    assert figures["x_shift_ff"] == pytest.approx(0.01)


@pytest.mark.parametrize("rows", [SUPPLY_ROWS[1:], ["point 0.01 1e-4"] + SUPPLY_ROWS[1:],
                                  ["point 0 1e-4", "point 0 2e-4"] + SUPPLY_ROWS[2:],
                                  ["point 0 1e-4", "point 0.01"] + SUPPLY_ROWS[2:], SUPPLY_ROWS[:2] + ["vs_v 1.5"]])
def test_supply_step_refuses_missing_or_garbled_point(tmp_path, rows):
    (tmp_path / "supply_step.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def write_offset(folder, trip_mv, falling=True):
    stop = RELEASE + 33 * PERIOD
    (folder / "offset.txt").write_text(f"cf_f 0.5e-12\nvs_v 1.5\nrelease_s {RELEASE}\nperiod_s {PERIOD}\nstop_s {stop}\n")
    time = np.linspace(0, stop, int(stop / 5e-9) + 1)
    ramp0, ramp1 = RELEASE + 2 * PERIOD, RELEASE + 32 * PERIOD
    ydiff = np.interp(time, [0, ramp0, ramp1, stop], [-15e-3, -15e-3, 15e-3, 15e-3])
    clock = np.where(((time - 5.5e-6) % PERIOD) < PERIOD / 2, 1.2, 0.0)
    # the decision is taken at each falling clock edge and held for a cycle
    strobe = time - ((time - 5.5e-6 - PERIOD / 2) % PERIOD)
    held = np.interp(strobe, time, ydiff) < trip_mv * 1e-3
    decision = (held if falling else ~held).astype(float)
    np.savetxt(folder / "offset.dat", np.column_stack([time, ydiff, time, decision, time, clock]))


@pytest.mark.parametrize("trip_mv", [3.2, -6.7])
@pytest.mark.parametrize("falling", [True, False])
def test_offset_trip_point(tmp_path, trip_mv, falling):
    write_offset(tmp_path, trip_mv, falling)
    figures = post.offset(tmp_path)
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=0.5)
    assert figures["offset_ff"] == pytest.approx(trip_mv / 3, abs=0.17)


def test_offset_refuses_no_trip(tmp_path):
    write_offset(tmp_path, 40.0)
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_main_fails_on_missing_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "function"]) == 1
    assert post.main(["post", "nobench"]) == 2


# ------------------------------------------------------------------------------
# Front-end points, with a stand-in for ngspice
# ------------------------------------------------------------------------------

FAKE_NGSPICE = r'''#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
cdiff, cpar, step = (float(value) for value in re.search(r"\.param cdiff=(\S+) cpar=(\S+) vstep=(\S+)", deck).groups())
if cdiff == 0 and "STOP" in open("../mode").read():
    print("doAnalyses: TRAN:  Timestep too small; time = 3.5e-06")
    sys.exit(1)
gain = 3e12 * (1 - 0.01 * (cpar > 3e-12))
if "GARBLE" in open("../mode").read():
    gain = float("nan")
with open("point.txt", "w") as out:
    out.write(f"x_v = {gain * cdiff + 3e-3 * step:.10e}\ncm_change_v = {cdiff * 1e10:.10e}\n")
    out.write("cf_f = 5.0000000000e-13\nsource_v = 1.5000000000e+00\n")
'''


@pytest.fixture
def point_rig(tmp_path, monkeypatch):
    from letra import points
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "phase_logic.vvp").write_text("")
    (tmp_path / "logic.inc").write_text('.model core d_cosim sim_args=["$ROOT/build/rtl/phase_logic.vvp"]\n')
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    run = tmp_path / "run"
    run.mkdir()
    (run / "mode").write_text("")
    monkeypatch.setattr(points, "ROOT", tmp_path)
    monkeypatch.setattr(points, "LOGIC", tmp_path / "logic.inc")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return points, run


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_points_frontend_figures(point_rig, capsys):
    points, run = point_rig
    assert points.main(["points", "frontend"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["sensitivity_mv_ff"] == pytest.approx(3.0)
    assert figures["sensitivity_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # the deck of each point links the compiled logic under a lower-case name
    assert 'sim_args=["./phase_logic.vvp"]' in (run / "frontend_0" / "point.sp").read_text()
    assert (run / "frontend_0" / "phase_logic.vvp").is_symlink()


def test_points_parasitic_figures(point_rig, capsys):
    points, _ = point_rig
    assert points.main(["points", "parasitic"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["sensitivity_change_pct"] == pytest.approx(1.0)
    # 50 fF at 1e10 V/F is 0.5 mV of input common-mode change
    assert figures["input_cm_change_mv"] == pytest.approx(0.5)


def test_points_supply_step_figures(point_rig, capsys):
    points, run = point_rig
    assert points.main(["points", "supply_step"]) == 0
    figures = printed(capsys.readouterr().out)
    # 3e-3 of a 10 mV step is 30 uV of x, 0.01 fF
    assert figures["x_shift_uv"] == pytest.approx(30.0)
    assert figures["x_shift_ff"] == pytest.approx(0.01)
    assert "vstep=0.01" in (run / "supply_step_1" / "point.sp").read_text()


def test_points_fail_on_a_stopped_point(point_rig, capsys):
    points, run = point_rig
    (run / "mode").write_text("STOP")
    assert points.main(["points", "frontend"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Timestep too small" in captured.err


def test_points_fail_without_signoff_files(point_rig, monkeypatch, capsys):
    points, _ = point_rig
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert points.main(["points", "frontend"]) == 1
    assert points.main(["points", "nobench"]) == 2


def test_points_fail_without_compiled_logic(point_rig, capsys):
    points, _ = point_rig
    (points.ROOT / "build" / "rtl" / "phase_logic.vvp").unlink()
    assert points.main(["points", "parasitic"]) == 1
    assert "make rtl" in capsys.readouterr().err


def test_points_fail_on_a_garbled_point(point_rig, capsys):
    points, run = point_rig
    (run / "mode").write_text("GARBLE")
    assert points.main(["points", "parasitic"]) == 1
    assert "no finite value" in capsys.readouterr().err
