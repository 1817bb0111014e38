# ============================================================
# test_skim_trim.py  Tests of the skimming trim on the pixel
# ============================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "skim_trim.py"
sys.path.insert(0, str(ROOT / "scripts"))

import skim_trim  # noqa: E402

# skim_search.log: residual (2.5 - 0.2 code) nA at 1 pF, code 12 leaves +0.1 nA
SEARCH_FIGURES = [
    "residual_na = 0.1000", "untrimmed_na = -0.7000", "code = 12",
    "residual_vddsk_hi_na = 0.0900", "residual_vddsk_lo_na = 0.1150",
    "vddsk_shift_na = 0.0150", "cint_eff_pf = 1.0000"]


def case(name):
    return (CASES / name).read_text()


# known answers

def test_search_keeps_the_last_code_not_below_zero():
    # Code 13 is nearer zero (-0.1 nA) but negative, so code 12 (+0.1 nA) wins.
    assert skim_trim.report(skim_trim.results(case("skim_search.log"))) == SEARCH_FIGURES


def test_capacitance_scales_the_residual():
    # 2 nA over 2500 V/s is 0.8 pF: 125 V/s is 0.1 nA, code 16's -3875 V/s is -3.1 nA.
    figures = skim_trim.results(case("skim_code_zero.log"))
    assert figures["code"] == 0
    assert figures["capacitance"] == pytest.approx(0.8e-12)
    assert figures["residual"] == pytest.approx(0.1e-9)
    assert figures["untrimmed"] == pytest.approx(-3.1e-9)


def test_vddsk_shift_takes_the_larger_side_in_both_orders():
    assert "vddsk_shift_na = 0.0150" in skim_trim.report(
        skim_trim.results(case("skim_search.log")))
    assert "vddsk_shift_na = 0.0300" in skim_trim.report(
        skim_trim.results(case("skim_search_vddsk_swapped.log")))


def test_search_follows_the_slope_sign():
    rising = [(16, 5.0), (24, 4.0), (28, -1.0), (26, 1.0), (27, -2.0)]
    assert skim_trim.search(rising)[0] == 26
    falling = [(16, -5.0), (8, -4.0), (4, 1.0), (6, -1.0), (5, 2.0)]
    assert skim_trim.search(falling)[0] == 5


def test_trim_pins_follow_the_code_msb_first():
    text = skim_trim.deck_text("header.spice", "cells.spice")
    levels = {}
    for bit, expression in re.findall(r"^vskt(\d)\s+\S+\s+0\s+\{vdd\*(.+)\}$", text, re.M):
        expression = expression.replace("floor", "math.floor").replace("skimcode", "code")
        levels[int(bit)] = eval(expression, {"math": math, "code": 5})  # noqa: S307
    assert levels == {4: 0, 3: 0, 2: 1, 1: 0, 0: 1}
    assert skim_trim.code_bits(16) == [1, 0, 0, 0, 0]
    assert skim_trim.code_bits(5) == [0, 0, 1, 0, 1]


def test_deck_uses_the_one_reference_and_the_skimming_supply():
    text = skim_trim.deck_text("header.spice", "cells.spice")
    assert f".include {ROOT / 'benches' / 'ibias.inc'}" in text
    assert re.search(r"^xbias\s+vdda vddsk 0 ibias ", text, re.M)
    assert re.search(r"^xskim\s+vddsk ", text, re.M)
    assert not re.search(r"^i\S*\s+\S+\s+ibias\b", text, re.M | re.I)
    assert "while count < 5" in text and "alterparam skimcode = $&trial" in text
    assert re.search(r"^xctia\s+vdda 0 s det vout ", text, re.M)


# missing or garbled input

@pytest.mark.parametrize("name", [
    "skim_missing_run.log", "skim_garbled_value.log", "skim_wrong_order.log",
    "skim_all_negative.log", "skim_calibration_sign.log"])
def test_bad_output_fails(name):
    with pytest.raises(skim_trim.TrimError):
        skim_trim.results(case(name))


def test_empty_output_fails():
    with pytest.raises(skim_trim.TrimError):
        skim_trim.results("")


def test_search_too_short_fails():
    with pytest.raises(skim_trim.TrimError):
        skim_trim.search([(16, 1.0), (24, -1.0)])


def fake_ngspice(tmp_path, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return dict(os.environ, PATH=f"{tool.parent}:{os.environ['PATH']}",
                SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                SIGNOFF_NETLIST="cells.spice")


# skim_gmin_stepping.log: every run's operating point needs gmin stepping; that
# alone is no failure.
@pytest.mark.parametrize("log", ["skim_search.log", "skim_gmin_stepping.log"])
def test_command_prints_figures(tmp_path, log):
    env = fake_ngspice(tmp_path, f"cat {CASES / log}")
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == SEARCH_FIGURES


def test_trim_returns_code_and_currents(tmp_path, monkeypatch):
    # the conversion's trim leaves out the two VDDSK runs
    env = fake_ngspice(tmp_path, f"cat {CASES / 'skim_search_no_vddsk.log'}")
    monkeypatch.setenv("PATH", env["PATH"])
    corner = {"vdd": 3.3, "vddd": 1.2, "header": "header.spice",
              "netlist": "cells.spice", "dir": tmp_path}
    code, residual, untrimmed = skim_trim.trim(corner, tmp_path)
    assert code == 12
    assert residual == pytest.approx(0.1)
    assert untrimmed == pytest.approx(-0.7)
    deck = (tmp_path / "skim_trim.sp").read_text()
    assert "slope_cal" in deck and "vddsk" not in deck.split(".control")[1]


def test_trim_fails_on_runs_it_did_not_ask_for(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, f"cat {CASES / 'skim_search.log'}")
    monkeypatch.setenv("PATH", env["PATH"])
    corner = {"vdd": 3.3, "vddd": 1.2, "header": "header.spice",
              "netlist": "cells.spice", "dir": tmp_path}
    with pytest.raises(skim_trim.TrimError, match="unexpected vddsk"):
        skim_trim.trim(corner, tmp_path)


def test_command_needs_its_vddsk_runs():
    with pytest.raises(skim_trim.TrimError, match="no vddsk_hi run"):
        skim_trim.results(case("skim_search_no_vddsk.log"))
    figures = skim_trim.results(case("skim_search_no_vddsk.log"), vddsk=False)
    assert figures["code"] == 12 and "residual_vddsk_hi" not in figures


@pytest.mark.parametrize("body", [
    f"cat {CASES / 'skim_search.log'}; exit 1",
    f"cat {CASES / 'skim_search.log'}; echo 'Error: no convergence'",
    f"cat {CASES / 'skim_search.log'}; echo 'doAnalyses: TRAN:  Timestep too small; trouble with node s'",
    f"cat {CASES / 'skim_missing_run.log'}",
    # gmin and source stepping failed and ngspice started from a transient instead
    f"cat {CASES / 'skim_transient_op.log'}",
])
def test_command_fails_on_a_failed_run(tmp_path, body):
    env = fake_ngspice(tmp_path, body)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "residual_na" not in done.stdout


def test_trim_raises_on_a_failed_run(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, f"cat {CASES / 'skim_search.log'}; exit 1")
    monkeypatch.setenv("PATH", env["PATH"])
    corner = {"vdd": 3.3, "vddd": 1.2, "header": "header.spice",
              "netlist": "cells.spice", "dir": tmp_path}
    with pytest.raises(skim_trim.TrimError):
        skim_trim.trim(corner, tmp_path)


def test_command_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
