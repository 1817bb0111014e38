# ============================================================================
# test_conv_stimulus.py  Threshold ramp of the conv bench
# ============================================================================
import pytest

import conv
import conversion

T = conversion.CLOCK_PERIOD


def vth_at(time):
    values = [float(word) for word in conv.threshold_pwl().split()]
    points = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError("time outside the ramp")


def test_threshold_holds_vrst_through_reset_and_vmid_in_stage_one():
    assert vth_at(conv.posedge(3.5)) == pytest.approx(conv.V_RST)
    assert vth_at(conv.posedge(5)) == pytest.approx(conv.V_MID)
    assert vth_at(conv.posedge(260)) == pytest.approx(conv.V_MID)


def test_ramp_step_j_is_in_place_for_compare_j():
    for step in (1, 2, 63, 64):
        expected = conv.V_RST + step * 2.0 / 128
        assert vth_at(conv.posedge(268 + step)) == pytest.approx(expected, abs=1e-6)


def test_ramp_times_increase():
    values = [float(word) for word in conv.threshold_pwl().split()]
    times = values[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
