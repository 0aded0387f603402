# ============================================================================
# psrr_post.py           Worst supply rejection over codes 0, 16 and 31
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from suivet.measure import MeasureError, lowest_in_band, worst  # noqa: E402
from suivet.operating import live_or_exit, read_table  # noqa: E402

CODES = [0, 16, 31]
BAND_HZ = (1.0, 100e3)


def read_sweep(path):
    """Frequency and rejection columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        sys.exit(f"psrr_post: cannot read {path}: {error}")
    try:
        rows = [(float(fields[0]), float(fields[1])) for fields in lines if len(fields) == 2]
    except ValueError:
        sys.exit(f"psrr_post: {path} holds an unparsed line")
    if not rows or len(rows) != len(lines):
        sys.exit(f"psrr_post: {path} is empty or holds an unparsed line")
    return [row[0] for row in rows], [row[1] for row in rows]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "psrr_codes.txt")
    rows = read_table(path, ["codes", "vrefs", "currents", "psrrs", "psrrs_1k"], len(CODES))
    lowest = []
    for expected, (code, vref, current, psrr, psrr_1k) in zip(CODES, rows):
        if int(code) != expected:
            sys.exit(f"psrr_post: {path} row holds code {code:g}, expected {expected}")
        live_or_exit(vref, current, f"code {expected}")
        frequencies, rejection = read_sweep(os.path.join(folder, f"psrr_sweep_{expected}"))
        try:
            band_db, band_hz = lowest_in_band(frequencies, rejection, *BAND_HZ)
        except MeasureError as failure:
            sys.exit(f"psrr_post: code {expected}: {failure}")
        lowest.append(band_db)
        print(f"code {expected:2d}: vref {vref:.5f} V, supply {current:.3f} uA, "
              f"lowest {band_db:.2f} dB at {band_hz:.4g} Hz")
        print(f"psrr_code{expected}_db = {psrr:.4f}")
        print(f"psrr_1khz_code{expected}_db = {psrr_1k:.4f}")
        print(f"psrr_worst_code{expected}_db = {band_db:.4f}")

    try:
        figures = {
            "psrr_db": worst([row[3] for row in rows], higher_is_worse=False),
            "psrr_1khz_db": worst([row[4] for row in rows], higher_is_worse=False),
            "psrr_worst_db": worst(lowest, higher_is_worse=False),
        }
    except MeasureError as failure:
        sys.exit(f"psrr_post: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
