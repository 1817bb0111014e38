# ============================================================================
# test_conv_replay.py  Sequencer outputs replayed as digital events
# ============================================================================
import pytest

import conv

EVENTS = """2.001e-09 1s 0s 0s 0s 0s 1s 1s 0s 0s
4.8426153e-05 0s 1s 0s 0s 0s 1s 1s 0s 0s
5.4479422e-05 0s 1s 0s 0s 0s 1s 0s 0s 0s
6.6585960e-05 0s 1s 1s 1s 0s 1s 0s 0s 0s
"""


def rows(text):
    return [(float(line.split()[0]), line.split()[1:]) for line in text.splitlines()]


def column(text, name):
    index = conv.OUTPUTS.index(name)
    return [(time, levels[index]) for time, levels in rows(text)]


def test_events_fall_at_their_time_after_the_settling():
    text = conv.replayed_events(EVENTS)
    rst = column(text, "rst")
    assert rst[0] == (0.0, "1s")
    assert rst[2] == (pytest.approx(conv.SETTLE + 4.8426153e-05), "0s")
    integrate = column(text, "int")
    assert integrate[1][1] == "0s" and integrate[2][1] == "1s", "INT rises, not falls"


def test_the_bench_starts_at_the_reset_levels():
    first = rows(conv.replayed_events(EVENTS))[0]
    assert first == (0.0, [conv.RESET_LEVELS[name] for name in conv.OUTPUTS])
    assert conv.RESET_LEVELS["rst"] == "1s" and conv.RESET_LEVELS["int"] == "0s"


def test_unknown_levels_before_the_reset_are_dropped():
    text = conv.replayed_events("1e-09 Us Us Us Us Us Us Us Us Us\n" + EVENTS)
    assert "Us" not in text
    assert len(rows(text)) == 5


def test_unknown_level_after_the_reset_fails():
    late = EVENTS + "1.0e-03 Us 0s 0s 0s 0s 1s 1s 0s 0s\n"
    with pytest.raises(ValueError):
        conv.replayed_events(late)


def test_garbled_short_or_empty_input_fails():
    with pytest.raises(ValueError):
        conv.replayed_events("2e-9 1s 0s\n")
    with pytest.raises(ValueError):
        conv.replayed_events("")
    with pytest.raises(ValueError):
        conv.replayed_events(EVENTS.replace("1s 0s 0s 0s 0s 1s 1s 0s 0s", "1s 0s 0s 0s 0s 1s 1s 0s 2s", 1))
    with pytest.raises(ValueError):
        conv.replayed_events("abc 1s 0s 0s 0s 0s 1s 1s 0s 0s\n")


def test_events_out_of_order_fail():
    lines = EVENTS.splitlines()
    with pytest.raises(ValueError):
        conv.replayed_events("\n".join([lines[0], lines[2], lines[1]]) + "\n")
