# ==============================================================================
# test_datasheet.py  datasheet tables, sources and plots on a made-up run
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from letra import datasheet
from letra.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "datasheet"
OFFSETS_MV = (3.0, -1.5, 6.0)       # 1, -0.5 and 2 fF at 3 mV/fF, as in mc/spec/values.csv
PERIOD = 1e-6
GRID = 10e-9


# ------------------------------------------------------------------------------
# Waveform files of the made-up run
# ------------------------------------------------------------------------------

def write_offset_sample(folder, trip_mv, change=10):
    """An offset run whose comparator turns over between strobes `change` and `change` + 1, at trip_mv."""
    folder.mkdir(parents=True)
    folder.joinpath("offset.txt").write_text("cf_f 5e-13\nvs_v 1.5\nrelease_s 2e-6\nperiod_s 1e-6\nstop_s 2e-5\n")
    index = np.arange(2001)
    time = index * GRID
    clock = (index % 100 < 50).astype(float)
    strobe = (change + 0.495) * PERIOD
    slope = 1e3                                       # 1 mV a cycle
    middle = strobe + PERIOD / 2 - trip_mv * 1e-3 / slope
    ramp = slope * (time - middle)
    decision = (index >= change * 100 + 115).astype(float)
    rows = [f"{t:.9e} {y:.9e} {t:.9e} {d:g} {t:.9e} {c:g}" for t, y, d, c in zip(time, ramp, decision, clock)]
    folder.joinpath("offset.dat").write_text("\n".join(rows) + "\n")


def write_function(folder):
    folder.mkdir(parents=True)
    folder.joinpath("function.txt").write_text(
        "cf_f 5e-13\nvs_v 1.5\nrelease_s 7e-6\nperiod_s 1e-6\nstop_s 9.3e-5\ncdiff_f 5e-14\n")
    time = np.arange(0, 9.3e-5, 0.25e-6)
    level = np.where(time < 7e-6, 0.0, 0.15 + 0.0125 * np.sign(np.sin(np.pi * time / PERIOD)))
    folder.joinpath("function.dat").write_text("".join(f" {t:.6e}  {v:.6e} \n" for t, v in zip(time, level)))


def write_replay(path, cycles=5000):
    cycle = np.arange(cycles)
    sensor = 25 * np.sin(2 * np.pi * 200 * cycle * PERIOD)
    level = sensor + 4 * (cycle % 2)
    decision = cycle % 2
    rows = [f"{n},{c:.6f},{c:.6f},{v:.6f},{d}\n" for n, c, v, d in zip(cycle, sensor, level, decision)]
    path.write_text("cycle,cdiff_ff,x_ff,level_ff,dec\n" + "".join(rows))


@pytest.fixture
def case(tmp_path, monkeypatch):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    for number, trip in enumerate(OFFSETS_MV, 1):
        write_offset_sample(root / "mc" / "spec" / "offset" / f"tt_sample_{number}", trip)
    write_function(root / "run" / "letra" / "spec" / "function" / "tt")
    write_replay(root / "replay.csv")
    (root / "doc" / "core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    monkeypatch.chdir(root)
    return root


def arguments(**changes):
    options = {"--config": "signoff/toy.toml", "--run": "run/letra", "--run-name": "made-up run of 0000000",
               "--mc": "mc/spec/values.csv", "--mc-name": "made-up mismatch set", "--replay": "replay.csv",
               "--pm": "pm", "--layout": "doc/core_layout.png"}
    options.update(changes)
    return ["datasheet"] + [word for pair in options.items() for word in pair]


def table_rows(text, label):
    """Cells of every list-table row of the document that starts with label."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if line == f"   * - {label}":
            cells = [label]
            for following in lines[number + 1:]:
                if not following.startswith("     - "):
                    break
                cells.append(following[7:])
            found.append(cells)
    return found


# ------------------------------------------------------------------------------
# Whole build
# ------------------------------------------------------------------------------

def test_full_build_writes_tables_and_plots(case):
    assert datasheet.main(arguments()) == 0
    text = (case / "doc" / "datasheet.rst").read_text()
    assert "old text" not in text and "made-up run of 0000000" in text

    level = table_rows(text, "Level at the bench sensor")[0]
    assert level == ["Level at the bench sensor", "every corner", "49.1", "49.7", "49.7", "45 to 55", "fF",
                     "extracted core", "met"]
    margin = table_rows(text, "Charge-amplifier phase margin, sense")[0]
    assert margin[1:5] == ["every corner, cpar 2 and 5 pF", "58.5", "60", "63"]
    assert margin[7:] == ["extracted core", "met"]
    offset = table_rows(text, "Input-referred offset, mean ± 3σ")[0]
    assert offset[1:5] == ["tt, 2 mismatch samples", "−3", "0.5", "4"]
    assert offset[7] == "schematic"
    mismatch = table_rows(text, "Input-referred offset")[0]
    assert mismatch[1:] == ["3", "0.8333", "1.258", "−2.942", "4.608", "−5 to 5", "fF", "schematic"]
    assert table_rows(text, "Sensitivity change, 2 to 5 pF")[0][1:5] == ["slow_cold", "0.06", "", "0.06"]
    assert table_rows(text, "Sensitivity error at x")[0][7] == "extracted core"

    resolution = table_rows(text, "Resolution in 1 kHz")
    assert [row[7:] for row in resolution] == [["model", "unmet, pending"], ["model", "stretch, missed"]]
    assert table_rows(text, "VCM")[0][7:] == ["schematic", "missed"]
    assert table_rows(text, "toy_layout_rules") == [["toy_layout_rules", "a made-up open item"]]
    assert "SIGNOFF PASS" in text

    readme = (case / "README.md").read_text()
    assert "Kept text." in readme and "old table" not in readme
    assert "| Level at the bench sensor | 45 to 55 fF | 49.1 fF (fast_hot) to 49.7 fF (tt) | extracted core " \
           "| met |" in readme
    assert "| Charge-amplifier phase margin, sense | ≥ 55° | 58.5° (fast_hot cpar=2p) |" in readme
    assert "| VCM (own row) | 0.99 to 1.21 V | 1.012 V (fast_hot) to 1.197 V (slow_cold) |" in readme
    assert "| Input-referred offset, mean ± 3σ | −5 to 5 fF | −3 to 4 fF (tt, 3σ of 2 samples) |" in readme
    assert "| Sensitivity change, 2 to 5 pF | ≤ 1 % | 0.06 % (slow_cold) |" in readme

    for name in ("frontend_transfer", "function_level", "phase_margin", "offset_histogram", "replay",
                 "replay_spectrum"):
        image = case / "doc" / f"{name}.png"
        assert image.read_bytes().startswith(b"\x89PNG") and image.stat().st_size < 100_000
        assert f".. figure:: {name}.png" in text


def test_missing_figure_fails_and_writes_nothing(case, capsys):
    shutil.copy(CASE / "values_missing.csv", case / "run" / "letra" / "spec" / "values.csv")
    before = (case / "doc" / "datasheet.rst").read_text()
    assert datasheet.main(arguments()) == 1
    assert "no figure of the row resolution (model.resolution_ff)" in capsys.readouterr().err
    assert (case / "doc" / "datasheet.rst").read_text() == before
    assert not (case / "doc" / "frontend_transfer.png").exists()


def test_missing_figure_with_partial_writes_and_still_fails(case):
    shutil.copy(CASE / "values_missing.csv", case / "run" / "letra" / "spec" / "values.csv")
    assert datasheet.main(arguments() + ["--partial"]) == 1
    text = (case / "doc" / "datasheet.rst").read_text()
    assert table_rows(text, "Resolution in 1 kHz")[0][7:] == ["model", "not measured, pending"]


@pytest.mark.parametrize("missing", ["replay.csv", "mc/spec/offset/tt_sample_2/offset.dat",
                                     "run/letra/spec/frontend/slow_cold/frontend.txt",
                                     "run/letra/report.json", "pm/spec/values.csv", "doc/core_layout.png",
                                     "run/charge_amp/report.json", "signoff/pending"])
def test_each_missing_file_fails(case, capsys, missing):
    (case / missing).unlink()
    assert datasheet.main(arguments()) == 1
    assert "missing" in capsys.readouterr().err


def test_offset_samples_that_disagree_with_values_fail(case, capsys):
    shutil.rmtree(case / "mc" / "spec" / "offset" / "tt_sample_3")
    write_offset_sample(case / "mc" / "spec" / "offset" / "tt_sample_3", 9.0)
    assert datasheet.main(arguments()) == 1
    assert "the samples give mean" in capsys.readouterr().err


def test_garbled_values_fail(case, capsys):
    values = case / "run" / "letra" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("49.6", "nan"))
    assert datasheet.main(arguments()) == 1
    values.write_text("row,where\nfunction,tt\n")
    assert datasheet.main(arguments()) == 1
    assert "not a signoff values.csv" in capsys.readouterr().err


def test_missing_marker_fails(case):
    doc = case / "doc" / "datasheet.rst"
    doc.write_text(doc.read_text().replace(".. end generated: layout\n", ""))
    assert datasheet.main(arguments()) == 1


# ------------------------------------------------------------------------------
# Figure sources
# ------------------------------------------------------------------------------

def test_source_follows_the_cells_that_a_bench_simulates(case):
    config = datasheet.read_config("signoff/toy.toml")
    extracted = datasheet.extracted_cells("run/letra")
    assert extracted == {"core"}
    assert datasheet.bench_cells(config, config["benches"]["function"]) == {"top", "core", "amp"}
    assert datasheet.bench_source(config, "function", extracted) == "extracted core"
    assert datasheet.bench_source(config, "frontend", extracted) == "extracted core"
    assert datasheet.bench_source(config, "ca_loop", extracted) == "extracted core"
    assert datasheet.bench_source(config, "offset", extracted) == "schematic"
    assert datasheet.bench_source(config, "ota", extracted) == "schematic"
    assert datasheet.bench_source(config, "function", set()) == "schematic"
    assert datasheet.bench_source(config, "model", extracted) == "model"
    assert datasheet.bench_source(config, "flow", extracted) == "routed netlist"
    assert datasheet.bench_source(config, "nothing", extracted) == "no bench"


def test_source_of_a_bench_without_its_deck_fails(case, capsys):
    (case / "benches" / "ota.sp").unlink()
    config = datasheet.read_config("signoff/toy.toml")
    with pytest.raises(MeasureError, match="no deck"):
        datasheet.bench_source(config, "ota", {"core"})
    assert datasheet.main(arguments()) == 1
    assert "no deck benches/ota.sp" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Row figures
# ------------------------------------------------------------------------------

FIGURES = [("tt cpar=2p", "tt", 62.0, "deg"), ("tt cpar=5p", "tt", 60.0, "deg"),
           ("fast_hot cpar=2p", "fast_hot", 58.5, "deg")]


@pytest.mark.parametrize("figures", [FIGURES, FIGURES[::-1]])
def test_summary_picks_the_figure_nearest_a_lower_limit(figures):
    summary = datasheet.summarise({"name": "pm", "min": 55}, figures)
    assert (summary["least"], summary["typical"], summary["greatest"]) == (58.5, 60.0, 62.0)
    assert (summary["worst"], summary["where"]) == (58.5, "fast_hot cpar=2p")


@pytest.mark.parametrize("values", [(0.2, 0.4), (0.4, 0.2)])
def test_summary_picks_the_figure_nearest_an_upper_limit(values):
    figures = [("tt", "tt", values[0], "%"), ("slow_cold", "slow_cold", values[1], "%")]
    assert datasheet.summarise({"name": "nl", "max": 0.5}, figures)["worst"] == 0.4


@pytest.mark.parametrize("values", [(1.0, 1.19, 1.0), (1.19, 1.0, 1.0), (1.0, 1.0, 1.19)])
def test_summary_of_a_two_sided_row(values):
    figures = [(corner, corner, value, "V") for corner, value in zip(("tt", "slow_cold", "fast_hot"), values)]
    summary = datasheet.summarise({"name": "vcm", "min": 0.99, "max": 1.21}, figures)
    assert summary["worst"] == 1.0 and summary["least"] == 1.0 and summary["greatest"] == 1.19


def test_summary_of_a_three_sigma_row():
    row = {"name": "offset", "min": -5, "max": 5, "statistic": "3sigma"}
    figures = [("tt, 3sigma of 10 samples", "tt", 4.0, "fF"), ("tt, 3sigma of 10 samples", "tt", -2.0, "fF")]
    summary = datasheet.summarise(row, figures)
    assert (summary["least"], summary["typical"], summary["greatest"], summary["worst"]) == (-2.0, 1.0, 4.0, 4.0)
    with pytest.raises(MeasureError):
        datasheet.summarise(row, figures[:1])


def test_status_of_pending_stretch_and_unjudged_rows():
    report = {"items": {"a": {"status": "pass"}, "b": {"status": "fail"},
                        "c": {"status": "fail", "pending": "open"}},
              "stretch": {"s": "met"}}
    assert datasheet.status({"name": "a"}, report) == "met"
    assert datasheet.status({"name": "b"}, report) == "missed"
    assert datasheet.status({"name": "c"}, report) == "unmet, pending"
    assert datasheet.status({"name": "s", "stretch": True}, report) == "stretch, met"
    with pytest.raises(MeasureError):
        datasheet.status({"name": "d"}, report)
    with pytest.raises(MeasureError):
        datasheet.status({"name": "t", "stretch": True}, report)


def test_formatting():
    assert datasheet.number(-1.69181) == "−1.692"
    assert datasheet.number(-0.00001) == "−1e-05"
    assert datasheet.limit_text({"min": 55, "unit": "deg"}) == "≥ 55°"
    assert datasheet.limit_text({"min": -5, "max": 5, "unit": "fF"}) == "−5 to 5 fF"
    assert datasheet.parameter_text("cpar", ["2p", "5p"]) == "cpar 2 and 5 pF"
    assert datasheet.parameter_text("vdd", [3.0, 3.6]) == "vdd 3.0 and 3.6"


def test_replay_needs_its_columns(tmp_path):
    path = tmp_path / "replay.csv"
    write_replay(path)
    time, sensor, level, decisions = datasheet.read_replay(path)
    assert len(time) == 5000 and time[-1] == pytest.approx(4999e-6)
    assert abs(sensor.max() - 25) < 0.1 and set(decisions) == {0, 1}
    path.write_text(path.read_text().replace("level_ff", "level"))
    with pytest.raises(MeasureError, match="no column level_ff"):
        datasheet.read_replay(path)
    write_replay(path)
    path.write_text(path.read_text().replace("\n7,", "\n8,"))
    with pytest.raises(MeasureError, match="cycles do not follow"):
        datasheet.read_replay(path)
