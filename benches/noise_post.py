# ============================================================================
# noise_post.py          Worst output noise over the trim codes
# ============================================================================

import collections
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import MeasureError, worst  # noqa: E402
from suivet.operating import live_or_exit, read_table  # noqa: E402


# An extracted core is flat, so its devices count under xcore alone.
BLOCKS = ["xbias", "xstartup", "xcore.xvth", "xcore.xadda", "xcore.xtrim", "xcore", "xbuffer"]
DEVICE = re.compile(r"^onoise_total\.m\.xdut\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*(\S+)\s*$")


def contributions(path):
    """Integrated output noise of each block, from the devices' totals."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"noise_post: cannot read {path}: {error}")
    power = collections.defaultdict(float)
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            continue
        instance, value = match.groups()
        block = next((name for name in BLOCKS if instance.startswith(name + ".")), "other")
        power[block] += float(value) ** 2
    if not power:
        sys.exit(f"noise_post: {path} lists no device contribution")
    return {block: math.sqrt(value) * 1e6 for block, value in power.items()}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_codes.txt")
    rows = read_table(path, ["codes", "vrefs", "currents", "noises"], 32)
    for code, vref, current, noise in rows:
        live_or_exit(vref, current, f"code {int(code)}")
        print(f"code {int(code):2d}: vref {vref:.5f} V, supply {current:.3f} uA, "
              f"noise {noise:.2f} uVrms")

    shares = contributions(os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                        "noise_devices_31.txt"))
    print("code 31 contributions in uVrms: " + ", ".join(
        f"{block.replace('xcore.', '').lstrip('x')} {shares[block]:.2f}" for block in sorted(shares)))

    noises = [row[3] for row in rows]
    try:
        figure = worst(noises)
    except MeasureError as failure:
        sys.exit(f"noise_post: {failure}")
    wideband = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_wideband.txt"),
                          ["wide_codes", "wide_noises"], 2)
    if [int(row[0]) for row in wideband] != [16, 31]:
        sys.exit("noise_post: the wideband runs are not at codes 16 and 31")
    print("wideband noise from 0.1 Hz to 10 MHz, .noise on the static circuit (an estimate)")
    for code, noise in wideband:
        print(f"vn_wideband_code{int(code)}_uvrms = {noise:.3f}")
    try:
        wide_worst = worst([row[1] for row in wideband])
    except MeasureError as failure:
        sys.exit(f"noise_post: {failure}")
    print(f"vn_wideband_uvrms = {wide_worst:.3f}")

    print(f"worst_code = {int(rows[noises.index(figure)][0])}")
    print(f"vn_code31_uvrms = {rows[31][3]:.4f}")
    print(f"vn_uvrms = {figure:.4f}")


if __name__ == "__main__":
    main()
