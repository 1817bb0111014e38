# ============================================================================
# corner.py  The corner a command bench runs at
# ============================================================================
"""The corner that signoff gives a command bench, from its environment."""

import os
import pathlib


def from_environment(bench):
    """Supplies, temperature, header, netlist and run folder of the corner."""
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run it as a signoff command bench")
    except ValueError as garbled:
        raise SystemExit(f"{bench}: {garbled} in the corner's environment")


def parse_range(value, bench):
    """The range pin, 1 (high) or 0 (low), from a number as signoff passes it."""
    if value not in (0.0, 1.0):
        raise SystemExit(f"{bench}: the range is not set to 0 or 1 (SIGNOFF_HIRANGE or --hirange)")
    return int(value)
