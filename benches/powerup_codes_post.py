# ============================================================================
# powerup_codes_post.py  Worst power-up overshoot over codes 0, 16 and 31
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import (MeasureError, connect_end_before, overshoot_pct, peak_after,  # noqa: E402
                            read_record, value_at, worst)

CODES = [0, 16, 31]
STOP = 1e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    final = connect_end_before(STOP)
    overshoots = []
    for code in CODES:
        path = os.path.join(folder, f"powerup_code{code}.txt")
        try:
            times, vref, _ = read_record(path, STOP)
            settled = value_at(times, vref, final)
            peak_time, peak = peak_after(times, vref, times[0])
            overshoots.append(overshoot_pct(vref, settled))
        except MeasureError as failure:
            sys.exit(f"powerup_codes_post: code {code}: {failure}")
        print(f"code {code:2d}: vref {settled:.6f} V at {final * 1e6:.3f} us, peak {peak:.6f} V "
              f"at {peak_time * 1e6:.2f} us, overshoot {overshoots[-1]:.4f} %")

    try:
        figure = worst(overshoots)
    except MeasureError as failure:
        sys.exit(f"powerup_codes_post: {failure}")
    print(f"worst overshoot at code {CODES[overshoots.index(figure)]}")
    print(f"vref_overshoot_pct = {figure:.4f}")


if __name__ == "__main__":
    main()
