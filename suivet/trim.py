# ============================================================================
# trim.py                Two-temperature trim: code from code-0 readings
# ============================================================================

import math

from suivet import trim_table


class TrimError(ValueError):
    pass


def _reading(name, value):
    if value is None:
        raise TrimError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{name} is not finite: {value!r}")
    return number


def slope_mv(cold_temperature, cold_vref, hot_temperature, hot_vref):
    """VREF slope at code 0, scaled to the table's 27 to 85 C span, in mV."""
    cold_temperature = _reading("cold temperature", cold_temperature)
    hot_temperature = _reading("hot temperature", hot_temperature)
    cold_vref = _reading("cold reading", cold_vref)
    hot_vref = _reading("hot reading", hot_vref)
    if not hot_temperature > cold_temperature:
        raise TrimError(f"swapped temperatures: hot {hot_temperature} C is not above "
                        f"cold {cold_temperature} C")
    span = trim_table.HOT - trim_table.COLD
    return (hot_vref - cold_vref) * 1e3 * span / (hot_temperature - cold_temperature)


def code_from_readings(cold_temperature, cold_vref, hot_temperature, hot_vref):
    """Trim code from VREF read at code 0 at two temperatures (C, V).

    A part's slope at code c is taken as its code-0 slope plus the simulated
    shift of the table between code 0 and code c, and the code whose slope
    lies nearest the table's target is chosen.
    """
    measured = slope_mv(cold_temperature, cold_vref, hot_temperature, hot_vref)
    if measured <= 0:
        raise TrimError(f"slope at code 0 is {measured:.3f} mV, at or below zero: a wrong "
                        "or swapped reading, since code 0 gives every good part a rising VREF")

    table = trim_table.SLOPE_MV
    predicted = [measured + slope - table[0] for slope in table]
    target = trim_table.TARGET_SLOPE_MV

    # beyond the end codes by more than half a step
    first_step = table[0] - table[1]
    last_step = table[-2] - table[-1]
    if target > predicted[0] + first_step / 2:
        raise TrimError(f"slope at code 0 is {measured:.3f} mV, below the trim range: "
                        f"code 0 already lies {target - predicted[0]:.3f} mV under the target")
    if target < predicted[-1] - last_step / 2:
        raise TrimError(f"slope at code 0 is {measured:.3f} mV, beyond the trim range: "
                        f"code 31 still lies {predicted[-1] - target:.3f} mV over the target")

    errors = [abs(slope - target) for slope in predicted]
    return errors.index(min(errors))
