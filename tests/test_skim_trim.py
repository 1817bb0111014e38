# ============================================================
# test_skim_trim.py  Tests of the skimming trim search
# ============================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "skim_trim.py"
sys.path.insert(0, str(ROOT / "scripts"))

import skim_trim  # noqa: E402


def residuals(name):
    return skim_trim.parse_residuals((CASES / name).read_text())


# known answers

def test_falling_residual_picks_last_code_not_below_zero():
    # Code 18 is nearer zero (-0.05 nA) but negative, so code 17 (+0.15 nA) wins.
    assert skim_trim.report(residuals("skim_falling.log")) == [
        "residual_na = 0.1500", "untrimmed_na = 0.3500", "code = 17"]


def test_rising_residual_picks_first_code_not_below_zero():
    assert skim_trim.report(residuals("skim_rising.log")) == [
        "residual_na = 0.1500", "untrimmed_na = 0.3500", "code = 15"]


def test_pick_in_both_orders():
    assert skim_trim.pick_code({3: 0.4e-9, 7: 0.1e-9, 9: -0.02e-9}) == (7, 0.1e-9)
    assert skim_trim.pick_code({3: 0.1e-9, 7: 0.4e-9, 9: -0.02e-9}) == (3, 0.1e-9)


def test_untrimmed_keeps_its_sign():
    values = {code: (-1.0 - 0.2 * code) * 1e-9 for code in range(32)}
    values[0] = 0.3e-9
    assert skim_trim.report(values)[1] == "untrimmed_na = -4.2000"


def test_code_bits_msb_first():
    assert skim_trim.code_bits(16) == [1, 0, 0, 0, 0]
    assert skim_trim.code_bits(5) == [0, 0, 1, 0, 1]


def test_deck_sweeps_every_code(tmp_path):
    deck = tmp_path / "trim.sp"
    skim_trim.write_deck(deck, "header.spice", "cells.spice")
    text = deck.read_text()
    assert text.count('echo "residual_code_') == 32
    block = text.split('echo "residual_code_15')[1].split('echo "residual_code_16')[0]
    assert "alterparam leg4 = 1" in block and "alterparam leg0 = 0" in block


# missing or garbled input

@pytest.mark.parametrize("name", ["skim_missing_code.log", "skim_garbled_value.log"])
def test_bad_output_fails(name):
    with pytest.raises(skim_trim.TrimError):
        residuals(name)


def test_no_code_at_or_above_zero_fails():
    with pytest.raises(skim_trim.TrimError):
        skim_trim.report(residuals("skim_all_negative.log"))


def test_empty_output_fails():
    with pytest.raises(skim_trim.TrimError):
        skim_trim.parse_residuals("")


def fake_ngspice(tmp_path, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    env = dict(os.environ, PATH=f"{tool.parent}:{os.environ['PATH']}",
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
               SIGNOFF_NETLIST="cells.spice")
    return env


def test_command_prints_figures(tmp_path):
    env = fake_ngspice(tmp_path, f"cat {CASES / 'skim_falling.log'}")
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == [
        "residual_na = 0.1500", "untrimmed_na = 0.3500", "code = 17"]


@pytest.mark.parametrize("body", [
    f"cat {CASES / 'skim_falling.log'}; exit 1",
    f"cat {CASES / 'skim_falling.log'}; echo 'Error: no convergence'",
    f"cat {CASES / 'skim_missing_code.log'}",
])
def test_command_fails_on_a_failed_run(tmp_path, body):
    env = fake_ngspice(tmp_path, body)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "residual_na" not in done.stdout


def test_command_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
