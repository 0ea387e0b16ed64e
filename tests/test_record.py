# ==============================================================================
# test_record.py  sim-log and values.csv readers
# ==============================================================================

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
