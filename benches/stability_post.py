# ============================================================================
# stability_post.py      Phase margin of each loop from the Tian probe runs
# ============================================================================

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import MeasureError, phase_margin_deg, tian_loop_gain  # noqa: E402
from suivet.operating import live_or_exit  # noqa: E402

LOOPS = ["bias", "core", "buffer"]
CODES = [0, 26, 27, 31]


def read_run(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"stability_post: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 6:
        sys.exit(f"stability_post: {path} does not hold two complex vectors")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def read_operating_point(path):
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"stability_post: cannot read {path}: {error}")
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    try:
        return float(values["vref_op"]), float(values["idd_op"])
    except (KeyError, ValueError):
        sys.exit(f"stability_post: {path} holds no operating point")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for code in CODES:
        vref, current = read_operating_point(os.path.join(folder, f"stability_op_{code}"))
        live_or_exit(vref, current, f"code {code}")
        print(f"operating point at code {code}: vref {vref:.5f} V, supply {current:.3f} uA")

        for loop in LOOPS:
            freq, v_voltage, i_voltage = read_run(
                os.path.join(folder, f"stability_{loop}_voltage_{code}"))
            freq_i, v_current, i_current = read_run(
                os.path.join(folder, f"stability_{loop}_current_{code}"))
            if not np.allclose(freq, freq_i):
                sys.exit(f"stability_post: {loop} runs at code {code} differ in frequency")
            gain = tian_loop_gain(v_voltage, i_voltage, v_current, i_current)
            try:
                margin, crossing = phase_margin_deg(freq, gain)
            except MeasureError as failure:
                sys.exit(f"stability_post: {loop} loop at code {code}: {failure}")
            print(f"{loop} loop, code {code}: dc gain {20 * np.log10(abs(gain[0])):.1f} dB, "
                  f"unity gain at {crossing:.4g} Hz")
            print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    main()
