# ============================================================================
# test_conv_replay.py  Sequencer outputs replayed as PWL sources
# ============================================================================
import re

import pytest

import conv

EVENTS = """2.001e-09 1s 0s 0s 0s 0s 1s 1s 0s 0s
4.8426153e-05 0s 1s 0s 0s 0s 1s 1s 0s 0s
5.4479422e-05 0s 1s 0s 0s 0s 1s 0s 0s 0s
6.6585960e-05 0s 1s 1s 1s 0s 1s 0s 0s 0s
"""


def points(text, name):
    line = next(l for l in text.splitlines() if l.startswith(f"V{name}_seq "))
    values = [float(v) for v in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def test_edges_fall_at_the_event_time_after_the_settling():
    text = conv.replayed_controls(EVENTS, 1.2)
    rst = points(text, "rst")
    assert rst[0] == (0.0, 1.2)
    assert rst[1] == pytest.approx((conv.SETTLE + 4.8426153e-05, 1.2))
    assert rst[2] == pytest.approx((conv.SETTLE + 4.8426153e-05 + 2e-9, 0.0))
    integrate = points(text, "int")
    assert integrate[0] == (0.0, 0.0)
    assert integrate[2][1] == pytest.approx(1.2), "INT rises, not falls"


def test_an_output_that_never_moves_stays_flat():
    assert points(conv.replayed_controls(EVENTS, 1.08), "sck") == [(0.0, 0.0)]
    assert points(conv.replayed_controls(EVENTS, 1.08), "stg") == [(0.0, 1.08)]


def test_each_output_drives_its_own_line():
    text = conv.replayed_controls(EVENTS, 1.2)
    for name in conv.OUTPUTS:
        assert f"V{name}_seq {name}_a 0 pwl(" in text


def test_unknown_level_fails():
    with pytest.raises(ValueError):
        conv.replayed_controls(EVENTS.replace("1s 0s 0s 0s 0s 1s 1s 0s 0s", "Us 0s 0s 0s 0s 1s 1s 0s 0s"), 1.2)


def test_short_line_and_empty_input_fail():
    with pytest.raises(ValueError):
        conv.replayed_controls("2e-9 1s 0s\n", 1.2)
    with pytest.raises(ValueError):
        conv.replayed_controls("", 1.2)
