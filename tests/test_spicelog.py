# ============================================================================
# test_spicelog.py  Reading figures from ngspice output
# ============================================================================
import pytest

import spicelog

LOG = """
Circuit: * conv
dout_261            =  1.19000e+00
pcell               = -2.5e-07 from= 1e-05 to= 0.004
garbage line = not_a_number
ivdda = 3.3e-7
ivdda = 3.4e-7
"""


def test_reads_values_and_keeps_the_last():
    figures = spicelog.read_figures(LOG)
    assert figures["dout_261"] == pytest.approx(1.19)
    assert figures["pcell"] == pytest.approx(-2.5e-7)
    assert figures["ivdda"] == pytest.approx(3.4e-7)
    assert "garbage" not in figures


def test_missing_figure_fails():
    with pytest.raises(spicelog.LogError):
        spicelog.require(spicelog.read_figures(LOG), ["dout_262"])


def test_nan_figure_fails():
    with pytest.raises(spicelog.LogError):
        spicelog.require({"x": float("nan")}, ["x"])


def test_failed_measure_is_named():
    text = " meas tran dout_262 find v(dout) at=3.2e-3 failed!\n"
    assert spicelog.failed_measures(text) == ["dout_262"]


def test_fatal_lines_keep_real_errors_only():
    text = ("Error: time reversal (4.8e-05->4.83e-05) in Icarus Shim VPI!\n"
            "doAnalyses: TRAN:  Timestep too small; time = 3e-06\n"
            "Warning: redefinition of .subckt ls_up, ignored\n"
            "Error: measure  dout_261  find(AT) : out of interval\n")
    fatal = spicelog.fatal_lines(text)
    assert len(fatal) == 2
    assert "Timestep too small" in fatal[0]
    assert "dout_261" in fatal[1]


def test_clean_log_has_no_fatal_line():
    assert spicelog.fatal_lines("Circuit: conv\nNo. of Data Rows : 10\n") == []
