#!/usr/bin/env python3
# ============================================================================
# conv_standin.py  The whole conversion on a scratch copy of the models
# ============================================================================
"""The conv bench on scratch models, a cross-check of the frame that runs on the
kit's models. It SIGNS NOTHING: every figure it prints starts with `standin_`,
and no row of signoff reads it.

Why it exists (design notes, "The timestep stall"): the kit's compiled PSP103 has
no voltage limiting, so a Newton attempt can put a node volts off; there the
sg13_hv card's impact-ionisation term (SWIMPACT) multiplies the drain current by
more than one (above about 6 V of VDS), the iterate never comes back, and
ngspice 45 restarts every smaller step of an OSDI device from it. The stand-in
copies the kit's ngspice models into the build folder, sets swimpact = 0 on every
MOS card there, and runs the conv bench itself through `signoff sim` (the CTIA,
array and comparator extracted, as in the sign-off), with the bench's header
pointed at the copy. Impact ionisation at the pixel's biases (VDS at most
3.6 V) multiplies a drain current by less than about 1e-4, so the figures are
expected to match the kit's models closely; that is an expectation, not a
sign-off.

Usage: conv_standin.py --corner typical --hirange 1 [--out build/standin]
"""

import argparse
import os
import pathlib
import re
import shutil
import sys

import simulate
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/nyalux.toml"
PARAMETER_FILES = ("sg13g2_moshv_parm.lib", "sg13g2_moslv_parm.lib")
SWITCH = re.compile(r"(swimpact\s*=\s*)1\.0\b")
CARD = re.compile(r"^\.model\s+\S+\s+psp", re.M | re.I)

# The scratch models' folder reaches conv.py through this variable
MODELS_VARIABLE = "NYALUX_SCRATCH_MODELS"
FRAME_TIMEOUT = 4 * 3600

# A frame that ran passes when its code is within conv_typical's bound and the
# counter read as many packets as the DAC took
ERROR_BOUND_PCT = 10.0


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("conv_standin: PDK_ROOT is not set")
    kit = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models").is_dir():
        raise SystemExit(f"conv_standin: no ngspice models under {kit}")
    return kit


def scratch_models(kit, folder):
    """A copy of the kit's models with impact ionisation off on every MOS card."""
    target = folder / "models"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(kit / "models", target)
    for name in PARAMETER_FILES:
        path = target / name
        original = path.read_text()
        text, count = SWITCH.subn(r"\g<1>0.0", original)
        cards = len(CARD.findall(original))
        if count == 0 or count != cards:
            raise SystemExit(f"conv_standin: {name} has {count} swimpact = 1.0 switches for "
                             f"{cards} PSP cards; the kit changed")
        path.write_text(text)
    return target


def scratch_header(text, kit_models, scratch):
    """The sign-off header with every model library taken from the scratch copy."""
    kit_models = str(kit_models).rstrip("/")
    if kit_models not in text:
        raise ValueError(f"the header names no model library under {kit_models}")
    return text.replace(kit_models + "/", str(scratch).rstrip("/") + "/")


def figures_of(log_text):
    """The stand-in's figures from conv's own output."""
    figures = spicelog.read_figures(log_text)
    return spicelog.require(figures, ["standin_code", "standin_code_formula", "standin_error_pct",
                                      "standin_packets", "standin_packets_taken",
                                      "standin_timepoints", "standin_frame_cpu_s"])


def verdict(figures):
    """None for a frame that did its job, or what it missed."""
    if figures["standin_error_pct"] > ERROR_BOUND_PCT:
        return (f"code {figures['standin_code']:.0f} is {figures['standin_error_pct']:.2f} % off "
                f"{figures['standin_code_formula']:.1f}")
    if figures["standin_packets"] != figures["standin_packets_taken"]:
        return (f"the counter read {figures['standin_packets']:.0f} packets, the DAC took "
                f"{figures['standin_packets_taken']:.0f}")
    return None


PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "standin_frame"


def listed_outcome(miss, pending=PENDING):
    """The stand-in signs nothing, but its outcome is kept honest against the one list
    of unmet items: a miss passes only while signoff/pending lists it, and a pass
    while it is listed fails, so that the list is mended."""
    listed = any(line.split()[:1] == [PENDING_KEY] for line in pending.read_text().splitlines())
    if miss is None:
        if listed:
            print(f"standin: the frame passed; remove {PENDING_KEY} from {pending}")
            return 1
        print("standin: the frame passed (signs nothing)")
        return 0
    print(f"standin: {miss}")
    if listed:
        print(f"standin: a listed miss ({PENDING_KEY} in {pending}); it signs nothing")
        return 0
    print(f"standin: the miss is not listed in {pending}")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--hirange", type=int, choices=(0, 1), required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "standin"))
    args = parser.parse_args(argv)
    kit = kit_root()

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = scratch_models(kit, folder)
    run = folder / f"{args.corner}_hirange_{args.hirange}"
    print(f"standin: {args.corner}, hirange {args.hirange}: scratch models with swimpact = 0; "
          "signs nothing", flush=True)
    environment = dict(os.environ, **{MODELS_VARIABLE: str(models)})
    command = ["signoff", "sim", CONFIG, "conv", "--corner", args.corner,
               "--at", f"hirange={args.hirange}", "-j", "1", "--out", str(run)]
    try:
        try:
            output = simulate.run(command, ROOT, FRAME_TIMEOUT, environment)
        except simulate.SimulationError as failure:
            # signoff sim exits 1 here even for a frame that ran: the conv rows read
            # figures that the stand-in prints under other names. The frame's own
            # output decides; a time-out still fails.
            if "timed out" in str(failure):
                raise
            output = failure.output
        logs = sorted(run.glob("spec/conv/*/command.log"))
        if len(logs) != 1:
            raise ValueError(f"expected one conv run under {run}, found {len(logs)}")
        figures = figures_of(logs[0].read_text())
    except (simulate.SimulationError, spicelog.LogError, ValueError, OSError) as failure:
        return listed_outcome(f"the frame did not finish: {failure}")
    print(output.strip())
    return listed_outcome(verdict(figures))


if __name__ == "__main__":
    sys.exit(main())
