# ============================================================================
# psrr_post.py           Worst supply rejection over codes 0, 16 and 31
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import MeasureError, worst  # noqa: E402
from suivet.operating import live_or_exit, read_table  # noqa: E402

CODES = [0, 16, 31]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "psrr_codes.txt")
    rows = read_table(path, ["codes", "vrefs", "currents", "psrrs"], len(CODES))
    for expected, (code, vref, current, psrr) in zip(CODES, rows):
        if int(code) != expected:
            sys.exit(f"psrr_post: {path} row holds code {code:g}, expected {expected}")
        live_or_exit(vref, current, f"code {expected}")
        print(f"code {expected:2d}: vref {vref:.5f} V, supply {current:.3f} uA")
        print(f"psrr_code{expected}_db = {psrr:.4f}")

    try:
        figure = worst([row[3] for row in rows], higher_is_worse=False)
    except MeasureError as failure:
        sys.exit(f"psrr_post: {failure}")
    print(f"psrr_db = {figure:.4f}")


if __name__ == "__main__":
    main()
