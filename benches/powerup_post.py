# ============================================================================
# powerup_post.py        Start-up error and figures of the power-up run
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from suivet.measure import MeasureError, startup_error_pct, value_at  # noqa: E402

# end of a connect phase: 5.1 us delay + 2 ns edge + 4.796 us high, each 10 us
PERIOD = 10e-6
CONNECT_END = 9.898e-6
CHECK_LIMIT = 200e-6
STOP = 1e-3


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.txt")
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"powerup_post: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 4:
        sys.exit(f"powerup_post: {path} does not hold time, vref, time, current")

    times, vref = data[:, 0], data[:, 1]
    check = np.floor((CHECK_LIMIT - CONNECT_END) / PERIOD) * PERIOD + CONNECT_END
    final = np.floor((STOP - CONNECT_END) / PERIOD) * PERIOD + CONNECT_END
    try:
        error = startup_error_pct(times, vref, check, final)
        settled = value_at(times, vref, final)
    except MeasureError as failure:
        sys.exit(f"powerup_post: {failure}")

    print(f"vref read at {final * 1e6:.3f} us and {check * 1e6:.3f} us")
    print(f"vref_v = {settled:.6f}")
    print(f"startup_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
