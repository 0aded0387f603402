# ============================================================================
# test_trim.py           Trim function on synthetic code-0 readings
# ============================================================================

import math
import os
import tomllib

import pytest

from suivet import trim_table
from suivet.trim import TrimError, code_from_readings

with open(os.path.join(os.path.dirname(__file__), "cases", "trim_cases.toml"), "rb") as handle:
    CASES = tomllib.load(handle)

TABLE = trim_table.SLOPE_MV
TARGET = trim_table.TARGET_SLOPE_MV


def step_at(code):
    if code == 0:
        return TABLE[0] - TABLE[1]
    return TABLE[code - 1] - TABLE[code]


def readings_for(code, cold_vref, miss):
    # code-0 slope whose prediction at 'code' lies 'miss' steps over the target
    slope = TARGET - (TABLE[code] - TABLE[0]) + miss * step_at(code)
    return 27.0, cold_vref, 85.0, cold_vref + slope / 1e3


def test_table_falls_with_code():
    assert all(b < a for a, b in zip(TABLE, TABLE[1:]))
    assert len(TABLE) == 32


@pytest.mark.parametrize("case", CASES["known"], ids=lambda case: f"code{case['code']}")
def test_known_code(case):
    assert code_from_readings(*readings_for(case["code"], case["cold_vref"],
                                            case["miss"])) == case["code"]


def test_other_temperatures_scale_the_slope():
    # the same part read at 25 and 95 C gives the same code
    cold_c, cold_v, hot_c, hot_v = readings_for(12, 0.75, 0.0)
    slope_per_c = (hot_v - cold_v) / (hot_c - cold_c)
    assert code_from_readings(25.0, cold_v, 95.0, cold_v + 70 * slope_per_c) == 12


@pytest.mark.parametrize("case", CASES["ordered"])
def test_larger_slope_gives_higher_code(case):
    low = code_from_readings(27.0, 0.75, 85.0, 0.75 + case["lower_slope_mv"] / 1e3)
    high = code_from_readings(27.0, 0.75, 85.0, 0.75 + case["higher_slope_mv"] / 1e3)
    assert high > low


def value(field):
    if field == "missing":
        return None
    if field == "nan":
        return math.nan
    return field


@pytest.mark.parametrize("case", CASES["bad"], ids=lambda case: case["name"])
def test_bad_reading_is_refused(case):
    with pytest.raises(TrimError):
        code_from_readings(value(case["cold_temperature"]), value(case["cold_vref"]),
                           value(case["hot_temperature"]), value(case["hot_vref"]))
