# ============================================================================
# test_conv_dacseq.py  Step marks and the DAC sequencing's event model
# ============================================================================
import re

import pytest

import conv
import simulate
import spicelog

CORNER = {"vdd": 3.3, "vddd": 1.2}
RESET = "1s 0s 0s 0s 0s 1s 1s 0s 0s"


def mark_times(text):
    corners = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    return [float(word) for word in corners[0::2]][1:]


# Step marks
def test_marks_follow_each_analog_edge_at_the_offsets():
    events = f"0 {RESET}\n1e-6 1s 0s 1s 0s 0s 1s 1s 0s 0s\n"
    times = mark_times(conv.step_marks(events))
    assert times == pytest.approx([1e-6 + offset for offset in simulate.MARK_OFFSETS], abs=1e-15)
    assert times[0] == pytest.approx(1.002e-6, abs=1e-15)
    assert times[-1] == pytest.approx(1.512e-6, abs=1e-15)


def test_edges_of_the_row_lines_alone_are_not_marked():
    events = (f"0 {RESET}\n1e-6 1s 0s 1s 0s 0s 1s 1s 0s 0s\n"
              f"2e-6 1s 0s 1s 0s 0s 1s 1s 0s 1s\n3e-6 1s 0s 0s 0s 0s 1s 1s 0s 1s\n")
    times = mark_times(conv.step_marks(events))
    assert len(times) == 2 * len(simulate.MARK_OFFSETS)
    assert not any(2e-6 <= time < 3e-6 for time in times)


def test_marks_of_nearby_edges_merge_in_order():
    events = f"0 {RESET}\n1e-6 0s 0s 0s 0s 0s 1s 1s 0s 0s\n1.004e-6 0s 1s 0s 0s 0s 1s 1s 0s 0s\n"
    times = mark_times(conv.step_marks(events))
    assert times == sorted(times)
    assert len(times) == len(set(times))
    assert 1.006e-6 == pytest.approx(min(t for t in times if t > 1.004e-6), abs=1e-15)


def test_a_frame_without_an_analog_edge_fails():
    with pytest.raises(ValueError):
        conv.step_marks(f"0 {RESET}\n1e-6 1s 0s 0s 0s 0s 1s 1s 0s 1s\n")


# The sequencing's figures
def sequencing_log(scale=1.0, idle_vdda=-1e-15, packet_vdda=-101e-15, high_leak=-3e-18):
    lines = []
    for index, (name, _, _) in enumerate(conv.DACSEQ_OUTPUTS):
        lines.append(f"{name}_rise_s = {scale * (100 + index) * 1e-9:.6e}")
        lines.append(f"{name}_fall_s = {scale * (5 + index) * 1e-9:.6e}")
        lines.append(f"{name}_edge_s = {0.5e-9:.6e}")
    lines += [f"q_packet_vdda = {packet_vdda:.6e}", "q_packet_vddd = -10e-15",
              f"q_idle_vdda = {idle_vdda:.6e}", "q_idle_vddd = -0.5e-15",
              f"q_sha = {high_leak:.6e}", "q_shd = -1e-18", "q_sla = -2e-18", "q_sld = -4e-18"]
    return spicelog.read_figures("\n".join(lines))


def test_delays_drive_and_energy_of_a_known_run():
    figures = conv.dacseq_figures(sequencing_log(), CORNER)
    assert figures["tps_rise"] == pytest.approx(100e-9)
    assert figures["tps_fall"] == pytest.approx(5e-9)
    assert figures["boost_rise"] == pytest.approx(104e-9)
    assert figures["tps_rout"] == pytest.approx(0.5e-9 / (2.197 * 3e-15))
    assert figures["boost_rout"] == pytest.approx(0.5e-9 / (2.197 * 20e-15))
    packet = 101e-15 * 3.3 + 10e-15 * 1.2
    idle = 1e-15 * 3.3 + 0.5e-15 * 1.2
    assert figures["packet_energy_j"] == pytest.approx(packet - idle)
    assert figures["idle_w"] == pytest.approx(idle / conv.T)


def test_the_event_model_takes_each_delay_and_the_largest_drive_resistance():
    figures = conv.dacseq_figures(sequencing_log(), CORNER)
    text = conv.dacseq_text(figures, conv.static_levels(1, 0, 0b0101), 3.1e-9)
    assert "tps_rise=1e-07" in text and "tps_fall=5e-09" in text
    assert "bpd_rise=1.03e-07" in text
    assert "int_delay=3.1e-09" in text
    assert f"rout={figures['tps_rout']:.4g}" in text
    assert text.split()[5:10] == ["one", "one", "zero", "one", "zero"]


def test_a_quiet_clock_that_draws_more_than_a_packet_fails():
    with pytest.raises(spicelog.LogError):
        conv.dacseq_figures(sequencing_log(idle_vdda=-101e-15, packet_vdda=-1e-15), CORNER)


def test_a_delay_beyond_a_quarter_clock_fails():
    with pytest.raises(spicelog.LogError):
        conv.dacseq_figures(sequencing_log(scale=100.0), CORNER)


def test_a_missing_or_garbled_figure_fails():
    figures = sequencing_log()
    del figures["bpu_fall_s"]
    with pytest.raises(spicelog.LogError):
        conv.dacseq_figures(figures, CORNER)
    with pytest.raises(spicelog.LogError):
        conv.dacseq_figures(spicelog.read_figures("tps_rise_s = nan\n"), CORNER)


def test_static_shifters_leak_by_their_held_level():
    figures = conv.dacseq_figures(sequencing_log(), CORNER)
    assert figures["static_high_w"] == pytest.approx((3e-18 * 3.3 + 1e-18 * 1.2) / conv.T)
    assert figures["static_low_w"] == pytest.approx((2e-18 * 3.3 + 4e-18 * 1.2) / conv.T)
    levels = conv.static_levels(1, 0b10001, 0b0100)
    assert [levels[name] for name in conv.STATIC_PINS] == [1, 1, 0, 0, 0, 1, 0, 1, 0, 0]
    expected = 4 * figures["static_high_w"] + 6 * figures["static_low_w"]
    assert conv.static_shifters_w(levels, figures) == pytest.approx(expected)
    flipped = conv.static_levels(0, 0b01110, 0b1011)
    assert conv.static_shifters_w(flipped, figures) == pytest.approx(
        6 * figures["static_high_w"] + 4 * figures["static_low_w"])


def test_a_static_shifter_that_delivers_power_fails():
    with pytest.raises(spicelog.LogError):
        conv.dacseq_figures(sequencing_log(high_leak=+3e-15), CORNER)


def test_static_pins_hold_their_levels_through_the_drive():
    figures = conv.dacseq_figures(sequencing_log(), CORNER)
    text = conv.static_pins(3.3, conv.static_levels(0, 16, 8), figures)
    sources = text.split("astatic  [")[1].split("]")[0].split()
    assert sources == ["zero", "one", "zero", "zero", "zero", "zero", "one", "zero", "zero", "zero"]
    assert "out_high=3.3" in text
    assert f"Rskt4    skt4h_s skt4h {figures['boost_rout']:.4g}" not in text
    assert f"Rskt4    skt4h_s skt4h {max(figures[n + '_rout'] for n in ('tps', 'tpv', 'bpu', 'bpd', 'boost')):.4g}" in text


def test_static_pins_out_of_range_fail():
    for arguments in ((2, 0, 0), (1, 32, 0), (1, 0, 16), (1, -1, 0)):
        with pytest.raises(ValueError):
            conv.static_levels(*arguments)
