# ============================================================================
# test_conv_frame_end.py  The frame's count of timepoints and its end
# ============================================================================
import pytest

import conv
import simulate
import spicelog


def test_a_whole_frame_is_not_short():
    assert conv.frame_short(conv.FRAME_END, 59350) is None


def test_a_frame_at_the_count_limit_is_short_and_says_so():
    reason = conv.frame_short(conv.posedge(100), conv.FRAME_TIMEPOINTS)
    assert reason is not None and str(conv.FRAME_TIMEPOINTS) in reason


def test_a_frame_ended_early_below_the_limit_is_short_without_naming_it():
    reason = conv.frame_short(conv.posedge(343), conv.FRAME_TIMEPOINTS - 1)
    assert reason is not None and "limit" not in reason


def test_a_frame_one_clock_short_is_short():
    assert conv.frame_short(conv.FRAME_END - conv.T, 1000) is not None


@pytest.mark.parametrize("reached, timepoints", [(float("nan"), 10), (conv.FRAME_END, float("inf"))])
def test_a_figure_that_is_not_a_number_fails(reached, timepoints):
    with pytest.raises(spicelog.LogError):
        conv.frame_short(reached, timepoints)


def bounded_rc_deck(path, bound, tran):
    """A pulsed RC whose one transient is bounded by `bound` accepted timepoints;
    it prints where the transient ended and how many timepoints it took."""
    path.write_text(f"""* a pulsed RC, its transient bounded by a count
V1 a 0 pulse(0 1 0 1n 1n 0.5u 1u)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
{simulate.tran_bound(bound)}
{tran}
let reached = time[length(time) - 1]
echo "reached = $&reached"
let n = length(time)
echo "timepoints = $&n"
.endc
.end
""")
    return path


def test_ngspice_ends_a_transient_at_the_count_and_the_run_fails(tmp_path):
    # Every transient the project writes relies on 'stop after N' ending it after N
    # accepted timepoints and going on with the control block; a run cut there
    # fails, and its log still holds what it printed after the cut.
    deck = bounded_rc_deck(tmp_path / "count.sp", 300, "tran 1n 20u")
    with pytest.raises(simulate.SimulationError, match="bound of 300 timepoints") as failure:
        simulate.ngspice(deck, 60)
    figures = spicelog.read_figures(failure.value.output)
    assert figures["timepoints"] == 300
    assert 0 < figures["reached"] < 20e-6


def test_a_transient_inside_its_bound_passes(tmp_path):
    deck = bounded_rc_deck(tmp_path / "inside.sp", 100000, "tran 10n 2u")
    assert 0 < spicelog.read_figures(simulate.ngspice(deck, 60))["timepoints"] < 100000
