# ============================================================================
# test_logic_tb.py  Sequencer bench: its reader, a clean run, planted slips
# ============================================================================
import pathlib
import shutil
import subprocess

import pytest

import logic_tb

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "seq_int_end_late.patch"
UNRESET = ROOT / "tests" / "cases" / "logic_tb_frame_start_unreset.patch"

END = "failures = 3\nreset_unknowns = 2\nframes_done = 13\n"


# Reader
def test_reader_known_answer():
    text = ("conversion 6: high range, 10.000 nA: read N 29 L 54 code 1910\n"
            "FAIL frame 6, clock 259 low half: INT is 1, 0 due by the frame map\n"
            "failures_listed = 7\n" + END
            + "logic_tb.sv:540: $finish called at 59818404258 (1ps)\n")
    assert logic_tb.read_figures(text) == {"failures": 3, "reset_unknowns": 2,
                                           "frames_done": 13}


@pytest.mark.parametrize("name", logic_tb.FIGURES)
def test_reader_refuses_a_missing_line(name):
    text = "".join(line + "\n" for line in END.splitlines() if not line.startswith(name))
    with pytest.raises(logic_tb.BenchError, match=name):
        logic_tb.read_figures(text)


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1",
                                  "failures =", "failures = 2 more", "failures: 0",
                                  "reset_unknowns = 1e3"])
def test_reader_refuses_a_garbled_line(line):
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        logic_tb.read_figures(line + "\n" + END)


def test_reader_refuses_a_repeated_line():
    with pytest.raises(logic_tb.BenchError, match="repeats failures"):
        logic_tb.read_figures(END + "failures = 0\n")


@pytest.mark.parametrize("frames", [12, 14, 0])
def test_reader_refuses_a_bench_that_ran_other_frames(frames):
    text = END.replace("frames_done = 13", f"frames_done = {frames}")
    with pytest.raises(logic_tb.BenchError, match="frames"):
        logic_tb.read_figures(text)


# Runs
def copy_sources(tmp_path, patch=None):
    root = tmp_path / "root"
    for path in logic_tb.SOURCES:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=root, check=True,
                       timeout=60)
    return root


def test_the_sequencer_passes(tmp_path, capsys):
    assert logic_tb.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0",
                                                    "frames_done = 13"]


def test_the_planted_slip_fails(tmp_path):
    figures = logic_tb.run(tmp_path / "run", copy_sources(tmp_path, FAULT))
    assert figures["failures"] > 0
    assert "T_INT is 257.000000 clocks" in (tmp_path / "run" / logic_tb.LOG).read_text()


def test_a_flop_left_out_of_reset_is_counted(tmp_path):
    figures = logic_tb.run(tmp_path / "run", copy_sources(tmp_path, UNRESET))
    assert figures["reset_unknowns"] > 0


def edited_bench(tmp_path, old, new):
    root = copy_sources(tmp_path)
    bench = root / "benches" / "logic_tb.sv"
    text = bench.read_text()
    assert text.count(old) == 1
    bench.write_text(text.replace(old, new))
    return root


def test_a_compile_error_fails(tmp_path):
    root = edited_bench(tmp_path, "endmodule", "")
    with pytest.raises(logic_tb.BenchError, match="iverilog"):
        logic_tb.run(tmp_path / "run", root)


def test_a_bench_that_exits_non_zero_fails(tmp_path):
    root = edited_bench(tmp_path, "    $finish;\n", "    $fatal(1, \"stopped\");\n")
    with pytest.raises(logic_tb.BenchError, match="vvp"):
        logic_tb.run(tmp_path / "run", root)


def test_a_bench_that_stops_early_fails(tmp_path):
    root = edited_bench(tmp_path, "run_frames(FramesAfterLowRelease);", "$finish;")
    with pytest.raises(logic_tb.BenchError, match="did not reach its end"):
        logic_tb.run(tmp_path / "run", root)


def test_no_work_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_tb.main([]) == 1
    assert "no work folder" in capsys.readouterr().err
