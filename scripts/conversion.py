# ============================================================================
# conversion.py  Code, transfer formula and power of one conversion
# ============================================================================
"""Decoding of the serial output and the figures of a whole conversion."""

import math

CLOCK_HZ = 82.6e3
CLOCK_PERIOD = 1.0 / CLOCK_HZ
T_INT = 256 * CLOCK_PERIOD
SWING = 2.0
INT_CAP = {1: 1.0e-12, 0: 0.25e-12}
PACKET_BITS = 7
RAMP_BITS = 6
SHARED_CELLS = 256

# Serial read: bits sampled a quarter clock after these posedges, MSB first
PACKET_CLOCKS = tuple(range(261, 268))
RAMP_CLOCKS = tuple(range(333, 339))


class DecodeError(Exception):
    """A serial bit that is neither a clean 0 nor a clean 1, or a missing one."""


def bit(voltage, supply):
    """A logic level, refusing anything between 20 % and 80 % of the supply."""
    if not math.isfinite(voltage):
        raise DecodeError(f"bit level {voltage} is not a number")
    if voltage <= 0.2 * supply:
        return 0
    if voltage >= 0.8 * supply:
        return 1
    raise DecodeError(f"bit level {voltage:.3f} V is undecided at {supply} V")


def word(voltages, supply):
    """An unsigned word from its bits, MSB first."""
    if not voltages:
        raise DecodeError("no bits")
    value = 0
    for voltage in voltages:
        value = (value << 1) | bit(voltage, supply)
    return value


def code(packet_levels, ramp_levels, supply):
    """D = 64 N + L from the two serial words."""
    if len(packet_levels) != PACKET_BITS or len(ramp_levels) != RAMP_BITS:
        raise DecodeError(
            f"expected {PACKET_BITS} + {RAMP_BITS} bits, got "
            f"{len(packet_levels)} + {len(ramp_levels)}")
    packets = word(packet_levels, supply)
    ramp = word(ramp_levels, supply)
    return packets, ramp, 64 * packets + ramp


def formula_code(signal_current, high_range):
    """The specification's transfer: 64 * 2 T_INT I_SIG / (C_INT * 2.0 V)."""
    capacitance = INT_CAP[1 if high_range else 0]
    return 64 * 2 * T_INT * signal_current / (capacitance * SWING)


def error_pct(measured, expected):
    if expected <= 0:
        raise ValueError("the expected code must be positive")
    return 100.0 * abs(measured - expected) / expected


def power_parts(cell_vdda, cell_vddd, logic, dac_sequencer, static_shifters, bias, drivers):
    """Pixel power in uW from average powers in W (DR8's count): the cell's own
    supplies, logic, DAC sequencing and static pins' shifters whole, the shared
    bias block and line drivers at 1/256."""
    parts = {
        "power_cell_vdda_uw": cell_vdda * 1e6,
        "power_cell_vddd_uw": cell_vddd * 1e6,
        "power_logic_uw": logic * 1e6,
        "power_dac_sequencer_uw": dac_sequencer * 1e6,
        "power_static_shifters_uw": static_shifters * 1e6,
        "power_bias_share_uw": bias * 1e6 / SHARED_CELLS,
        "power_driver_share_uw": drivers * 1e6 / SHARED_CELLS,
    }
    for name, value in parts.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value}: a supply delivered negative or no power")
    parts["power_uw"] = sum(parts.values())
    return parts


def rise_times(times, values, threshold):
    """Times of the upward crossings of `threshold`; inputs must be finite and sorted."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    rises = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if not (math.isfinite(v0) and math.isfinite(v1)) or t1 < t0:
            raise ValueError(f"garbled sample near t = {t1}")
        if v0 < threshold <= v1:
            rises.append(t1)
    return rises


def count_rises(times, values, threshold):
    """Number of upward crossings of `threshold`."""
    return len(rise_times(times, values, threshold))
