# ============================================================================
# spicelog.py  Figures read from an ngspice log
# ============================================================================
"""Read the `name = value` lines that ngspice prints for .meas, print and echo."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(?:\s.*)?$")


class LogError(Exception):
    """A figure is missing, garbled or not finite."""


def read_figures(text):
    """Every `name = number` line, the last value of each name winning."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1).lower()] = value
    return figures


def require(figures, names):
    """The named figures, each present and finite, or LogError."""
    values = {}
    for name in names:
        key = name.lower()
        if key not in figures:
            raise LogError(f"figure {name} missing from the log")
        value = figures[key]
        if not math.isfinite(value):
            raise LogError(f"figure {name} is not finite ({value})")
        values[name] = value
    return values


def failed_measures(text):
    """Names of .meas lines that ngspice reported as failed."""
    return re.findall(r"meas\S*\s+\S+\s+(\S+)\s.*failed!", text)


# The Icarus shim of d_cosim reports each step that the analog solver takes back;
# the sequencer's inputs change only at fixed digital event times, so these are
# not fatal. Every other error is.
BENIGN = re.compile(r"time reversal .* in Icarus Shim VPI")
# A transient that 'stop after N' ended before its stop time is cut short: every
# transient the project writes is bounded by such a count of accepted timepoints.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted"
                   r"|tran simulation interrupted", re.I)
BOUND = re.compile(r"condition met: stop\s+after\s+(\d+)")


def bound_reached(text):
    """The count of accepted timepoints at which a transient of the log was cut
    short by its 'stop after' bound, or None."""
    match = BOUND.search(text)
    return int(match.group(1)) if match else None


def fatal_lines(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines()
            if FATAL.search(line) and not BENIGN.search(line)]
