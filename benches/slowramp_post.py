# ============================================================================
# slowramp_post.py       Overshoot of VREF on a slow supply ramp
# ============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import (MeasureError, connect_end_after, overshoot_pct, peak_after,  # noqa: E402
                            read_record, value_at)

# the final value is read at the first connect end after 2 ms
SETTLED = 2e-3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="slowramp.txt")
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        final = connect_end_after(SETTLED)
        times, vref, _ = read_record(path, final)
        settled = value_at(times, vref, final)
        peak_time, peak = peak_after(times, vref, times[0])
        overshoot = overshoot_pct(vref, settled)
    except MeasureError as failure:
        sys.exit(f"slowramp_post: {failure}")

    print(f"vref {settled:.6f} V at {final * 1e6:.3f} us, peak {peak:.6f} V at "
          f"{peak_time * 1e6:.2f} us")
    print(f"slowramp_peak_v = {peak:.6f}")
    print(f"slowramp_overshoot_pct = {overshoot:.4f}")


if __name__ == "__main__":
    main()
