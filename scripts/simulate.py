# ============================================================================
# simulate.py  Simulator and tool runs with a time-out
# ============================================================================
"""Every simulator or compiler run that the project's scripts start goes through
`run`, so that a hung run fails instead of hanging the sign-off."""

import os
import signal
import subprocess

import spicelog

# Time-outs in seconds
NGSPICE_TIMEOUT = 1800
TOOL_TIMEOUT = 300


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
    fatal = spicelog.fatal_lines(log)
    if fatal:
        raise SimulationError(f"ngspice: {fatal[0]}; see {log_path}")
    return log
