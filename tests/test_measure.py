# ============================================================================
# test_measure.py        Box TC, phase margin and start-up error
# ============================================================================

import math
import os

import numpy as np
import pytest
from scipy.optimize import brentq

from suivet.measure import (MeasureError, box_tc_ppm, connect_end_after, connect_end_before,
                            peak_after, phase_margin_deg, read_record, startup_error_pct,
                            tian_loop_gain, worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Box TC
# ----------------------------------------------------------------------------

def test_box_tc_of_a_parabola():
    temps = np.linspace(-20, 85, 8)
    volts = 0.75 + 2e-7 * (temps - 30) ** 2
    # sampled at -20, -5, ..., 85: lowest point 25 C, highest 85 C
    span = 2e-7 * (55 ** 2 - 5 ** 2)
    expected = span / (volts.mean() * 105) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


def test_box_tc_linear_answer_in_ppm():
    # 75 ppm/C of 0.75 V over 105 C, in either temperature order
    volts = [0.75 - 0.75 * 75e-6 * 105 / 2, 0.75 + 0.75 * 75e-6 * 105 / 2]
    assert box_tc_ppm([-20, 85], volts) == pytest.approx(75, rel=1e-9)
    assert box_tc_ppm([85, -20], volts[::-1]) == pytest.approx(75, rel=1e-9)


@pytest.mark.parametrize("temps, volts", [
    ([-20, 85], [0.75]),
    ([25, 25], [0.75, 0.76]),
    ([-20, 85], [0.75, float("nan")]),
    ([-20, 85], [0.75, None]),
    ([-20, 85], ["0.75", "abc"]),
    ([], []),
])
def test_box_tc_refuses_bad_input(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def two_pole(freqs, gain, pole1, pole2):
    s = 2j * np.pi * freqs
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    crossing = brentq(lambda f: abs(two_pole(np.array(f), gain, pole1, pole2)) - 1, 1, 1e12)
    phase = -math.atan(crossing / pole1) - math.atan(crossing / pole2)
    return 180 + math.degrees(phase), crossing


@pytest.mark.parametrize("pole2", [1e5, 3e5, 1e6])
def test_phase_margin_of_two_poles(pole2):
    freqs = np.logspace(0, 9, 400)
    margin, crossing = phase_margin_deg(freqs, two_pole(freqs, 1000, 100, pole2))
    expected, expected_crossing = exact_margin(1000, 100, pole2)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_phase_margin_through_tian_probe():
    data = np.loadtxt(os.path.join(CASES, "tian_two_pole.txt"))
    freqs = data[:, 0]
    gain = tian_loop_gain(data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5],
                          data[:, 7] + 1j * data[:, 8], data[:, 10] + 1j * data[:, 11])
    s = 2j * np.pi * freqs
    load = 1 / (1 / 100e3 + s * 1.59e-9)
    exact = 1000 / (1 + s * 1e6 * 1.59e-9) * load / (10e3 + load)
    assert np.max(np.abs(gain / exact - 1)) < 1e-4

    margin, _ = phase_margin_deg(freqs, gain)
    expected = 180 + np.degrees(np.angle(exact[np.argmin(np.abs(np.abs(exact) - 1))]))
    assert margin == pytest.approx(expected, abs=1.0)


def test_phase_margin_sign_of_feedback():
    freqs = np.logspace(0, 9, 400)
    with pytest.raises(MeasureError):
        phase_margin_deg(freqs, -two_pole(freqs, 1000, 100, 1e6))


@pytest.mark.parametrize("case", ["no_crossing", "no_gain", "nan", "falling", "length"])
def test_phase_margin_refuses_bad_input(case):
    freqs = np.logspace(0, 9, 400)
    gain = two_pole(freqs, 1000, 100, 1e6)
    if case == "no_crossing":
        freqs, gain = freqs[:100], gain[:100]
    elif case == "no_gain":
        gain = gain / 1e4
    elif case == "nan":
        gain[10] = np.nan
    elif case == "falling":
        freqs = freqs[::-1]
    elif case == "length":
        gain = gain[:-1]
    with pytest.raises(MeasureError):
        phase_margin_deg(freqs, gain)


# ----------------------------------------------------------------------------
# Start-up error
# ----------------------------------------------------------------------------

def test_startup_error_of_an_exponential():
    times = np.linspace(0, 1e-3, 20001)
    rising = 0.75 * (1 - np.exp(-times / 40e-6))
    assert startup_error_pct(times, rising, 200e-6, 1e-3) == pytest.approx(
        100 * math.exp(-5), rel=1e-3)
    falling = 0.75 * (1 + np.exp(-times / 40e-6))
    assert startup_error_pct(times, falling, 200e-6, 1e-3) == pytest.approx(
        100 * math.exp(-5), rel=1e-3)


def test_startup_error_swapped_times():
    times = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        startup_error_pct(times, np.ones_like(times), 1e-3, 200e-6)


@pytest.mark.parametrize("case", ["outside", "order", "nan", "garbled"])
def test_startup_error_refuses_bad_input(case):
    times = np.linspace(0, 1e-3, 101)
    values = np.full_like(times, 0.75)
    check, final = 200e-6, 1e-3
    if case == "outside":
        final = 2e-3
    elif case == "order":
        times = times[::-1]
    elif case == "nan":
        values[50] = np.nan
    elif case == "garbled":
        values = ["x"] * times.size
    with pytest.raises(MeasureError):
        startup_error_pct(times, values, check, final)


# ----------------------------------------------------------------------------
# Connect phases and records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("time, expected", [
    (200e-6, 199.898e-6),
    (100e-6, 99.898e-6),
    (652e-6, 649.898e-6),
    (1e-3, 999.898e-6),
    (199.898e-6, 199.898e-6),
])
def test_connect_end_before(time, expected):
    assert connect_end_before(time) == pytest.approx(expected, abs=1e-12)


def test_connect_end_after():
    assert connect_end_after(2e-3) == pytest.approx(2009.898e-6, abs=1e-12)
    assert connect_end_after(1999.898e-6) == pytest.approx(1999.898e-6, abs=1e-12)


def test_no_connect_end_before_the_first():
    with pytest.raises(MeasureError):
        connect_end_before(5e-6)


def test_peak_after_skips_the_earlier_peak():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.9, 0.5, 0.7, 0.6]
    assert peak_after(times, values, 2.0) == (3.0, 0.7)
    assert peak_after(times, values, 0.0) == (1.0, 0.9)


@pytest.mark.parametrize("start", [-1.0, 4.0, 5.0])
def test_peak_after_refuses_a_start_outside(start):
    with pytest.raises(MeasureError):
        peak_after([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.9, 0.5, 0.7, 0.6], start)


def test_read_record_columns():
    times, vref, current = read_record(os.path.join(CASES, "powerup_known.txt"), 600e-6)
    assert times[3] == pytest.approx(60e-6)
    assert vref[3] == pytest.approx(0.88)
    assert current[3] == pytest.approx(-6.2e-6)


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 0\n",
    "0 0 0 0\n1e-3 0.8 1e-3\n",
    "0 0 0 0\n1e-3 nan 1e-3 0\n",
    "0 0 0 0\n1e-3 0.8 2e-3 0\n",
    "1e-3 0.8 1e-3 0\n0 0 0 0\n",
    "0 0 0 0\n5e-4 0.8 5e-4 0\n",
])
def test_read_record_refuses_a_broken_record(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_record(str(path), 1e-3)


def test_read_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_record(str(tmp_path / "none.txt"), 1e-3)


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert worst([31.0, 44.5]) == 44.5
    assert worst([44.5, 31.0]) == 44.5
    assert worst([52.0, 61.0], higher_is_worse=False) == 52.0
    assert worst([61.0, 52.0], higher_is_worse=False) == 52.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], ["a"]])
def test_worst_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        worst(values)
