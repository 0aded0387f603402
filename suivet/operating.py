# ============================================================================
# operating.py           Live operating point and ngspice print tables
# ============================================================================

import math
import sys

# a dead reference sits near a rail with the bias off
VREF_LIVE_MIN = 0.5
VREF_LIVE_MAX = 1.0
SUPPLY_LIVE_MIN_UA = 2.0


def is_live(vref, supply_ua):
    return (math.isfinite(vref) and math.isfinite(supply_ua)
            and VREF_LIVE_MIN < vref < VREF_LIVE_MAX
            and supply_ua > SUPPLY_LIVE_MIN_UA)


def live_or_exit(vref, supply_ua, where):
    if not is_live(vref, supply_ua):
        sys.exit(f"operating point at {where} is not the live one "
                 f"(vref {vref:g} V, supply {supply_ua:g} uA): no figure")


def read_table(path, names, rows):
    """Rows of an ngspice 'print a b c > file' table, checked for shape."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        sys.exit(f"cannot read {path}: {error}")

    header = [line.split() for line in lines if line.startswith("Index")]
    if not header or header[0][1:] != names:
        sys.exit(f"{path}: expected columns {names}")

    table = {}
    for line in lines:
        fields = line.split()
        if len(fields) == len(names) + 1 and fields[0].isdigit():
            try:
                table[int(fields[0])] = [float(x) for x in fields[1:]]
            except ValueError:
                sys.exit(f"{path}: unparsed line: {line}")
    if sorted(table) != list(range(rows)):
        sys.exit(f"{path}: expected {rows} rows, found {len(table)}")
    return [table[index] for index in range(rows)]
