# ============================================================================
# powerup_post.py        Start-up error, peak and overshoot of VREF
# ============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import (MeasureError, connect_end_before, overshoot_pct, peak_after,  # noqa: E402
                            read_record, startup_error_pct, value_at)

CHECK_LIMIT = 200e-6
EARLY_LIMIT = 100e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="powerup.txt")
    parser.add_argument("--stop", type=float, default=1e-3)
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        times, vref, _ = read_record(path, arguments.stop)
        check = connect_end_before(CHECK_LIMIT)
        early = connect_end_before(EARLY_LIMIT)
        final = connect_end_before(arguments.stop)
        error = startup_error_pct(times, vref, check, final)
        early_error = startup_error_pct(times, vref, early, final)
        settled = value_at(times, vref, final)
        overshoot = overshoot_pct(vref, settled)
        peak_time, peak = peak_after(times, vref, times[0])
    except MeasureError as failure:
        sys.exit(f"powerup_post: {failure}")

    print(f"vref read at {final * 1e6:.3f} us, {check * 1e6:.3f} us and {early * 1e6:.3f} us, "
          f"peak at {peak_time * 1e6:.2f} us")
    print(f"vref_v = {settled:.6f}")
    print(f"startup_error_pct = {error:.6g}")
    print(f"startup_error_100us_pct = {early_error:.6g}")
    print(f"vref_peak_v = {peak:.6f}")
    print(f"vref_overshoot_pct = {overshoot:.4f}")


if __name__ == "__main__":
    main()
