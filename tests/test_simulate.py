# ============================================================================
# test_simulate.py  Time-outs and failures of simulator runs
# ============================================================================
import os
import time

import pytest

import simulate
import skim_trim


def fake_ngspice(tmp_path, monkeypatch, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir(exist_ok=True)
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n.end\n")
    return deck


def test_a_hung_run_times_out_and_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo started; sleep 30")
    start = time.monotonic()
    with pytest.raises(simulate.SimulationError, match="timed out"):
        simulate.ngspice(deck, timeout=0.5)
    assert time.monotonic() - start < 10
    assert "started" in (tmp_path / "run.log").read_text()


def test_a_child_of_the_run_is_killed_too(tmp_path, monkeypatch):
    marker = tmp_path / "late"
    deck = fake_ngspice(tmp_path, monkeypatch, f"(sleep 2; touch {marker}) & wait")
    with pytest.raises(simulate.SimulationError):
        simulate.ngspice(deck, timeout=0.5)
    time.sleep(2.5)
    assert not marker.exists()


def test_non_zero_exit_fails_and_keeps_the_log(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo broken; exit 1")
    with pytest.raises(simulate.SimulationError, match="exited 1"):
        simulate.ngspice(deck, timeout=5)
    assert "broken" in (tmp_path / "run.log").read_text()


def test_a_stall_in_the_log_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch,
                        "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-6'; exit 0")
    with pytest.raises(simulate.SimulationError, match="Timestep too small"):
        simulate.ngspice(deck, timeout=5)


def test_a_clean_run_returns_its_log(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'x = 1.5'")
    assert "x = 1.5" in simulate.ngspice(deck, timeout=5)


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(OSError):
        simulate.run(["nokit-ngspice-missing"], tmp_path, 5)


def test_the_skim_trim_times_out(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 30")
    monkeypatch.setattr(skim_trim, "TIMEOUT", 0.5)
    corner = {"vdd": 3.3, "vddd": 1.2, "header": "header.spice",
              "netlist": "cells.spice", "dir": tmp_path}
    with pytest.raises(skim_trim.TrimError, match="timed out"):
        skim_trim.trim(corner, tmp_path)
