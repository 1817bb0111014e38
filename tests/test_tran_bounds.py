# ============================================================================
# test_tran_bounds.py  Every transient the scripts write is bounded by a count
# ============================================================================
import re

import pytest

import conv
import frame_power
import model_params as mp
import simulate
import skim_trim
import spicelog

CORNER = {"header": "header.spice", "netlist": "cells.spice", "vdd": 3.3, "vddd": 1.2}


def bounds_before_each_tran(text):
    """The bound of each transient of a deck's control block, None where a tran has
    no 'stop after' line right before it."""
    lines = [line.strip() for line in text.splitlines()]
    bounds = []
    for number, line in enumerate(lines):
        if line.startswith("tran "):
            match = re.fullmatch(r"stop after (\d+)", lines[number - 1])
            bounds.append(int(match.group(1)) if match else None)
    return bounds


def test_the_reader_sees_a_missing_bound():
    assert bounds_before_each_tran("stop after 5\ntran 1n 1u\nreset\ntran 1n 1u\n") == [5, None]


def test_the_bound_line_is_ngspice_s():
    assert simulate.tran_bound(2000) == "stop after 2000"


@pytest.mark.parametrize("text, count", [
    ("1 : condition met: stop  after 300\ntran simulation interrupted\n", 300),
    ("condition met: stop after 12\n", 12),
    ("No. of Data Rows : 20008\n", None)])
def test_the_bound_is_read_from_the_log(text, count):
    assert spicelog.bound_reached(text) == count


def test_a_cut_transient_is_a_fatal_line():
    assert spicelog.fatal_lines("tran simulation interrupted\n") == ["tran simulation interrupted"]


def test_every_packet_run_is_bounded():
    text = mp.packet_deck(CORNER, 1, 16, mp.packet_runs(1))
    assert bounds_before_each_tran(text) == [mp.PACKET_TIMEPOINTS] * 4


def test_the_threshold_search_is_bounded():
    text = mp.threshold_deck(CORNER, 1, 16, 1.0e-12)
    assert bounds_before_each_tran(text) == [mp.THRESHOLD_TIMEPOINTS]


def test_every_skim_trim_run_is_bounded():
    bounds = bounds_before_each_tran(skim_trim.deck_text("header.spice", "cells.spice"))
    assert len(bounds) >= 5 and set(bounds) == {skim_trim.RUN_TIMEPOINTS}


def test_the_drivers_and_the_logic_runs_are_bounded():
    corner = dict(CORNER, params={}, temp=27)
    assert bounds_before_each_tran(conv.driver_deck(corner)) == [conv.DRIVER_TIMEPOINTS]
    assert bounds_before_each_tran(frame_power.logic_deck(corner, conv.T)) == \
        [frame_power.LOGIC_TIMEPOINTS]


def test_the_skim_trim_fails_on_a_cut_run(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho '1 : condition met: stop  after 2000'\n"
                    "echo 'tran simulation interrupted'\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:" + __import__("os").environ["PATH"])
    with pytest.raises(skim_trim.TrimError, match="interrupted"):
        skim_trim.run_deck(tmp_path, "header.spice", "cells.spice")
