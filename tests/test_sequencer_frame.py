# ============================================================================
# test_sequencer_frame.py  Frame events of the sequencer RTL in Icarus
# ============================================================================
import pytest

import conv
import conversion

T = conversion.CLOCK_PERIOD
OUTPUTS = conv.OUTPUTS


def frame_posedge(k):
    """Posedge k of this bench, whose clock starts at time zero."""
    return conv.posedge(k) - conv.SETTLE


def run_sequencer(folder):
    return conv.run_sequencer_events(folder)


@pytest.fixture(scope="module")
def events(tmp_path_factory):
    text = run_sequencer(tmp_path_factory.mktemp("sequencer"))
    rows = [line.split() for line in text.splitlines()]
    return [(float(row[0]), dict(zip(OUTPUTS, row[1:]))) for row in rows]


def edges(events, name, level):
    found = []
    for (_, before), (time, after) in zip(events, events[1:]):
        if before[name] != level and after[name] == level:
            found.append(time)
    return found


def test_integration_lasts_exactly_256_clocks(events):
    rise, fall = edges(events, "int", "1s")[0], edges(events, "int", "0s")[0]
    assert rise == pytest.approx(frame_posedge(3.5), abs=1e-9)
    assert fall - rise == pytest.approx(256 * T, abs=1e-9)


def test_reset_falls_half_a_clock_before_vth_moves(events):
    assert edges(events, "rst", "0s")[0] == pytest.approx(frame_posedge(3.5), abs=1e-9)


def test_compares_on_posedges_of_both_stages(events):
    compares = edges(events, "cmp", "1s")
    assert len(compares) == 256 + 64
    assert compares[0] == pytest.approx(frame_posedge(5), abs=1e-9)
    assert compares[255] == pytest.approx(frame_posedge(260), abs=1e-9)
    assert compares[256] == pytest.approx(frame_posedge(269), abs=1e-9)


def test_serial_clocks_follow_the_sample_points(events):
    clocks = edges(events, "sck", "1s")
    assert len(clocks) == 7 + 6
    assert clocks[0] == pytest.approx(frame_posedge(261.5), abs=1e-9)
    assert clocks[7] == pytest.approx(frame_posedge(333.5), abs=1e-9)


def test_every_output_is_known_after_reset(events):
    assert all(level in ("0s", "1s") for _, levels in events for level in levels.values())
    assert events[0][1]["rst"] == "1s" and events[0][1]["int"] == "0s"
