# ============================================================================
# tc.py                  Two-temperature trim and box TC, one sample
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.circuit import BOX_TEMPERATURES, READ_COLD, READ_HOT, StaticReference, write_deck  # noqa: E402
from suivet.measure import MeasureError, box_tc_ppm  # noqa: E402
from suivet.spice import SpiceError  # noqa: E402
from suivet.trim import TrimError, code_from_readings  # noqa: E402

MIDSCALE = 16


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        sys.exit(f"tc: {missing} is not set; run through signoff")

    deck = os.path.join(folder, "tc.sp")
    write_deck(deck, includes)
    reference = StaticReference(deck, folder)
    try:
        # production readings at code 0
        cold = reference.vref(0, READ_COLD)
        hot = reference.vref(0, READ_HOT)
        print(f"code 0 readings: {cold:.6f} V at {READ_COLD:g} C, {hot:.6f} V at {READ_HOT:g} C")
        untrimmed = reference.sweep(0, BOX_TEMPERATURES)
        midscale = reference.sweep(MIDSCALE, BOX_TEMPERATURES)

        code = code_from_readings(READ_COLD, cold, READ_HOT, hot)
        trimmed = reference.sweep(code, BOX_TEMPERATURES)
    except (SpiceError, TrimError, ValueError) as failure:
        sys.exit(f"tc: {failure}")
    finally:
        reference.close()

    for temperature, before, middle, after in zip(BOX_TEMPERATURES, untrimmed, midscale, trimmed):
        print(f"{temperature:6.1f} C: code 0 {before:.6f} V, code {MIDSCALE} {middle:.6f} V, "
              f"code {code} {after:.6f} V")
    try:
        untrimmed_tc = box_tc_ppm(BOX_TEMPERATURES, untrimmed)
        midscale_tc = box_tc_ppm(BOX_TEMPERATURES, midscale)
        trimmed_tc = box_tc_ppm(BOX_TEMPERATURES, trimmed)
    except MeasureError as failure:
        sys.exit(f"tc: {failure}")
    print(f"slope_code0_mv = {(hot - cold) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"tc_untrimmed_ppm = {untrimmed_tc:.3f}")
    print(f"tc_midscale_ppm = {midscale_tc:.3f}")
    print(f"tc_ppm = {trimmed_tc:.3f}")


if __name__ == "__main__":
    main()
