# ============================================================================
# test_supply_measure.py Lowest rejection in a band and line regulation
# ============================================================================

import numpy as np
import pytest

from suivet.measure import MeasureError, line_regulation_mv_per_v, lowest_in_band

# ----------------------------------------------------------------------------
# Lowest rejection in a band
# ----------------------------------------------------------------------------

FREQS = np.logspace(0, 5, 101)


def dip(centre_hz, depth_db):
    """60 dB with a dip to depth_db at centre_hz, a bump in log frequency."""
    return 60.0 - (60.0 - depth_db) * np.exp(-(np.log10(FREQS / centre_hz) / 0.3) ** 2)


def test_dip_found_at_its_frequency():
    value, frequency = lowest_in_band(FREQS, dip(2e4, 12.0), 1.0, 1e5)
    assert value == pytest.approx(12.0, abs=0.05)
    assert frequency == pytest.approx(2e4, rel=0.07)


@pytest.mark.parametrize("first, last, expected", [(20.0, 35.0, 20.0), (35.0, 20.0, 20.0)])
def test_lowest_at_either_end(first, last, expected):
    values = np.full(FREQS.size, 50.0)
    values[0], values[-1] = first, last
    value, frequency = lowest_in_band(FREQS, values, 1.0, 1e5)
    assert value == expected
    assert frequency == (FREQS[0] if first < last else FREQS[-1])


def test_points_outside_the_band_are_left_out():
    values = dip(3e4, 5.0)
    value, _ = lowest_in_band(FREQS, values, 1.0, 1e4)
    assert value > 5.0 + 10.0


@pytest.mark.parametrize("freqs, values, low, high", [
    (FREQS[:80], dip(2e4, 12.0)[:80], 1.0, 1e5),      # sweep stops short
    (FREQS[5:], dip(2e4, 12.0)[5:], 1.0, 1e5),        # sweep starts late
    (FREQS[::-1], dip(2e4, 12.0)[::-1], 1.0, 1e5),    # falling frequencies
    (FREQS, np.r_[dip(2e4, 12.0)[:-1], np.nan], 1.0, 1e5),
    (FREQS, dip(2e4, 12.0)[:-1], 1.0, 1e5),
    (FREQS, dip(2e4, 12.0), 1e5, 1.0),
    ([], [], 1.0, 1e5),
])
def test_band_refused(freqs, values, low, high):
    with pytest.raises(MeasureError):
        lowest_in_band(freqs, values, low, high)


# ----------------------------------------------------------------------------
# Line regulation
# ----------------------------------------------------------------------------

SUPPLIES = np.round(np.arange(1.60, 2.0001, 0.01), 4)


@pytest.mark.parametrize("slope_mv", [2.0, -3.5])
def test_linear_slope_in_mv_per_v(slope_mv):
    values = 0.75 + slope_mv * 1e-3 * (SUPPLIES - 1.8)
    slope, steepest = line_regulation_mv_per_v(SUPPLIES, values, 1.62, 1.98)
    assert slope == pytest.approx(slope_mv, rel=1e-6)
    assert steepest == pytest.approx(slope_mv, rel=1e-6)


def test_end_points_and_steepest_step():
    # flat, with a 1 mV step between 1.80 and 1.81 V
    values = 0.75 + np.where(SUPPLIES > 1.805, 1e-3, 0.0)
    slope, steepest = line_regulation_mv_per_v(SUPPLIES, values, 1.62, 1.98)
    assert slope == pytest.approx(1.0 / 0.36, rel=1e-6)
    assert steepest == pytest.approx(100.0, rel=1e-6)


def test_steepest_keeps_its_sign():
    values = 0.75 - np.where(SUPPLIES > 1.905, 2e-3, 0.0) + np.where(SUPPLIES > 1.705, 1e-3, 0.0)
    _, steepest = line_regulation_mv_per_v(SUPPLIES, values, 1.62, 1.98)
    assert steepest == pytest.approx(-200.0, rel=1e-6)


@pytest.mark.parametrize("supplies, values, low, high", [
    (SUPPLIES[3:], 0.75 + 0 * SUPPLIES[3:], 1.62, 1.98),      # starts above 1.62 V
    (SUPPLIES[:-3], 0.75 + 0 * SUPPLIES[:-3], 1.62, 1.98),    # ends below 1.98 V
    (SUPPLIES[::-1], 0.75 + 0 * SUPPLIES, 1.62, 1.98),
    (SUPPLIES, np.r_[0.75 + 0 * SUPPLIES[:-1], np.inf], 1.62, 1.98),
    (SUPPLIES, 0.75 + 0 * SUPPLIES[:-1], 1.62, 1.98),
    (SUPPLIES, 0.75 + 0 * SUPPLIES, 1.98, 1.62),
])
def test_sweep_refused(supplies, values, low, high):
    with pytest.raises(MeasureError):
        line_regulation_mv_per_v(supplies, values, low, high)
