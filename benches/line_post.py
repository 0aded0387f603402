# ============================================================================
# line_post.py           Line regulation over codes 0, 16 and 31
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import MeasureError, line_regulation_mv_per_v  # noqa: E402
from suivet.operating import VREF_LIVE_MAX, VREF_LIVE_MIN, live_or_exit, read_table  # noqa: E402

CODES = [0, 16, 31]
LOW, HIGH = 1.62, 1.98


def read_sweep(path):
    """Supply and vref columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        sys.exit(f"line_post: cannot read {path}: {error}")
    try:
        rows = [(float(fields[0]), float(fields[1])) for fields in lines if len(fields) == 2]
    except ValueError:
        sys.exit(f"line_post: {path} holds an unparsed line")
    if not rows or len(rows) != len(lines):
        sys.exit(f"line_post: {path} is empty or holds an unparsed line")
    return [row[0] for row in rows], [row[1] for row in rows]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "line_codes.txt")
    rows = read_table(path, ["codes", "vrefs", "currents"], len(CODES))
    slopes = []
    for expected, (code, vref, current) in zip(CODES, rows):
        if int(code) != expected:
            sys.exit(f"line_post: {path} row holds code {code:g}, expected {expected}")
        live_or_exit(vref, current, f"code {expected}")
        supplies, values = read_sweep(os.path.join(folder, f"line_sweep_{expected}"))
        if any(not VREF_LIVE_MIN < value < VREF_LIVE_MAX for value in values):
            sys.exit(f"line_post: code {expected} leaves the live state during the sweep")
        try:
            slope, steepest = line_regulation_mv_per_v(supplies, values, LOW, HIGH)
        except MeasureError as failure:
            sys.exit(f"line_post: code {expected}: {failure}")
        slopes.append(slope)
        print(f"code {expected:2d}: vref {vref:.5f} V, steepest local slope {steepest:+.3f} mV/V")
        print(f"line_code{expected}_mv_per_v = {slope:.4f}")

    worst = max(slopes, key=abs)
    print(f"line_reg_mv_per_v = {abs(worst):.4f}")


if __name__ == "__main__":
    main()
