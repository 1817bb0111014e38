# ============================================================================
# logic_tb.py  Sequencer bench around the model, in Icarus
# ============================================================================
"""Command bench logic_tb: compiles benches/logic_tb.sv with the sequencer and the
model, runs it, and prints its figures. Works in $SIGNOFF_DIR, or in --out when
run by hand."""

import argparse
import os
import pathlib
import re
import sys

import simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ("rtl/nyalux_seq.sv", "model/nyalux_model.sv", "benches/logic_tb.sv")
BINARY = "logic_tb.vvp"
LOG = "logic_tb.log"

# The bench ends with $finish after this many whole frames; fewer means it stopped early
FRAMES = 13
FIGURES = ("failures", "reset_unknowns", "frames_done")

# Guard against a hung tool only: the bench ends on its frame count in a few
# CPU-seconds, and a run that reaches this fails
HANG_S = simulate.HANG_GUARD_S

FIGURE = re.compile(r"^\s*(" + "|".join(FIGURES) + r")\b(.*)$")
VALUE = re.compile(r"^ = (\d+)\s*$")
ICARUS_FAILURE = re.compile(r"^\s*(VVP\s+)?(error|fatal|warning|sorry)\b", re.I | re.M)


class BenchError(RuntimeError):
    """A bench run whose figures are missing, garbled or repeated, or that stopped early."""


def read_figures(text):
    """The bench's figures, each on one line of its own as a whole number, and the
    frame count that shows the bench reached its end."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = VALUE.match(rest)
        if not value:
            raise BenchError(f"line {number} is garbled: {line.strip()}")
        if name in figures:
            raise BenchError(f"line {number} repeats {name}")
        figures[name] = int(value.group(1))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}: the bench did not reach its end")
    if figures["frames_done"] != FRAMES:
        raise BenchError(f"the bench ran {figures['frames_done']} frames, {FRAMES} due")
    return figures


def run(workdir, root=ROOT):
    """Figures of one bench run on the sources under `root`, built and run in `workdir`."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [str(pathlib.Path(root) / path) for path in SOURCES]
    binary = workdir / BINARY
    log = workdir / LOG

    # Any word from the compiler (a warning, a "sorry") fails the run
    try:
        output = simulate.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + sources,
                              workdir, HANG_S)
    except simulate.SimulationError as failure:
        log.write_text(failure.output)
        raise BenchError(f"iverilog: {failure}; see {log}") from None
    if output.strip():
        log.write_text(output)
        raise BenchError(f"iverilog: {output.strip().splitlines()[0]}; see {log}")

    try:
        output = simulate.run(["vvp", "-n", str(binary)], workdir, HANG_S)
    except simulate.SimulationError as failure:
        log.write_text(failure.output)
        raise BenchError(f"vvp: {failure}; see {log}") from None
    log.write_text(output)
    failure = ICARUS_FAILURE.search(output)
    if failure:
        raise BenchError(f"vvp: {output[failure.start():].splitlines()[0].strip()}; see {log}")
    return read_figures(output)


def work_folder(out):
    if out is not None:
        return out
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    raise BenchError("no work folder: set SIGNOFF_DIR or give --out")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="work folder when run by hand")
    args = parser.parse_args(argv)
    try:
        workdir = work_folder(args.out)
        figures = run(workdir)
    except (BenchError, OSError) as failure:
        print(f"logic_tb: {failure}", file=sys.stderr)
        return 1

    # The failed checks, for the log of the sign-off run
    if figures["failures"] or figures["reset_unknowns"]:
        checks = [line for line in (workdir / LOG).read_text().splitlines()
                  if line.startswith(("FAIL", "UNKNOWN"))]
        for line in checks[:20]:
            print(line, file=sys.stderr)
        if len(checks) > 20:
            print(f"... {len(checks) - 20} more in {workdir / LOG}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
