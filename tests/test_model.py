# ==============================================================================
# test_model.py  model bench parsing and figures on made-up records
# ==============================================================================

import math

import numpy as np
import pytest

from letra import model
from letra.measure import MeasureError

RATE = 1e6
CYCLES = 65536


# ------------------------------------------------------------------------------
# Netlist capacitors
# ------------------------------------------------------------------------------

EXTRACTED = """\
* extracted core
.subckt charge_amp VDDA VSS SP SN CAP CAN VCM IB RST RSTB
X13 SN CAP cap_cmim l=12.86u w=12.86u
X19 SP CAN cap_cmim l=12.86u
+ w=12.86u
X32 VSS VSS cap_cmim l=12.86u w=5u
X36 CAN SP cap_cmim l=12.86u w=12.86u
X60 SN CAP cap_cmim l=12.86u w=12.86u
Cw5 CAN SP 4.09672e-15
Cw0 CAN CAP 2.36169e-15
.ends
.subckt cds VDDA VSS CAP CAN XP XN
xclp GP CAP cap_cmim w=25.77u l=25.77u
xcln GN CAN cap_cmim w=25.77u l=25.77u
xchp GP XN cap_cmim w=25.77u l=25.77u
xchn GN XP cap_cmim w=25.77u l=25.77u
.ends cds
"""


def test_spice_numbers():
    assert model.spice_number("12.86u") == pytest.approx(12.86e-6)
    assert model.spice_number("4.09672e-15") == pytest.approx(4.09672e-15)
    assert model.spice_number("2MEG") == pytest.approx(2e6)
    assert model.spice_number("1pF") == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        model.spice_number("w12u")


def test_feedback_units_and_wire_in_either_node_order():
    blocks = model.subcircuits(EXTRACTED)
    units, wire = model.capacitors(blocks["charge_amp"], "SP", "CAN")
    assert sorted(units) == [(12.86e-6, 12.86e-6)] * 2
    assert wire == pytest.approx(4.09672e-15)
    units, wire = model.capacitors(blocks["charge_amp"], "SN", "CAP")
    assert len(units) == 2 and wire == 0


def test_capacitance_is_the_mean_of_both_sides():
    unit = (12.86e-6, 12.86e-6)
    found = {"cf": [([unit, unit], 4e-15), ([unit, unit], 0.0)]}
    values = model.capacitance_values(found, {unit: 0.25e-12})
    assert values["cf"] == pytest.approx(0.502)


def test_missing_block_or_unequal_sides_fail():
    with pytest.raises(MeasureError, match="sensor_drive"):
        model.netlist_capacitors(EXTRACTED)
    lopsided = EXTRACTED.replace("X60 SN CAP", "X60 SN VSS")
    blocks = model.subcircuits(lopsided)
    assert len(model.capacitors(blocks["charge_amp"], "SN", "CAP")[0]) == 1


# ------------------------------------------------------------------------------
# Deck outputs
# ------------------------------------------------------------------------------

def write_dac(path, up=0.25e-6, down=0.25e-6, sweep=7.8e-9, leak=10e9):
    lines = []
    for ydiff in (0, 0.15, -0.15):
        for decision in (1, 0):
            current = (up if decision else -down) + sweep - ydiff / leak
            lines.append(f"point {ydiff} {decision} {current!r}")
    path.write_text("\n".join(lines) + "\n")


def test_dac_charges_and_leak(tmp_path):
    write_dac(tmp_path / "dac.txt")
    figures = model.dac_figures(tmp_path / "dac.txt")
    assert figures["dac_up_fc"] == pytest.approx(250)
    assert figures["dac_sweep_fc"] == pytest.approx(7.8)
    assert figures["leak_gohm"] == pytest.approx(10)


def test_dac_with_up_and_down_swapped_fails(tmp_path):
    write_dac(tmp_path / "dac.txt", up=-0.25e-6, down=-0.25e-6)
    with pytest.raises(MeasureError, match="upward"):
        model.dac_figures(tmp_path / "dac.txt")


def test_dac_missing_point_or_garbled_value_fails(tmp_path):
    write_dac(tmp_path / "dac.txt")
    lines = (tmp_path / "dac.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="six points"):
        model.dac_figures(tmp_path / "short.txt")
    (tmp_path / "nan.txt").write_text("\n".join(lines[:-1] + ["point -0.15 0 nan"]) + "\n")
    with pytest.raises(MeasureError):
        model.dac_figures(tmp_path / "nan.txt")


def test_pairs_reject_a_missing_or_garbled_value(tmp_path):
    (tmp_path / "good.txt").write_text("dc_gain_db = 77.0\ncin_f = 2.2e-13\n")
    values = model.read_pairs(tmp_path / "good.txt")
    assert model.need(values, ["dc_gain_db", "cin_f"], "good.txt") == [77.0, 2.2e-13]
    with pytest.raises(MeasureError, match="missing"):
        model.need(values, ["dc_gain_db", "fu_hz"], "good.txt")
    (tmp_path / "bad.txt").write_text("dc_gain_db = nan\n")
    with pytest.raises(MeasureError):
        model.read_pairs(tmp_path / "bad.txt")


def test_noise_summary_refuses_a_negative_contribution(tmp_path):
    (tmp_path / "good.txt").write_text("onoise_total = 3.7e-04\ninoise_total_n.xca.x1.idid = 2.4e-04\n")
    assert model.check_noise_summary(tmp_path / "good.txt") == 2
    (tmp_path / "bad.txt").write_text("onoise_total = 3.7e-04\ninoise_total_n.xsw.idid = -1.2e-04\n")
    with pytest.raises(MeasureError, match="xsw"):
        model.check_noise_summary(tmp_path / "bad.txt")


def test_sampled_noise_of_a_white_density(tmp_path):
    # 1 uV/rtHz white to 100 MHz through the CDS difference: 2 x 1e-12 x 1e8 of power.
    frequency = np.logspace(2, 8, 2001)
    np.savetxt(tmp_path / "noise.dat", np.column_stack([frequency, np.full_like(frequency, 1e-6)]))
    sigma = model.sampled_noise_v(tmp_path / "noise.dat", 0.49e-6)
    assert sigma == pytest.approx(math.sqrt(2e-4), rel=0.02)
    short = model.sampled_noise_v(tmp_path / "noise.dat", 0.49e-9)
    assert short < sigma / 2


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    model.write_parameters(tmp_path / "p.txt", {"cf_pf": 0.5045, "ota1_gain_db": 77.0, "seed": 3})
    assert model.read_parameters(tmp_path / "p.txt") == ["+cf_pf=0.5045", "+ota1_gain_db=77.0", "+seed=3"]


@pytest.mark.parametrize("line", ["cf_pf=0.5", "+cf_pf=", "+cf_pf=inf", "+cf_pf=0.5pF"])
def test_parameter_file_refuses_garbled_lines(tmp_path, line):
    (tmp_path / "p.txt").write_text(line + "\n")
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "p.txt")


def test_record_of_wrong_length_fails(tmp_path):
    (tmp_path / "r.csv").write_text("cycle,cdiff_ff,x_ff,level_ff,dec\n0,1,1,1,1\n1,1,1,1,0\n")
    assert model.read_record(tmp_path / "r.csv", 2).shape == (2, 5)
    with pytest.raises(MeasureError):
        model.read_record(tmp_path / "r.csv", 3)
    with pytest.raises(MeasureError):
        model.read_record(tmp_path / "missing.csv", 2)


# ------------------------------------------------------------------------------
# Filter, resolution and nonlinearity
# ------------------------------------------------------------------------------

def sine(periods, amplitude=40.0):
    return amplitude * np.sin(2 * np.pi * periods * np.arange(CYCLES) / CYCLES)


def test_band_limit_keeps_the_band_and_drops_the_rest():
    inside = sine(30)                                  # 458 Hz
    outside = 5 * np.cos(np.pi * np.arange(CYCLES))    # the 500 kHz toggle
    assert np.allclose(model.band_limit(inside + outside, RATE, 1e3), inside, atol=1e-9)
    assert np.allclose(model.band_limit(sine(100), RATE, 1e3), 0, atol=1e-9)   # 1.53 kHz


def test_resolution_of_a_known_in_band_error():
    cdiff = sine(3)
    error = 0.3 * np.sqrt(2) * np.sin(2 * np.pi * 40 * np.arange(CYCLES) / CYCLES)
    level = 1.02 * cdiff + 1.5 + error + 5 * np.cos(np.pi * np.arange(CYCLES))
    assert model.resolution_ff(cdiff, level) == pytest.approx(0.3, rel=1e-3)


def test_resolution_ignores_gain_and_offset_but_not_the_sign():
    cdiff = sine(3)
    assert model.resolution_ff(cdiff, 0.5 * cdiff - 7) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.resolution_ff(cdiff, -cdiff)


def test_loop_nonlinearity_of_a_bowed_ramp():
    phase = np.arange(CYCLES) / CYCLES
    ramp = 50 * np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    bowed = ramp + 0.4 * (ramp / 50) ** 2
    nonlinearity = model.loop_nonlinearity_pct(ramp, bowed)
    assert 0.2 < nonlinearity < 0.32
    assert model.loop_nonlinearity_pct(ramp, 2 * ramp) == pytest.approx(0, abs=1e-6)


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        model.band_limit(np.ones(8), RATE, 1e3)
    with pytest.raises(MeasureError):
        model.band_limit(np.array([1.0] * 31 + [np.nan]), RATE, 1e3)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_value, transistor, expected", [(2.97, 3.0, 1.0), (3.03, 3.0, 1.0), (3.0, 2.97, 1.0101)])
def test_match_in_both_orders(model_value, transistor, expected):
    assert model.match_pct(model_value, transistor) == pytest.approx(expected, rel=1e-3)


def test_match_and_report_refuse_what_is_not_finite():
    with pytest.raises(MeasureError):
        model.match_pct(math.nan, 3.0)
    with pytest.raises(MeasureError):
        model.match_pct(3.0, 0.0)
    with pytest.raises(MeasureError, match="resolution_ff"):
        model.report({"sensitivity_match_pct": 0.5, "resolution_ff": math.nan})
    assert model.report({"resolution_ff": 0.0594}) == "resolution_ff = 0.0594\n"


def test_comparator_noise_is_kt_over_c_of_both_sides():
    assert model.comparator_noise_v(0.2, 27) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 0.2e-12))
    assert model.comparator_noise_v(0.2, 125) > model.comparator_noise_v(0.2, -40)
    with pytest.raises(MeasureError):
        model.comparator_noise_v(0.0, 27)
