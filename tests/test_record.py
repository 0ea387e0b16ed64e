# ==============================================================================
# test_record.py  sim-log and values.csv readers
# ==============================================================================

from pathlib import Path

import pytest

from letra import record
from letra.measure import MeasureError

LOG = """int_loop tt: f_unity=4581, pm_cm_deg=87.478, unity_hz=4581
offset tt mismatch: offset_ff=-1.5..2.25(sigma 1.1), trip_mv=-4.5..6.75(sigma 3.3)
row integrator_cm_stability, met on the schematic: 87.4781 deg (at least 45) at tt
Not a sign-off. Schematic of integrator; runs in build/spec
"""


def test_summaries_single_and_range(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text(LOG)
    found = record.summaries(path)
    assert found[("int_loop", "tt", "")]["pm_cm_deg"] == (87.478, 87.478)
    assert found[("offset", "tt", "mismatch")]["offset_ff"] == (-1.5, 2.25)
    assert ("row", "integrator_cm_stability,", "") not in found


def test_summaries_refuse_empty_and_figureless(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("Not a sign-off.\n")
    with pytest.raises(MeasureError):
        record.summaries(path)
    path.write_text("function tt: 1 of 1 runs failed\n")
    with pytest.raises(MeasureError):
        record.summaries(path)


def test_sim_prints_an_optional_figure_only_where_there_is_one(tmp_path, capsys):
    path = tmp_path / "sim.log"
    path.write_text("function tt cdiff=0f cycles=100.0: level_mv=0.7203, level_ff=0.24022, ideal_mv_ff=2.9985\n"
                    "row function, missed on the schematic: 0.240223 fF (at least 45, at most 55) at tt cdiff=0f\n")
    record.sim(path, ["level_ff", "sensitivity_mv_ff?"])
    assert capsys.readouterr().out == "function tt cdiff=0f cycles=100.0: level_ff = 0.24022\n"
    with pytest.raises(MeasureError, match="sensitivity_mv_ff"):
        record.sim(path, ["level_ff", "sensitivity_mv_ff"])


def test_mc_statistics(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\noffset,"tt, 3sigma of 30 samples",-4.0,fF,schematic\n'
                      'offset,"tt, 3sigma of 30 samples",8.0,fF,schematic\nother,tt,9.0,fF,schematic\n'
                      'sweep,"tt, 3sigma of 10 samples",1.5,%,schematic\nsweep,"tt, 3sigma of 10 samples",-1.5,%,schematic\n')
    assert record.statistic(values, "offset") == (2.0, 2.0, 30, "fF", "schematic")
    assert record.statistic(values, "sweep") == (0.0, 0.5, 10, "%", "schematic")
    out = tmp_path / "mc.rst"
    record.write_mc(values, out, rows=("offset", "sweep"))
    text = out.read_text()
    assert "30 fixed-seed" in text and "mean 2 fF" in text and "mean + 3 sigma 8 fF" in text
    assert "mean - 3 sigma -1.5 %" in text


def test_mc_refuses_a_row_without_its_two_bounds(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\noffset,"tt, 3sigma of 30 samples",1.0,fF,schematic\n')
    with pytest.raises(MeasureError):
        record.statistic(values, "offset")
    values.write_text("row,where,value,unit,netlist\noffset,tt,1.0,fF,schematic\noffset,tt,2.0,fF,schematic\n")
    with pytest.raises(MeasureError):
        record.statistic(values, "offset")


CROSSINGS = """row bias_vcm, met on the schematic: 1.089 V (at least 0.99, at most 1.21) at ss_cold
row phase_gaps, met on the schematic: 3.44 ns (at least 2) at ff_hot_low; 4 values from 3.44 to 4.14
row bias_vcm, missed on the schematic: 1.233 V (at least 0.99, at most 1.21) at ff_passives_slow
dac ss_cold: 1 of 1 runs failed
"""


def test_crossings_keep_misses_and_failed_runs(tmp_path):
    path = tmp_path / "crossings.log"
    path.write_text(CROSSINGS)
    rows = record.crossing_rows(path)
    assert ("ff_passives_slow", "bias_vcm", "missed on the schematic", "1.233 V (at least 0.99, at most 1.21)") in rows
    assert ("ss_cold", "bias_vcm", "met on the schematic", "1.089 V (at least 0.99, at most 1.21)") in rows
    assert ("ss_cold", "dac", "not run", "1 of 1 runs failed") in rows
    assert ("ff_hot_low", "phase_gaps", "met on the schematic", "3.44 ns (at least 2) 4 values from 3.44 to 4.14") in rows
    out = tmp_path / "crossings.rst"
    record.write_crossings(path, out)
    assert out.read_text().count("missed") == 1


def test_crossings_refuse_a_log_without_verdicts(tmp_path):
    path = tmp_path / "crossings.log"
    path.write_text("Not a sign-off.\n")
    with pytest.raises(MeasureError):
        record.crossing_rows(path)


LINEARITY = """row,where,value,unit,netlist
function_tt,tt cdiff=-47f,-46.9,fF,schematic
function,tt cdiff=-47f,-46.9,fF,schematic
function,tt cdiff=1.2f,1.3,fF,schematic
function,tt cdiff=49.4f,49.2,fF,schematic
"""


def test_linearity_fits_the_swept_levels(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(LINEARITY)
    assert record.levels(values) == {-47.0: -46.9, 1.2: 1.3, 49.4: 49.2}
    out = tmp_path / "linearity.rst"
    record.write_linearity(values, out, [-47, 1.2, 49.4])
    text = out.read_text()
    assert "nonlinearity" in text and text.count("   * - ") == 4


def test_linearity_refuses_a_missing_point(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(LINEARITY)
    with pytest.raises(MeasureError, match="25.3 fF"):
        record.write_linearity(values, tmp_path / "linearity.rst", [-47, 1.2, 25.3, 49.4])


def test_linearity_refuses_a_level_without_cdiff(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfunction,tt,49.7,fF,schematic\n")
    with pytest.raises(MeasureError):
        record.levels(values)


# ------------------------------------------------------------------------------
# Whole converter at the corners
# ------------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "corners"
CORNERS = ["tt", "slow_cold", "fast_hot"]
POINTS = [-43.7, -17.9, 4.6, 21.3, 46.2]


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "letra.toml"
    path.write_text('[[cell]]\nname = "charge_amp"\nlayout = "build/gds/charge_amp.gds"\n\n[[cell]]\nname = "dac"\n')
    return path


def test_corner_points_fit_a_known_line():
    found, failed = record.corner_points(CASES / "values.csv", CASES / "sim.log", CORNERS, POINTS)
    # tt lies on 0.99 x + 0.2 fF but for a residual that the line cannot take up, largest at 4.6 fF
    gain, offset, residual = record.line_fit(found["tt"])
    assert gain == pytest.approx(0.99, abs=1e-6)
    assert offset == pytest.approx(0.2, abs=1e-5)
    assert residual == pytest.approx(0.05, abs=1e-5)
    # slow_cold lies on 0.98 x - 0.1 fF without its stopped point
    gain, offset, residual = record.line_fit(found["slow_cold"])
    assert (gain, offset, residual) == pytest.approx((0.98, -0.1, 0.0), abs=1e-5)
    assert [point[0] for point in found["slow_cold"]] == [-43.7, -17.9, 4.6, 46.2]
    assert found["tt"][2][2] == pytest.approx(14.105)
    assert record.line_fit(found["fast_hot"]) is None


def test_corner_points_keep_each_failure_with_its_cause():
    _, failed = record.corner_points(CASES / "values.csv", CASES / "sim.log", CORNERS, POINTS)
    assert [(corner, cdiff) for corner, cdiff, _ in failed] == [("slow_cold", 21.3), ("fast_hot", -43.7),
                                                                ("fast_hot", 4.6), ("fast_hot", 21.3)]
    causes = {(corner, cdiff): cause for corner, cdiff, cause in failed}
    assert "Timestep too small; time = 1.1e-06" in causes[("slow_cold", 21.3)]
    assert "before lock" in causes[("fast_hot", 21.3)]


def test_corner_point_without_a_run(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("\n".join(line for line in (CASES / "sim.log").read_text().splitlines()
                             if not line.startswith("function slow_cold cdiff=21.3f")) + "\n")
    _, failed = record.corner_points(CASES / "values.csv", log, ["slow_cold"], POINTS)
    assert failed == [("slow_cold", 21.3, "no run in the log")]


def test_corner_level_that_differs_from_the_log(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("function,tt cdiff=4.6f,4.704", "function,tt cdiff=4.6f,4.804"))
    with pytest.raises(MeasureError, match="4.6"):
        record.corner_points(values, CASES / "sim.log", CORNERS, POINTS)


def test_corners_record_lists_failures_and_fails(tmp_path, config, monkeypatch, capsys):
    out = tmp_path / "corners.rst"
    # main reads the configuration at signoff/letra.toml of the folder it runs in
    (tmp_path / "signoff").mkdir()
    config.rename(tmp_path / "signoff" / "letra.toml")
    monkeypatch.chdir(tmp_path)
    argv = ["record", "corners", str(CASES / "values.csv"), str(CASES / "sim.log"), str(out), "a7d07d2-dirty",
            "signoff sim signoff/letra.toml function", "tt,slow_cold,fast_hot", *map(str, POINTS)]
    assert record.main(argv) == 1
    assert "4 runs stopped or gave no level" in capsys.readouterr().err
    text = out.read_text()
    assert "a7d07d2-dirty" in text and "``signoff sim signoff/letra.toml function``" in text
    assert "best-fit gain is 0.99," in text and "largest residual from the line 0.05 fF" in text
    assert "At fast_hot 2 of 5 runs gave a level, too few for a line." in text
    assert "4 of 15 runs stopped or gave no level" in text and text.count("Timestep too small") == 2
    assert text.count("     - failed") == 8
    assert "The charge_amp block is simulated from its extracted layout" in text
    assert "see build" not in text


def test_corners_record_of_runs_that_all_ended(tmp_path, config):
    out = tmp_path / "corners.rst"
    failed = record.write_corners(CASES / "values.csv", CASES / "sim.log", out, "a7d07d2", "make corners", ["tt"],
                                  POINTS, config)
    assert failed == []
    text = out.read_text()
    assert "Every one of the 5 runs reached its end and gave a level." in text
    assert "1. tt\n=====" in text and "failed" not in text


def test_linearity_refuses_levels_of_two_corners(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(LINEARITY + "function,fast_hot cdiff=1.2f,1.2,fF,schematic\n")
    with pytest.raises(MeasureError, match="2 corners"):
        record.levels(values)
