#!/usr/bin/env python3
# ============================================================
# logic_flow.py  Sequencer through the stock flow, two corners
# ============================================================
"""Takes the sequencer from RTL to a routed layout in the kit's stock OpenROAD
flow (flow/nyalux_seq), then times the routed design in openroad at the slow
and at the fast corner, one corner a session, with a 5 % derate
(flow/nyalux_seq/corner_timing.tcl). violations counts the detailed router's
violations on the final route and the nets that break an antenna rule.

The run folder is $SIGNOFF_DIR, or --out when run by hand.
"""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "nyalux_seq"
PLATFORM = "ihp-sg13g2"
DESIGN_NAME = "nyalux_seq"
CORNERS = ("slow", "fast")
CORES = 2               # the machine is shared
GUARD_S = 3600          # against a hung tool only; the flow takes minutes

# Figures of one corner, as corner_timing.tcl prints them
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "strobe_setup_slack_ns",
                  "strobe_hold_slack_ns", "untimed_ends", "cells", "die_area_um2")


class FlowError(Exception):
    pass


# ============================================================
# Readers
# ============================================================
def read_figures(text, names):
    """Each of names exactly once as 'name = number' on a line of its own."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"missing figures: {', '.join(missing)}")
    return found


def count_route_violations(text):
    """Entries of the detailed router's report: a type, its sources, its box."""
    types = boxes = 0
    for line in text.splitlines():
        if line.startswith("violation type: "):
            types += 1
        elif re.fullmatch(r"\tsrcs:.*", line):
            continue
        elif re.fullmatch(r"\tbbox = \(.*\) - \(.*\) on Layer \S+", line):
            boxes += 1
        elif line.strip():
            raise FlowError(f"unparsed line in the router's report: {line!r}")
    if boxes != types:
        raise FlowError(f"{types} violations but {boxes} boxes in the router's report")
    return types


def last_count(text, pattern):
    """The number in the last line that matches pattern (one group)."""
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise FlowError(f"no line matches {pattern!r}")
    return int(counts[-1])


def route_counts(drc_report, route_log):
    """Router violations of the final route, and nets that break an antenna rule.

    The router's report lists each violation of its last pass; its log's last
    count must agree. Antenna faults are counted by net, from the last
    check_antennas of the routing step.
    """
    violations = count_route_violations(drc_report)
    logged = last_count(route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    if logged != violations:
        raise FlowError(f"router log ends at {logged} violations, its report lists {violations}")
    antenna_nets = last_count(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.")
    return violations, antenna_nets


def worst(values):
    return min(values)


def read_make_values(text, names):
    """'NAME: value' lines of the flow's print- targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


# ============================================================
# Runs
# ============================================================
def run(command, log, cwd, env):
    # Own process group, so that the guard stops the tools that make starts too
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} cannot run: {error}") from None
        try:
            code = process.wait(timeout=GUARD_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} hung for {GUARD_S} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{command[0]} failed ({code}), see {log}")
    return pathlib.Path(log).read_text(errors="replace")


# Variables by which a make that started this run (make test) passes its job flags
# down; the stock flow's makefile is not written for parallel targets (under -j2 it
# missed 2_1_floorplan.sdc), so the flow starts as a make of its own
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES")


def flow_environment(environ):
    """The flow's environment: the caller's, less make's job flags, with a short
    TMPDIR, as abc hangs with a long one."""
    env = {name: value for name, value in environ.items() if name not in MAKE_VARIABLES}
    env["TMPDIR"] = "/tmp"
    return env


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        raise FlowError("no run folder: set SIGNOFF_DIR or give --out")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # A fresh work area, so that make reuses nothing from an earlier run
    work = pathlib.Path(out).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    env = flow_environment(os.environ)
    make = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]

    # RTL to routed layout
    run(make, work / "make.log", work, env)

    libraries = read_make_values(
        run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
            work / "make_print.log", work, env),
        ("SLOW_LIB_FILES", "FAST_LIB_FILES"))

    subpath = pathlib.Path(PLATFORM) / DESIGN_NAME / "base"
    results = work / "results" / subpath
    drc_report = existing(work / "reports" / subpath / "5_route_drc.rpt").read_text()
    route_log = existing(work / "logs" / subpath / "5_2_route.log").read_text()
    violations, antenna_nets = route_counts(drc_report, route_log)

    # One corner a session
    corners = {}
    for corner in CORNERS:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} has {len(liberty)} Liberty files, the block uses one")
        timing_env = dict(env,
                          LOGIC_FLOW_LIB=str(existing(pathlib.Path(liberty[0]))),
                          LOGIC_FLOW_ODB=str(existing(results / "6_final.odb")),
                          LOGIC_FLOW_SPEF=str(existing(results / "6_final.spef")),
                          LOGIC_FLOW_SDC=str(existing(DESIGN / "constraint.sdc")))
        text = run(["openroad", "-exit", "-no_init", "-threads", "1",
                    str(DESIGN / "corner_timing.tcl")],
                   work / f"timing_{corner}.log", work, timing_env)
        corners[corner] = read_figures(text, CORNER_FIGURES)
        if corners[corner]["untimed_ends"] != 0:
            raise FlowError(f"{corner}: ends without a timed path, see timing_{corner}.log")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "setup_slack_ns": worst(c["setup_slack_ns"] for c in corners.values()),
        "hold_slack_ns": worst(c["hold_slack_ns"] for c in corners.values()),
        "violations": violations + antenna_nets,
        "route_violations": violations,
        "antenna_nets": antenna_nets,
    }
    for corner, values in corners.items():
        for name in ("setup_slack_ns", "hold_slack_ns", "strobe_setup_slack_ns",
                     "strobe_hold_slack_ns"):
            figures[f"{corner}_{name}"] = values[name]
    figures["cells"] = int(corners["slow"]["cells"])
    figures["die_area_um2"] = corners["slow"]["die_area_um2"]
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
