# ============================================================================
# test_frame_power.py  Frame energy by clock, the logic's and drivers' shares
# ============================================================================
import pytest

import conv
import frame_power
import spicelog

T = 10e-6


def constant_supply(amps, clocks, samples=4):
    times = [index * T / samples for index in range(clocks * samples + 1)]
    return times, [-amps] * len(times)


# Energy clock by clock
def test_a_steady_current_gives_its_energy_every_clock():
    times, current = constant_supply(1e-6, 5)
    energies = frame_power.clock_energies(times, current, 3.3, 0.0, T)
    assert energies == pytest.approx([1e-6 * 3.3 * T] * 5)


def test_a_pulse_lands_in_its_own_clock():
    times = [0.0, 2.5 * T, 2.5 * T + 1e-9, 2.5 * T + 2e-9, 5 * T]
    current = [0.0, 0.0, -1e-3, 0.0, 0.0]
    energies = frame_power.clock_energies(times, current, 1.0, 0.0, T)
    assert energies[2] == pytest.approx(1e-3 * 1e-9)
    assert energies[1] == energies[3] == 0.0


def test_clocks_the_samples_do_not_cover_are_left_out():
    times, current = constant_supply(1e-6, 3)
    assert len(frame_power.clock_energies(times, current, 3.3, 0.0, T)) == 3
    assert len(frame_power.clock_energies(times[:-2], current[:-2], 3.3, 0.0, T)) == 2


def test_garbled_samples_fail():
    times, current = constant_supply(1e-6, 3)
    current[5] = float("nan")
    with pytest.raises(ValueError):
        frame_power.clock_energies(times, current, 3.3, 0.0, T)
    with pytest.raises(ValueError):
        frame_power.clock_energies(times[:1], current[:1], 3.3, 0.0, T)


# A frame completed by estimates
def test_a_whole_frame_is_averaged_as_it_ran():
    energies = [2e-12] * frame_power.CLOCKS
    power, estimated = frame_power.frame_supply_power(energies, set(), T)
    assert power == pytest.approx(2e-12 / T) and not estimated


def test_a_stopped_frame_is_completed_by_stage_one_and_quiet_clocks():
    # clocks 0-9 ran; clocks 4-9 are stage 1, 6 and 8 took a packet at 5 pJ
    energies = [1e-12] * 10
    energies[6] = energies[8] = 5e-12
    power, estimated = frame_power.frame_supply_power(energies, {6, 8}, T)
    stage_one = (4 * 1e-12 + 2 * 5e-12) / 6
    expected = (10 * 1e-12 - 2 * 1e-12 + 2 * 5e-12 + (261 - 10) * stage_one
                + (frame_power.CLOCKS - 261) * 1e-12) / (frame_power.CLOCKS * T)
    assert estimated and power == pytest.approx(expected)


def test_a_frame_stopped_before_stage_one_fails():
    with pytest.raises(ValueError):
        frame_power.frame_supply_power([1e-12] * 3, set(), T)


# The logic's share
def test_logic_power_counts_ones_idle_reads_and_leakage():
    energies = {"idle_j": 1e-14, "one_j": 2e-13, "shift_j": 3e-13, "leak_w": 1e-9}
    power = frame_power.logic_power(energies, 40, T)
    compares = len(frame_power.COMPARE_CLOCKS)
    quiet = frame_power.CLOCKS - compares - frame_power.SHIFT_CLOCKS
    energy = 40 * 2e-13 + (compares - 40) * 1e-14 + 13 * 3e-13 + quiet * 1e-9 * T
    assert power == pytest.approx(energy / (frame_power.CLOCKS * T))
    assert frame_power.logic_power(energies, 80, T) > power


def test_impossible_counts_fail():
    energies = {"idle_j": 1e-14, "one_j": 2e-13, "shift_j": 3e-13, "leak_w": 1e-9}
    with pytest.raises(ValueError):
        frame_power.logic_power(energies, -1, T)
    with pytest.raises(ValueError):
        frame_power.logic_power(energies, 321, T)


def test_logic_energies_from_the_run():
    measured = {"q_idle": -2e-14, "q_one": -8e-13, "q_shift": -9e-13, "q_quiet": -1e-14}
    energies = frame_power.logic_energies(measured, {"vddd": 1.2}, T)
    assert energies["one_j"] == pytest.approx(2e-13 * 1.2)
    assert energies["idle_j"] == pytest.approx(1e-14 * 1.2)
    assert energies["leak_w"] == pytest.approx(1e-14 * 1.2 / T)


def test_logic_energies_refuse_a_sign_swap_or_a_missing_window():
    with pytest.raises(spicelog.LogError):
        frame_power.logic_energies({"q_idle": 2e-14, "q_one": -8e-13, "q_shift": -9e-13,
                                    "q_quiet": -1e-14}, {"vddd": 1.2}, T)
    with pytest.raises(spicelog.LogError):
        frame_power.logic_energies({"q_idle": -2e-14, "q_shift": -9e-13, "q_quiet": -1e-14},
                                   {"vddd": 1.2}, T)
    with pytest.raises(spicelog.LogError):
        frame_power.logic_energies({"q_idle": -8e-13, "q_one": -2e-14, "q_shift": -9e-13,
                                    "q_quiet": -1e-14}, {"vddd": 1.2}, T)


# The drivers' characterisation
def driver_log(high=3.3, low_high=1.2):
    lines = []
    for line, _, cell, _ in conv.LINES:
        level = high if cell == "coldrv" else low_high
        lines += [f"{line}_rise_s = 4e-9", f"{line}_fall_s = 3e-9", f"{line}_edge_r_s = 2e-9",
                  f"{line}_edge_f_s = 6e-9", f"{line}_q_vddd = -1e-12", f"{line}_high = {level}"]
        if cell == "coldrv":
            lines.append(f"{line}_q_vdda = -1e-11")
    return "\n".join(lines)


def test_driver_bridge_takes_the_slower_edge_and_delay():
    figures = conv.driver_figures(spicelog.read_figures(driver_log()), {"vdd": 3.3, "vddd": 1.2})
    rsth = figures["rsth"]
    assert rsth["delay_s"] == pytest.approx(4e-9)
    assert rsth["rout_ohm"] == pytest.approx(6e-9 / (2.197 * 3e-12))
    assert rsth["energy_j"] == pytest.approx(1e-12 * 1.2 + 1e-11 * 3.3)
    assert figures["cnt"]["energy_j"] == pytest.approx(1e-12 * 1.2)


def test_a_driver_that_does_not_reach_its_rail_fails():
    with pytest.raises(spicelog.LogError):
        conv.driver_figures(spicelog.read_figures(driver_log(high=2.5)), {"vdd": 3.3, "vddd": 1.2})


# The start
def test_start_nodes_keep_node_voltages_only():
    text = "vout = 6.0e-01\nn.x1.m1#di = 1.0\nvvdda#branch = -1e-6\nxcore.s = 0.6\n"
    nodes = conv.start_nodes(text)
    assert nodes.startswith(".nodeset v(vout)=0.6")
    assert "v(xcore.s)=0.6" in nodes and "#" not in nodes


def test_garbled_or_empty_start_fails():
    with pytest.raises(ValueError):
        conv.start_nodes("vout 0.6\n")
    with pytest.raises(ValueError):
        conv.start_nodes("vout = nan\n")
    with pytest.raises(ValueError):
        conv.start_nodes("vvdda#branch = 1\n")


# Line cycles of the sequencer's outputs
def test_line_cycles_count_rises_inside_the_frame():
    zeros = " ".join(["0s"] * len(conv.OUTPUTS))
    ones = " ".join(["1s"] * len(conv.OUTPUTS))
    text = (f"0 {zeros}\n{conv.posedge(1):.9e} {ones}\n{conv.posedge(2):.9e} {zeros}\n"
            f"{conv.posedge(3):.9e} {ones}\n{conv.FRAME_END + 1e-6:.9e} {zeros}\n")
    cycles = conv.line_cycles(text)
    assert cycles == dict.fromkeys(conv.OUTPUTS, 2)
