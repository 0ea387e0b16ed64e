# ==============================================================================
# test_measure.py  known-answer tests of the measurement code
# ==============================================================================

import math

import numpy as np
import pytest

from letra import measure
from letra.measure import MeasureError


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1e-6 1.5 1e-6 -2.5\n")
    time, (first, second) = measure.read_wrdata(path, 2)
    assert time.tolist() == [0.0, 1e-6]
    assert first.tolist() == [1.0, 1.5]
    assert second.tolist() == [-2.0, -2.5]


@pytest.mark.parametrize("text", ["0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "0 1 0 nan\n1 2 1 3\n",
                                  "1 1 1 1\n0 2 0 2\n", "0 1 0 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", 1)


# ------------------------------------------------------------------------------
# Sampling and averaging
# ------------------------------------------------------------------------------

def test_time_average_of_ramp():
    time = np.linspace(0, 2, 201)
    assert measure.time_average(time, 3 * time, 0.0, 1.0) == pytest.approx(1.5, rel=1e-9)
    assert measure.time_average(time, 3 * time, 1.0, 2.0) == pytest.approx(4.5, rel=1e-9)


def test_time_average_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 1.0])
    assert measure.time_average(time, time, 0.0, 1.0) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.1, 1.0), (0.5, 2.5), (1.0, 1.0), (1.0, 0.5)])
def test_time_average_bad_window(start, stop):
    time = np.linspace(0, 2, 21)
    with pytest.raises(MeasureError):
        measure.time_average(time, time, start, stop)


def test_sample_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, 0.0])
    assert measure.sample_at(time, value, [0.5, 1.5]).tolist() == [5.0, 5.0]
    with pytest.raises(MeasureError):
        measure.sample_at(time, value, [2.5])
    with pytest.raises(MeasureError):
        measure.sample_at(time[:2], value, [0.5])


def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 0.0, 1.2)
    rising = measure.crossings(time, square, 0.6, True)
    falling = measure.crossings(time, square, 0.6, False)
    assert rising == pytest.approx([0.995, 2.995], abs=1e-6)
    assert falling == pytest.approx([1.995, 3.995], abs=1e-6)


def test_crossings_interpolate():
    rising = measure.crossings([0.0, 1.0], [0.0, 2.0], 0.5, True)
    assert rising == pytest.approx([0.25])
    assert measure.crossings([0.0, 1.0], [0.0, 2.0], 0.5, False).size == 0


def test_cycle_samples_on_edges():
    time = np.linspace(0, 10e-6, 1001)
    samples = measure.cycle_samples(time, time * 1e6, 0.5e-6, 1e-6, 4)
    assert samples == pytest.approx([0.5, 1.5, 2.5, 3.5])


def test_startup_counts_to_last_excursion():
    samples = [0, 10, 20, 30, 49, 51, 50, 52, 48, 50]
    assert measure.startup_cycles(samples, 50, 2.5) == 4
    assert measure.startup_cycles(samples[4:], 50, 2.5) == 0


def test_startup_late_excursion_counts():
    samples = [50, 50, 50, 40, 50, 50]
    assert measure.startup_cycles(samples, 50, 2.5) == 4


def test_startup_never_settles():
    with pytest.raises(MeasureError):
        measure.startup_cycles([0, 10, 20, 30], 50, 2.5)
    with pytest.raises(MeasureError):
        measure.startup_cycles([], 50, 2.5)


def test_locked_average_refuses_window_before_lock():
    period = 1e-6
    time = np.linspace(0, 100e-6, 10001)
    level = np.where(time < 60e-6, time / 60e-6, 1.0)
    assert measure.locked_average(time, level, period, 30e-6, 100e-6, 32) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.locked_average(time, level, period, 60e-6, 100e-6, 64)


# ------------------------------------------------------------------------------
# Transfer curves
# ------------------------------------------------------------------------------

def test_best_fit_known_bump():
    inputs = np.array([-50.0, -25.0, 0.0, 25.0, 50.0])
    outputs = 3 * inputs + np.array([0, 0, 1.5, 0, 0])
    slope, intercept, nonlinearity = measure.best_fit(inputs, outputs)
    assert slope == pytest.approx(3.0)
    assert intercept == pytest.approx(0.3)
    assert nonlinearity == pytest.approx(0.4)


def test_best_fit_keeps_sign_of_slope():
    inputs = np.array([-50.0, -25.0, 0.0, 25.0, 50.0])
    slope, _, nonlinearity = measure.best_fit(inputs, -3 * inputs + np.array([0, 0, 1.5, 0, 0]))
    assert slope == pytest.approx(-3.0)
    assert nonlinearity == pytest.approx(0.4)


@pytest.mark.parametrize("inputs, outputs", [([1, 2], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, 3], [5, 5, 5]),
                                             ([1, 2, 3], [1, float("nan"), 3]), ([1, 2, 3], [1, 2])])
def test_best_fit_refuses(inputs, outputs):
    with pytest.raises(MeasureError):
        measure.best_fit(inputs, outputs)


def test_relative_error():
    assert measure.relative_error_pct(3.15, 3.0) == pytest.approx(5.0)
    assert measure.relative_error_pct(2.85, 3.0) == pytest.approx(-5.0)
    with pytest.raises(MeasureError):
        measure.relative_error_pct(1.0, 0.0)


@pytest.mark.parametrize("values, expected", [([1, -3, 2], -3), ([2, -3], -3), ([-3, 2], -3), ([3, -2], 3),
                                              ([-2, 3], 3)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# ------------------------------------------------------------------------------
# Comparator trip point
# ------------------------------------------------------------------------------

def test_trip_point_rising_and_falling():
    ramp = np.arange(-5.0, 5.0)
    assert measure.trip_point(ramp, ramp > 1.2, 0.5) == pytest.approx(1.5)
    assert measure.trip_point(ramp, ramp < -1.2, 0.5) == pytest.approx(-1.5)
    assert measure.trip_point(ramp[::-1], ramp[::-1] > 1.2, 0.5) == pytest.approx(1.5)


def test_trip_point_refuses_chatter_and_no_change():
    ramp = np.arange(10.0)
    with pytest.raises(MeasureError):
        measure.trip_point(ramp, [0, 0, 1, 0, 1, 1, 1, 1, 1, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.trip_point(ramp, np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        measure.trip_point([0, 1, 1, 2], [0, 0, 1, 1], 0.5)


# ------------------------------------------------------------------------------
# Resolution
# ------------------------------------------------------------------------------

def test_band_rms_of_sine_in_and_out_of_band():
    rate, count = 1e6, 1 << 16
    time = np.arange(count) / rate
    tone = 2.0 * np.sin(2 * math.pi * 300.0 * time)
    assert measure.band_rms(tone, rate, 1e3) == pytest.approx(2.0 / math.sqrt(2), rel=0.02)
    far = 2.0 * np.sin(2 * math.pi * 50e3 * time)
    assert measure.band_rms(far, rate, 1e3) < 1e-3


def test_band_rms_of_white_noise():
    rate, count = 1e6, 1 << 16
    noise = np.random.default_rng(7).normal(0.0, 1.0, count)
    # white noise of unit rms puts 1e3 / 5e5 of its power below 1 kHz
    assert measure.band_rms(noise, rate, 1e3) == pytest.approx(math.sqrt(2e-3), rel=0.15)


def test_band_rms_refuses():
    with pytest.raises(MeasureError):
        measure.band_rms(np.zeros(8), 1e6, 1e3)
    with pytest.raises(MeasureError):
        measure.band_rms(np.zeros(64), 1e6, 6e5)
