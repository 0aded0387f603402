# ============================================================================
# brownout_post.py       Overshoot and recovery of VREF after a supply dip
# ============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import (MeasureError, connect_end_before, overshoot_pct, peak_after,  # noqa: E402
                            read_record, startup_error_pct, value_at)

# the dip of benches/brownout.sp
DIP_START = 400e-6
SUPPLY_BACK = 452e-6
RECOVERY = 200e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="brownout.txt")
    parser.add_argument("--stop", type=float, default=1e-3)
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        times, vref, _ = read_record(path, arguments.stop)
        final = connect_end_before(arguments.stop)
        check = connect_end_before(SUPPLY_BACK + RECOVERY)
        settled = value_at(times, vref, final)
        before = value_at(times, vref, connect_end_before(DIP_START))
        peak_time, peak = peak_after(times, vref, DIP_START)
        overshoot = overshoot_pct([peak], settled)
        error = startup_error_pct(times, vref, check, final)
    except MeasureError as failure:
        sys.exit(f"brownout_post: {failure}")

    print(f"vref {before:.6f} V before the dip, {settled:.6f} V at {final * 1e6:.3f} us, "
          f"read at {check * 1e6:.3f} us after the dip")
    print(f"peak after the dip start {peak:.6f} V at {peak_time * 1e6:.2f} us")
    print(f"brownout_peak_v = {peak:.6f}")
    print(f"brownout_overshoot_pct = {overshoot:.4f}")
    print(f"brownout_recovery_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
