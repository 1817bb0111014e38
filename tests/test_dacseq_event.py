# ============================================================================
# test_dacseq_event.py  The DAC sequencing's event model in ngspice
# ============================================================================
"""The event model of the DAC's sequencing, run alone: each switch gate crosses
half the analog supply at its own delay after PK's edge, in phase or in
antiphase, and the complements follow INT and the static pins."""

import pathlib
import shutil

import pytest

import simulate
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]

DECK = """* dac_sequencer_event alone
.param vdd=3.3
.include {cell}
aevents  [pk int hir pkt0] events
.model events d_source input_file="events.txt"
azero    zero  low
.model low d_pulldown
Xseq     3v3 0 pk int hir pkt0 zero zero zero
+        tps tpv bpu bpd boost intb hirb pkt0b pkt1b pkt2b pkt3b dac_sequencer_event
+        tps_rise=100n tps_fall=10n tpv_rise=20n tpv_fall=5n bpu_rise=300n bpu_fall=15n
+        bpd_rise=200n bpd_fall=150n boost_rise=2n boost_fall=120n int_delay=4n edge=5n rout=10k
V3v3     3v3 0 3.3
{loads}
.control
set num_threads=1
tran 1n 6u 0 5n
{measures}
.endc
.end
"""
OUTPUTS = ("tps", "tpv", "bpu", "bpd", "boost", "intb", "hirb", "pkt0b", "pkt1b")
# PK rises at 1 us and falls at 3 us; INT rises at 0.5 us; HIR is high, PKT0 low
EVENTS = "0 0s 0s 1s 0s\n0.5e-6 0s 1s 1s 0s\n1e-6 1s 1s 1s 0s\n3e-6 0s 1s 1s 0s\n"


def run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "events.txt").write_text(EVENTS)
    loads = "\n".join(f"C{name} {name} 0 5f" for name in OUTPUTS)
    measures = []
    for name in ("tps", "bpu", "boost"):
        measures += [f"meas tran {name}_up when v({name})=1.65 rise=1",
                     f"meas tran {name}_down when v({name})=1.65 fall=1"]
    for name in ("tpv", "bpd", "intb"):
        measures.append(f"meas tran {name}_down when v({name})=1.65 fall=1")
    for name in ("tpv", "bpd"):
        measures.append(f"meas tran {name}_up when v({name})=1.65 rise=1")
    for name in ("hirb", "pkt0b", "pkt1b"):
        measures.append(f"meas tran {name}_level find v({name}) at=5u")
    deck = tmp_path / "dacseq.sp"
    deck.write_text(DECK.format(cell=ROOT / "cells" / "event" / "dacseq.spice",
                                loads=loads, measures="\n".join(measures)))
    return spicelog.read_figures(simulate.ngspice(deck))


def test_each_gate_follows_pk_after_its_own_delay(tmp_path):
    figures = run(tmp_path)
    # 50 % of a 5 ns edge is 2.5 ns after the delay; the drive's RC adds 50 ps
    expected = {"tps_up": 1.100e-6, "tps_down": 3.010e-6, "bpu_up": 1.300e-6,
                "bpu_down": 3.015e-6, "boost_up": 1.002e-6, "boost_down": 3.120e-6,
                "tpv_down": 1.005e-6, "tpv_up": 3.020e-6, "bpd_down": 1.150e-6,
                "bpd_up": 3.200e-6, "intb_down": 0.504e-6}
    for name, time in expected.items():
        assert figures[name] == pytest.approx(time + 2.5e-9, abs=1e-9), name


def test_static_complements_hold_the_other_level(tmp_path):
    figures = run(tmp_path)
    assert figures["hirb_level"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pkt0b_level"] == pytest.approx(3.3, abs=1e-3)
    assert figures["pkt1b_level"] == pytest.approx(3.3, abs=1e-3)
