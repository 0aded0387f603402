# ============================================================================
# noise_post.py          Worst output noise over the trim codes
# ============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())
from suivet.measure import MeasureError, worst  # noqa: E402
from suivet.operating import live_or_exit, read_table  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_codes.txt")
    rows = read_table(path, ["codes", "vrefs", "currents", "noises"], 32)
    for code, vref, current, noise in rows:
        live_or_exit(vref, current, f"code {int(code)}")
        print(f"code {int(code):2d}: vref {vref:.5f} V, supply {current:.3f} uA, "
              f"noise {noise:.2f} uVrms")

    noises = [row[3] for row in rows]
    try:
        figure = worst(noises)
    except MeasureError as failure:
        sys.exit(f"noise_post: {failure}")
    print(f"worst_code = {int(rows[noises.index(figure)][0])}")
    print(f"vn_code31_uvrms = {rows[31][3]:.4f}")
    print(f"vn_uvrms = {figure:.4f}")


if __name__ == "__main__":
    main()
