# ============================================================================
# measure.py             Box TC, phase margin, start-up and overshoot
# ============================================================================

import warnings

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a missing or non-finite value")
    return array


# ----------------------------------------------------------------------------
# Temperature coefficient
# ----------------------------------------------------------------------------

def box_tc_ppm(temperatures, voltages):
    """Box-method TC in ppm/degC: (max - min) / (mean * temperature span)."""
    temps = _finite_array("temperatures", temperatures)
    volts = _finite_array("voltages", voltages)
    if temps.size != volts.size:
        raise MeasureError("temperatures and voltages differ in length")
    if temps.size < 2:
        raise MeasureError("a box needs at least two temperatures")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the temperatures span no range")
    mean = volts.mean()
    if mean <= 0:
        raise MeasureError("the mean voltage is not positive")
    return float((volts.max() - volts.min()) / (mean * span) * 1e6)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of a Tian probe.

    The probe is a zero-volt source from the sense node (plus) to the drive
    node (minus) and a current source into the drive node. The first run
    injects 1 V AC, the second 1 A AC; each gives the drive-node voltage and
    the current through the voltage source.
    """
    a = -np.asarray(v_voltage, dtype=complex)
    b = -np.asarray(i_voltage, dtype=complex)
    c = -np.asarray(v_current, dtype=complex)
    d = -np.asarray(i_current, dtype=complex)
    return -1.0 / (1.0 - 1.0 / (2.0 * (b * c - a * d) + a + d))


def phase_margin_deg(frequencies, loop_gain):
    """Phase margin at the first unity crossing of a negative-feedback loop.

    The loop gain is the returned ratio with the loop's inversion removed, so
    it is positive at low frequency and the margin is 180 degrees plus its
    unwrapped phase at the crossing.
    """
    freqs = _finite_array("frequencies", frequencies)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != freqs.shape:
        raise MeasureError("frequencies and loop gain differ in length")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain holds a missing or non-finite value")
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity in the sweep")
    k = below[0]

    # interpolate in log frequency and log magnitude
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("loop gain is inverted at low frequency (positive feedback)")
    lf = np.log10(freqs[k - 1:k + 1])
    lm = np.log10(magnitude[k - 1:k + 1])
    share = (0 - lm[0]) / (lm[1] - lm[0])
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing_freq = 10 ** (lf[0] + share * (lf[1] - lf[0]))
    return float(180.0 + np.degrees(crossing_phase)), float(crossing_freq)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

# end of a connect phase: 5.1 us delay + 2 ns edge + 4.796 us high, each 10 us
SAMPLE_PERIOD = 10e-6
CONNECT_END = 9.898e-6


def connect_end_before(time):
    """The last end of a connect phase at or before a time (s)."""
    periods = np.floor((time - CONNECT_END) / SAMPLE_PERIOD + 1e-9)
    if periods < 0:
        raise MeasureError(f"no connect phase ends before {time:g} s")
    return float(periods * SAMPLE_PERIOD + CONNECT_END)


def connect_end_after(time):
    """The first end of a connect phase at or after a time (s)."""
    periods = max(np.ceil((time - CONNECT_END) / SAMPLE_PERIOD - 1e-9), 0)
    return float(periods * SAMPLE_PERIOD + CONNECT_END)


def read_record(path, stop):
    """Time, vref and supply current of a wrdata record that reaches stop (s).

    The record holds the columns time, v(vref), time, i(vsupply).
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise MeasureError(f"{path} does not hold time, vref, time, current")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a missing or non-finite value")
    if np.any(data[:, 0] != data[:, 2]):
        raise MeasureError(f"{path}: the two time columns differ")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: times are not in order")
    if times[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {times[-1]:g} s, before {stop:g} s")
    return times, data[:, 1], data[:, 3]


def value_at(times, values, at):
    times = _finite_array("times", times)
    values = _finite_array("values", values)
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if np.any(np.diff(times) < 0):
        raise MeasureError("times are not in order")
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"time {at:g} s lies outside the record")
    return float(np.interp(at, times, values))


def startup_error_pct(times, values, check_time, final_time):
    """Error of the value at check_time against the value at final_time, in %."""
    if not check_time < final_time:
        raise MeasureError("the check time must come before the final time")
    final = value_at(times, values, final_time)
    if final == 0:
        raise MeasureError("the final value is zero")
    early = value_at(times, values, check_time)
    return float(abs(early - final) / abs(final) * 100.0)


def overshoot_pct(values, final):
    """Peak of a record above its own final value, in % of that value."""
    values = _finite_array("values", values)
    if not np.isfinite(final) or final <= 0:
        raise MeasureError("the final value is not a positive number")
    return float((values.max() - final) / final * 100.0)


def peak_after(times, values, start):
    """Time and value of the peak of a record from start (s) to its end."""
    times = _finite_array("times", times)
    values = _finite_array("values", values)
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if np.any(np.diff(times) < 0):
        raise MeasureError("times are not in order")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"time {start:g} s lies outside the record")
    inside = times >= start
    peak = int(np.argmax(values[inside]))
    return float(times[inside][peak]), float(values[inside][peak])


def worst(values, higher_is_worse=True):
    """The worst of a set of figures, refusing an empty or non-finite set."""
    array = _finite_array("figures", values)
    return float(array.max() if higher_is_worse else array.min())


# ----------------------------------------------------------------------------
# Supply rejection and line regulation
# ----------------------------------------------------------------------------

def lowest_in_band(frequencies, values, low, high):
    """Lowest value and its frequency over a band that the sweep must cover."""
    freqs = _finite_array("frequencies", frequencies)
    values = _finite_array("values", values)
    if freqs.size != values.size:
        raise MeasureError("frequencies and values differ in length")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not 0 < low < high:
        raise MeasureError("the band must run from a positive frequency upward")
    if freqs[0] > low * (1 + 1e-6) or freqs[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep {freqs[0]:g} to {freqs[-1]:g} Hz does not cover "
                           f"{low:g} to {high:g} Hz")
    inside = (freqs >= low * (1 - 1e-6)) & (freqs <= high * (1 + 1e-6))
    k = int(np.argmin(values[inside]))
    return float(values[inside][k]), float(freqs[inside][k])


def line_regulation_mv_per_v(supplies, values, low, high):
    """Slope of a DC supply sweep between two supplies, in mV per volt.

    The end points are taken by interpolation, and the steepest slope
    between neighbouring points inside the range is returned beside it.
    """
    supply = _finite_array("supplies", supplies)
    value = _finite_array("values", values)
    if supply.size != value.size:
        raise MeasureError("supplies and values differ in length")
    if supply.size < 2 or np.any(np.diff(supply) <= 0):
        raise MeasureError("supplies must be rising")
    if not low < high:
        raise MeasureError("the range must run from a low to a high supply")
    if supply[0] > low + 1e-9 or supply[-1] < high - 1e-9:
        raise MeasureError(f"the sweep {supply[0]:g} to {supply[-1]:g} V does not cover "
                           f"{low:g} to {high:g} V")
    ends = np.interp([low, high], supply, value)
    slope = (ends[1] - ends[0]) / (high - low) * 1e3
    inside = (supply >= low - 1e-9) & (supply <= high + 1e-9)
    local = np.diff(value[inside]) / np.diff(supply[inside]) * 1e3
    steepest = float(local[np.argmax(np.abs(local))]) if local.size else float(slope)
    return float(slope), steepest
