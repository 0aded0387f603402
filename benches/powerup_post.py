# ============================================================================
# powerup_post.py        Start-up error, peak and overshoot of VREF
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from suivet.measure import MeasureError, overshoot_pct, startup_error_pct, value_at  # noqa: E402

# end of a connect phase: 5.1 us delay + 2 ns edge + 4.796 us high, each 10 us
PERIOD = 10e-6
CONNECT_END = 9.898e-6
CHECK_LIMIT = 200e-6


def connect_end_before(time):
    return np.floor((time - CONNECT_END) / PERIOD) * PERIOD + CONNECT_END


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="powerup.txt")
    parser.add_argument("--stop", type=float, default=1e-3)
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"powerup_post: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 4:
        sys.exit(f"powerup_post: {path} does not hold time, vref, time, current")

    times, vref = data[:, 0], data[:, 1]
    if times[-1] < arguments.stop * (1 - 1e-6):
        sys.exit(f"powerup_post: {path} ends at {times[-1]:g} s, before {arguments.stop:g} s")
    check = connect_end_before(CHECK_LIMIT)
    final = connect_end_before(arguments.stop)
    try:
        error = startup_error_pct(times, vref, check, final)
        settled = value_at(times, vref, final)
        overshoot = overshoot_pct(vref, settled)
    except MeasureError as failure:
        sys.exit(f"powerup_post: {failure}")

    peak = int(np.argmax(vref))
    print(f"vref read at {final * 1e6:.3f} us and {check * 1e6:.3f} us, "
          f"peak at {times[peak] * 1e6:.2f} us")
    print(f"vref_v = {settled:.6f}")
    print(f"startup_error_pct = {error:.6g}")
    print(f"vref_peak_v = {vref[peak]:.6f}")
    print(f"vref_overshoot_pct = {overshoot:.4f}")


if __name__ == "__main__":
    main()
