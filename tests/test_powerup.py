# ============================================================================
# test_powerup.py        Overshoot and the power-up post script
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from suivet.measure import MeasureError, overshoot_pct

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "powerup_post.py")


# ----------------------------------------------------------------------------
# Overshoot
# ----------------------------------------------------------------------------

def test_overshoot_of_a_damped_step():
    times = np.linspace(0, 200e-6, 20001)
    omega, decay = 2 * np.pi * 50e3, 20e3
    values = 0.75 * (1 - np.exp(-decay * times) * np.cos(omega * times))
    phase = np.arctan(decay / omega)
    peak_time = (np.pi - phase) / omega
    expected = 100 * np.exp(-decay * peak_time) * np.cos(phase)
    assert overshoot_pct(values, 0.75) == pytest.approx(expected, rel=1e-3)


def test_overshoot_scales_with_the_final_value():
    values = [0.0, 0.5, 0.88, 0.80]
    assert overshoot_pct(values, 0.80) == pytest.approx(10.0, rel=1e-9)
    assert overshoot_pct(values, 0.44) == pytest.approx(100.0, rel=1e-9)


def test_overshoot_of_a_monotonic_rise_is_zero():
    assert overshoot_pct([0.1, 0.4, 0.7, 0.75], 0.75) == 0.0


@pytest.mark.parametrize("values, final", [
    ([], 0.75),
    ([0.7, float("nan")], 0.75),
    (["a", "b"], 0.75),
    ([0.7, 0.8], 0.0),
    ([0.7, 0.8], -0.75),
    ([0.7, 0.8], float("nan")),
])
def test_overshoot_refuses_bad_input(values, final):
    with pytest.raises(MeasureError):
        overshoot_pct(values, final)


# ----------------------------------------------------------------------------
# Post script on written records
# ----------------------------------------------------------------------------

def run_post(record, stop="600e-6"):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, POST, "--record", os.path.join(CASES, record),
                           "--stop", stop], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def test_post_known_record():
    result = run_post("powerup_known.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vref_v"] == pytest.approx(0.80, abs=1e-6)
    assert values["vref_peak_v"] == pytest.approx(0.88, abs=1e-6)
    assert values["vref_overshoot_pct"] == pytest.approx(10.0, abs=1e-3)
    assert values["startup_error_pct"] == pytest.approx(0.5, abs=1e-3)
    # 99.898 us lies on the line from 0.81 V at 70 us to 0.805 V at 100 us
    early = 0.81 - 0.005 * 29.898 / 30
    assert values["startup_error_100us_pct"] == pytest.approx((early - 0.8) / 0.8 * 100, abs=1e-4)


@pytest.mark.parametrize("record, stop", [
    ("powerup_garbled.txt", "600e-6"),
    ("powerup_short.txt", "600e-6"),
    ("powerup_missing.txt", "600e-6"),
    ("powerup_known.txt", "1e-3"),
])
def test_post_refuses_bad_record(record, stop):
    result = run_post(record, stop)
    assert result.returncode != 0
    assert "vref_overshoot_pct" not in result.stdout
