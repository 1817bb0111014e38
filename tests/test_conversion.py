# ============================================================================
# test_conversion.py  Serial decode, transfer formula and power count
# ============================================================================
import pytest

import conversion
from conversion import DecodeError


def levels(value, width, supply=1.2):
    return [supply if value >> (width - 1 - index) & 1 else 0.0 for index in range(width)]


# Decode
def test_code_of_known_words():
    packets, ramp, total = conversion.code(levels(31, 7), levels(0b101101, 6), 1.2)
    assert (packets, ramp, total) == (31, 45, 31 * 64 + 45)


def test_msb_comes_first():
    # 1000000 read MSB first is 64, LSB first it would be 1
    assert conversion.word(levels(64, 7), 1.2) == 64
    assert conversion.word(levels(1, 7), 1.2) == 1


def test_over_range_bit_counts():
    assert conversion.code(levels(127, 7), levels(63, 6), 1.2)[2] == 8191


def test_undecided_level_fails():
    bits = levels(5, 7)
    bits[3] = 0.6
    with pytest.raises(DecodeError):
        conversion.code(bits, levels(0, 6), 1.2)


def test_missing_bit_fails():
    with pytest.raises(DecodeError):
        conversion.code(levels(5, 7)[:6], levels(0, 6), 1.2)


def test_not_a_number_fails():
    with pytest.raises(DecodeError):
        conversion.bit(float("nan"), 1.2)


# Transfer formula
def test_formula_at_full_scale():
    # 20.4 nA reads 4046.4 with T_INT = 256 / 82.6 kHz (architecture, Conditions)
    assert conversion.formula_code(20.4e-9, True) == pytest.approx(4046.4, abs=0.3)
    assert conversion.formula_code(5.1e-9, False) == pytest.approx(4046.4, abs=0.3)


def test_low_range_is_four_times_the_gain():
    high = conversion.formula_code(2.5e-9, True)
    low = conversion.formula_code(2.5e-9, False)
    assert low == pytest.approx(4 * high)


def test_error_is_symmetric_and_relative():
    assert conversion.error_pct(2100, 2000) == pytest.approx(5.0)
    assert conversion.error_pct(1900, 2000) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        conversion.error_pct(10, 0)


# Power count
def test_shared_parts_count_at_one_in_256():
    parts = conversion.power_parts(1.0e-6, 0.1e-6, 0.05e-6, 0.02e-6, 0.003e-6, 256e-6, 25.6e-6)
    assert parts["power_cell_vdda_uw"] == pytest.approx(1.0)
    assert parts["power_logic_uw"] == pytest.approx(0.05)
    assert parts["power_dac_sequencer_uw"] == pytest.approx(0.02)
    assert parts["power_bias_share_uw"] == pytest.approx(1.0)
    assert parts["power_driver_share_uw"] == pytest.approx(0.1)
    assert parts["power_static_shifters_uw"] == pytest.approx(0.003)
    assert parts["power_uw"] == pytest.approx(2.273)


def test_negative_supply_power_fails():
    with pytest.raises(ValueError):
        conversion.power_parts(-1e-6, 0, 0, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        conversion.power_parts(1e-6, 0, float("nan"), 0, 0, 0, 0)
    with pytest.raises(ValueError):
        conversion.power_parts(1e-6, 0, 0, -1e-9, 0, 0, 0)


# Packets taken: rises of the packet request
def test_count_rises_counts_upward_crossings_only():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0.0, 3.3, 3.3, 0.0, 0.0, 3.3, 0.0]
    assert conversion.count_rises(times, values, 1.65) == 2
    assert conversion.count_rises(times, [3.3 - v for v in values], 1.65) == 2
    assert conversion.count_rises(times, [0.0] * 7, 1.65) == 0


def test_count_rises_tells_rises_from_falls():
    # three rises and two falls, then one rise and two falls
    times = [0, 1, 2, 3, 4, 5, 6]
    assert conversion.count_rises(times, [0.0, 3.3, 0.0, 3.3, 3.3, 0.0, 3.3], 1.65) == 3
    assert conversion.count_rises(times, [3.3, 0.0, 0.0, 3.3, 3.3, 0.0, 0.0], 1.65) == 1


def test_count_rises_refuses_garbled_input():
    with pytest.raises(ValueError):
        conversion.count_rises([0, 1], [0.0, float("nan")], 1.65)
    with pytest.raises(ValueError):
        conversion.count_rises([0, 2, 1], [0.0, 3.3, 0.0], 1.65)
    with pytest.raises(ValueError):
        conversion.count_rises([0], [0.0], 1.65)
    with pytest.raises(ValueError):
        conversion.count_rises([0, 1, 2], [0.0, 3.3], 1.65)
