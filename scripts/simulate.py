# ============================================================================
# simulate.py  Simulator and tool runs with a time-out
# ============================================================================
"""Every simulator or compiler run that the project's scripts start goes through
`run`, so that a hung run fails instead of hanging the sign-off."""

import os
import signal
import subprocess

import spicelog

# A run's length is bounded by its own count: a transient by 'stop after N' accepted
# timepoints (tran_bound gives the line), a model bench by its frames. The wall-clock
# time-out is only a guard against a process hung inside one step; it is far above
# any run's length on a slow machine, and when it fires the run fails.
HANG_GUARD_S = 3600
NGSPICE_TIMEOUT = HANG_GUARD_S
TOOL_TIMEOUT = HANG_GUARD_S


def tran_bound(timepoints):
    """The control line that ends the next transient after `timepoints` accepted
    timepoints; ngspice spends it on that run, so it precedes every tran."""
    return f"stop after {int(timepoints)}"


# After a breakpoint ngspice's first step is a tenth of the step before it, which
# after a quiet stretch is tens of nanoseconds, and a bridge's edge is no
# breakpoint of its own. Such a step took a comparator decision, a flop's
# regeneration or a switch's turn-on in one Newton solve, whose diverged attempt
# ends the run (design notes, "A frame that runs"). Breakpoints at these offsets
# after each edge make the step grow from 0.2 ns instead.
MARK_OFFSETS = tuple(2e-9 * 4 ** index for index in range(5))


def step_marks(edges):
    """A source whose corners are breakpoints at MARK_OFFSETS after each edge
    time; it drives only its own resistor."""
    times = sorted({round(edge + offset, 13) for edge in edges for offset in MARK_OFFSETS})
    if not times:
        raise ValueError("no edge to mark")
    corners = " ".join(f"{time:.13g} {index % 2}m" for index, time in enumerate(times))
    return f"Vmark    mark    0 pwl(0 0 {corners})\nRmark    mark    0 1Meg\n"


class SimulationError(RuntimeError):
    """A run that timed out, exited non-zero or printed a fatal line; `output`
    holds what it printed."""

    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def run(command, cwd, timeout, env=None):
    """Output (stdout and stderr) of `command`. The command runs in a process group
    of its own, and on a time-out the whole group is killed and the run fails."""
    process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        raise SimulationError(f"{command[0]} timed out after {timeout:g} s", output) from None
    if process.returncode != 0:
        raise SimulationError(f"{command[0]} exited {process.returncode}", output)
    return output


def ngspice(deck_path, timeout=NGSPICE_TIMEOUT, env=None):
    """Log of a batch run of `deck_path`, written beside it; fails on a time-out,
    a non-zero exit or a fatal line of the log."""
    log_path = deck_path.with_suffix(".log")
    try:
        log = run(["ngspice", "-b", str(deck_path)], deck_path.parent, timeout, env)
    except SimulationError as failure:
        log_path.write_text(failure.output + f"\n{failure}\n")
        raise SimulationError(f"{failure}; see {log_path}", failure.output) from None
    log_path.write_text(log)
    bound = spicelog.bound_reached(log)
    if bound is not None:
        raise SimulationError(f"ngspice: a transient reached its bound of {bound} timepoints "
                              f"before its stop time; see {log_path}", log)
    fatal = spicelog.fatal_lines(log)
    if fatal:
        raise SimulationError(f"ngspice: {fatal[0]}; see {log_path}", log)
    return log
